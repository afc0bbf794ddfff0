* ---------------------------------------------------------------------------
* sense_p.sp  N-well sensor with trimmed latch
* ---------------------------------------------------------------------------

.subckt sense_p VDD VSS WELL TRIM3 TRIM2 TRIM1 TRIM0 RST DET BIAS

* ---------------------------------------------------------------------------
* Well tie and coupling
* ---------------------------------------------------------------------------

* 60 kohm gives 36 to 54 ns with 0.6 to 0.9 pF of well
xrtie   WELL VDD VSS   sky130_fd_pr__res_high_po w=0.35 l=59.5
* 200 fF keeps the gate above 0.91 of the well step
xcc     G WELL         sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ---------------------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------------------

* pin contract with the bias block
xmb0    BIAS BIAS VDD VDD  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* five in series take one fifth of I_B for the NMOS rail
xmb1    VN BIAS NB1 VDD    sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2    NB1 BIAS NB2 VDD   sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3    NB2 BIAS NB3 VDD   sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4    NB3 BIAS NB4 VDD   sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb5    NB4 BIAS VDD VDD   sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit NMOS, 40 nA
xmn0    VN VN VSS VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* Replica and trim
* ---------------------------------------------------------------------------

* replica sink, three units, one of them returned through xmk1
xmnf0   VB VN VSS VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnf1   VB VN VSS VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnf2   VB VN VSS VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 20 nA for the keeper bias
xmpk    VK BIAS VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NMOS keeper bias, since a PMOS one has no headroom at 1.62 V
xmk1    VK VK VB VSS       sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same size as the sense device
xmrep   VB VB SR VDD       sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
* 220 kohm, one unit moves the trip point by about 12 mV at 27 C
xrt1    SR RT1 VSS         sky130_fd_pr__res_high_po w=0.35 l=54.7
xrt2    RT1 RT2 VSS        sky130_fd_pr__res_high_po w=0.35 l=54.7
xrt3    RT2 RT3 VSS        sky130_fd_pr__res_high_po w=0.35 l=54.7
xrt4    RT3 VDD VSS        sky130_fd_pr__res_high_po w=0.35 l=54.7
* wire estimates along the array
cwsr    SR VSS 2f
cwvn    VN VSS 2f

* bit 0
xu00    SR VN U00 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs00    U00 TRIM0 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 1
xu10    SR VN U10 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs10    U10 TRIM1 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu11    SR VN U11 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs11    U11 TRIM1 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 2
xu20    SR VN U20 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs20    U20 TRIM2 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu21    SR VN U21 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs21    U21 TRIM2 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu22    SR VN U22 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs22    U22 TRIM2 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu23    SR VN U23 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs23    U23 TRIM2 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 3
xu30    SR VN U30 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs30    U30 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu31    SR VN U31 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs31    U31 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu32    SR VN U32 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs32    U32 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu33    SR VN U33 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs33    U33 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu34    SR VN U34 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs34    U34 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu35    SR VN U35 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs35    U35 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu36    SR VN U36 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs36    U36 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu37    SR VN U37 VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs37    U37 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sense gate restore
* ---------------------------------------------------------------------------

* minimum, for the least charge injection on G
xmsw    G RST VB VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* biased like xmk1 at 1/76 of its W/L, so a few microseconds with xcc near zero offset
xmk2    G VK VB VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sense path and latch
* ---------------------------------------------------------------------------

* W/L of 12 makes up for the weaker PMOS at a gate load of about 15 fF
xms     DS G VDD VDD       sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
* grounded-gate cascode, a biased one has no headroom at 1.62 V
xmc     A VSS DS VDD       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 20 units, two fingers on a shared drain
xmdw    A VN VSS VSS       sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=10.6
xmfb    A B VDD VDD        sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimates
cwa     A VSS 0.5f
cwg     G VSS 0.5f

* reset opens the source of xmd and leaves A to the clamp, so no rail level has to settle after reset
xmd     B A DD VSS         sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmds    DD RSTB VSS VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the idle pull-up of B
xmdp    B BIAS VDD VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrb    B RSTB VDD VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clamp reference, four copies of xmd at the current of xmdp
xmdn0   N1 N1 VSS VSS      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn1   N1 N1 VSS VSS      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn2   N1 N1 VSS VSS      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn3   N1 N1 VSS VSS      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb    N1 BIAS VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clamp pair, feeds the surplus of xmdw whenever A falls below N1
xmcl    A A Z VDD          sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz     VSS N1 Z VDD       sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmt0    Z BIAS VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1    Z BIAS VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2    Z BIAS VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Reset and output buffer
* ---------------------------------------------------------------------------

xir1p   RSTB RST VDD VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xir1n   RSTB RST VSS VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p    C B VDD VDD        sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2n    C B VSS VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3p    D C VDD VDD        sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3n    D C VSS VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* drives a buf_2 input and 20 fF of wire
xi4p    DET D VDD VDD      sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xi4n    DET D VSS VSS      sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

.ends sense_p
