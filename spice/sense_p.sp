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
* Gate bias replica
* ---------------------------------------------------------------------------

* two units, 80 nA, straight into VB to keep the stack's headroom at 1.62 V and -40 C
xmnf0   VB VN VSS VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnf1   VB VN VSS VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Ten copies of xms in series, so that xms idles near 0.8 uA and every ratio device of the
* sensor stays in one model bin. Ratios across bins drift by several codes over corners.
xmvb0   VB   VB RS1  VDD  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
xmvb1   RS1  VB RS2  VDD  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
xmvb2   RS2  VB RS3  VDD  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
xmvb3   RS3  VB RS4  VDD  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
xmvb4   RS4  VB RS5  VDD  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
xmvb5   RS5  VB RS6  VDD  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
xmvb6   RS6  VB RS7  VDD  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
xmvb7   RS7  VB RS8  VDD  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
xmvb8   RS8  VB RS9  VDD  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
xmvb9   RS9  VB VDD  VDD  sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
* holds VB against the kick of the restore switch, which the replica alone takes microseconds to undo
xcvb    VB VSS             sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Cascode bias, one Vgs below a copy of the replica. It may reach VSS at 1.62 V and -40 C,
* which the cascode tolerates.
xmcf    VCAS VN VSS VSS    sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk3    VCAS VCAS VBC VBC  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcr    VBC VBC VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Trimmed reference
* ---------------------------------------------------------------------------

* The trim sets the pull-down of A and leaves VB alone, so G never has to follow a code change.
* one unit, 40 nA
xmnt    VR VN VSS VSS      sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* a copy of xmref
xmtr    VR VR SR VDD       sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
xmref   VQ VR VDD VDD      sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
* seven copies of xmu in series
xmq0    VQ   VQ QS1  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq1    QS1  VQ QS2  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq2    QS2  VQ QS3  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq3    QS3  VQ QS4  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq4    QS4  VQ QS5  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq5    QS5  VQ QS6  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq6    QS6  VQ VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 400 kohm, each 10 nA unit moves the trip point by about 10 mV at 27 C
xrt1    VDD RT1 VSS        sky130_fd_pr__res_high_po w=0.35 l=100
xrt2    RT1 RT2 VSS        sky130_fd_pr__res_high_po w=0.35 l=100
xrt3    RT2 RT3 VSS        sky130_fd_pr__res_high_po w=0.35 l=100
xrt4    RT3 SR VSS         sky130_fd_pr__res_high_po w=0.35 l=100
* wire estimates along the array
cwsr    SR VSS 2f
cwvn    VN VSS 2f

* A unit is steered into SR while its bit is low, so code 1111 has none and is the most sensitive.
* Units run all the time, because a unit that is switched off falls into triode and its channel
* charge then kicks VN and every mirror on it for microseconds.
xtb0p   TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb0n   TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb1p   TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb1n   TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb2p   TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb2n   TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb3p   TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb3n   TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 0
xu00    U00 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs00    U00 TRIM0 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd00    U00 TRIMB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 1
xu10    U10 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs10    U10 TRIM1 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd10    U10 TRIMB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu11    U11 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs11    U11 TRIM1 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd11    U11 TRIMB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 2
xu20    U20 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs20    U20 TRIM2 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd20    U20 TRIMB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu21    U21 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs21    U21 TRIM2 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd21    U21 TRIMB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu22    U22 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs22    U22 TRIM2 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd22    U22 TRIMB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu23    U23 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs23    U23 TRIM2 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd23    U23 TRIMB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 3
xu30    U30 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs30    U30 TRIM3 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd30    U30 TRIMB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu31    U31 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs31    U31 TRIM3 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd31    U31 TRIMB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu32    U32 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs32    U32 TRIM3 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd32    U32 TRIMB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu33    U33 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs33    U33 TRIM3 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd33    U33 TRIMB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu34    U34 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs34    U34 TRIM3 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd34    U34 TRIMB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu35    U35 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs35    U35 TRIM3 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd35    U35 TRIMB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu36    U36 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs36    U36 TRIM3 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd36    U36 TRIMB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu37    U37 VN VSS VSS     sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs37    U37 TRIM3 SR VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd37    U37 TRIMB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sense gate restore
* ---------------------------------------------------------------------------

* Transmission gate. VB spans 0.6 V (ss, -40 C) to 1.4 V (ff, 105 C), and
* neither device alone passes both ends: the PMOS stays off at ss and cold.
xmsw    G RSTB VB VDD      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmswn   G RST VB VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Keeper, an NMOS a quarter the strength of a diode that sits on VB and takes a
* few nA from the BIAS line. The gate then stays one Vgs above VB at every corner,
* where a PMOS keeper biased below VB ran out of headroom at 1.62 V and -40 C.
xmkf    VK BIAS VDD VDD    sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkd    VK VK VB VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk2    G VK VB VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sense path and latch
* ---------------------------------------------------------------------------

* five fingers of W/L 1.26
xms     DS G VDD VDD       sky130_fd_pr__pfet_01v8 w=3.15 l=0.5 nf=5 ad=0.548 as=0.366 pd=5.2 ps=3.5
* minimum, its drain is on node A
xmc     A VCAS DS VDD       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the trimmed pull-down, seven times the W/L of the stack
xmu     A VQ VSS VSS       sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* clamp pair, feeds the surplus of xmu whenever A falls below N1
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
