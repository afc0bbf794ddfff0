* ---------------------------------------------------------------------------
* sense_n.sp  P-well sensor with trimmed latch
* ---------------------------------------------------------------------------

.subckt sense_n VDD VSS WELL TRIM3 TRIM2 TRIM1 TRIM0 RST DET BIAS

* ---------------------------------------------------------------------------
* Well tie and coupling
* ---------------------------------------------------------------------------

* 60 kohm gives 36 to 54 ns with 0.6 to 0.9 pF of well
xrtie   WELL VSS VSS   sky130_fd_pr__res_high_po w=0.35 l=59.5
* 200 fF keeps the gate above 0.91 of the well step
xcc     G WELL         sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ---------------------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------------------

* pin contract with the bias block
xmb0    BIAS BIAS VSS VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* five in series take one fifth of I_B for the PMOS rail
xmb1    VP BIAS NB1 VSS    sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2    NB1 BIAS NB2 VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3    NB2 BIAS NB3 VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4    NB3 BIAS NB4 VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb5    NB4 BIAS VSS VSS   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit PMOS, 40 nA
xmp0    VP VP VDD VDD      sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* Replica and trim
* ---------------------------------------------------------------------------

* replica feed, one unit
xmpf    VC VP VDD VDD      sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sets the cascode and keeper gate one Vgs above the replica
xmk1    VC VC VB VSS       sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same size as the sense device
xmrep   VB VB SR VSS       sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 290 kohm, one unit moves the trip point by about 13 mV at 27 C
xrt1    SR RT1 VSS         sky130_fd_pr__res_high_po w=0.35 l=72.2
xrt2    RT1 RT2 VSS        sky130_fd_pr__res_high_po w=0.35 l=72.2
xrt3    RT2 RT3 VSS        sky130_fd_pr__res_high_po w=0.35 l=72.2
xrt4    RT3 VSS VSS        sky130_fd_pr__res_high_po w=0.35 l=72.2
* wire estimates along the array
cwsr    SR VSS 2f
cwvp    VP VSS 2f

* bit 0
xu00    U00 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs00    U00 TRIM0 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 1
xu10    U10 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs10    U10 TRIM1 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu11    U11 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs11    U11 TRIM1 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 2
xu20    U20 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs20    U20 TRIM2 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu21    U21 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs21    U21 TRIM2 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu22    U22 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs22    U22 TRIM2 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu23    U23 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs23    U23 TRIM2 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 3
xu30    U30 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs30    U30 TRIM3 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu31    U31 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs31    U31 TRIM3 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu32    U32 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs32    U32 TRIM3 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu33    U33 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs33    U33 TRIM3 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu34    U34 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs34    U34 TRIM3 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu35    U35 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs35    U35 TRIM3 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu36    U36 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs36    U36 TRIM3 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu37    U37 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs37    U37 TRIM3 SR VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sense gate restore
* ---------------------------------------------------------------------------

* minimum, for the least charge injection on G
xmsw    G RST VB VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* biased like xmk1 at 1/76 of its W/L, so a few microseconds with xcc near zero offset
xmk2    G VC VB VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sense path and latch
* ---------------------------------------------------------------------------

* W/L of 8 keeps 1 uA near weak inversion at a gate load of about 10 fF
xms     DS G VSS VSS       sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum, its drain is on node A
xmc     A VC DS VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 28 units, two fingers on a shared drain
xmu     A VP VDD VDD       sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 nf=2 ad=0.348 as=0.696 pd=2.98 ps=4.2
xmfb    A B VSS VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimates
cwa     A VSS 0.5f
cwg     G VSS 0.5f

* reset opens the source of xmd and leaves A to the clamp, so no rail level has to settle after reset
xmd     B A DD VDD         sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmds    DD RST VDD VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* about 65 nA, the idle pull-down of B
xmdn    B BIAS VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrb    B RST VSS VSS      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clamp reference, four copies of xmd at the current of xmdn
xmdp0   P1 P1 VDD VDD      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdp1   P1 P1 VDD VDD      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdp2   P1 P1 VDD VDD      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdp3   P1 P1 VDD VDD      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpb    P1 BIAS VSS VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clamp pair, takes the surplus of xmu whenever A rises above P1
xmcl    A A Z VSS          sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmz     VDD P1 Z VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmt0    Z BIAS VSS VSS     sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1    Z BIAS VSS VSS     sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2    Z BIAS VSS VSS     sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------

xi2p    C B VDD VDD        sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2n    C B VSS VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* drives a buf_2 input and 20 fF of wire
xi3p    DET C VDD VDD      sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xi3n    DET C VSS VSS      sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

.ends sense_n
