* ---------------------------------------------------------------------------
* sense_n.sp  P-well sensor with trimmed latch
* ---------------------------------------------------------------------------

.subckt sense_n VDD VSS WELL TRIM3 TRIM2 TRIM1 TRIM0 RST DET BIAS

* ---------------------------------------------------------------------------
* Well tie and coupling
* ---------------------------------------------------------------------------

* 60 kohm gives 36 to 54 ns with 0.6 to 0.9 pF of well
xrtie   WELL VSS VSS       sky130_fd_pr__res_high_po w=0.35 l=59.5
* 200 fF keeps the gate above 0.91 of the well step
xcc     G WELL             sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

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
* Gate bias replica
* ---------------------------------------------------------------------------

* two units, 80 nA
xmpf0   VC VP VDD VDD      sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpf1   VC VP VDD VDD      sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sets the keeper gate one Vgs above the replica
xmk1    VC VC VB VSS       sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Ten copies of xms in series, so that xms idles near 0.7 uA and every ratio device of the
* sensor stays in one model bin. Ratios across bins drift by several codes over corners.
xmvb0   VB   VB RS1  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb1   RS1  VB RS2  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb2   RS2  VB RS3  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb3   RS3  VB RS4  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb4   RS4  VB RS5  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb5   RS5  VB RS6  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb6   RS6  VB RS7  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb7   RS7  VB RS8  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb8   RS8  VB RS9  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb9   RS9  VB VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds VB against the kick of the restore switch, which the replica alone takes microseconds to undo
xcvb    VB VSS             sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Cascode bias, a copy of the stack above. A shared gate let the latch kick VB through xmc.
xmcf    VCAS VP VDD VDD    sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk3    VCAS VCAS VBC VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcr    VBC VBC VSS VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Trimmed reference
* ---------------------------------------------------------------------------

* The trim sets the pull-up of A and leaves VB alone, so G never has to follow a code change.
* two units in series, 20 nA
xmpt0   VR VP PT VDD       sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpt1   PT VP VDD VDD      sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two copies of xmref
xmtr0   VR VR SR VSS       sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtr1   VR VR SR VSS       sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref   VQ VR VSS VSS      sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fifteen copies of xmu in series
xmq0    VQ   VQ QS1  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq1    QS1  VQ QS2  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq2    QS2  VQ QS3  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq3    QS3  VQ QS4  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq4    QS4  VQ QS5  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq5    QS5  VQ QS6  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq6    QS6  VQ QS7  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq7    QS7  VQ QS8  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq8    QS8  VQ QS9  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq9    QS9  VQ QS10 VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq10   QS10 VQ QS11 VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq11   QS11 VQ QS12 VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq12   QS12 VQ QS13 VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq13   QS13 VQ QS14 VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq14   QS14 VQ VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 440 kohm, each 15 nA unit moves the trip point by about 12 mV at 27 C
xrt1    SR RT1 VSS         sky130_fd_pr__res_high_po w=0.35 l=110
xrt2    RT1 RT2 VSS        sky130_fd_pr__res_high_po w=0.35 l=110
xrt3    RT2 RT3 VSS        sky130_fd_pr__res_high_po w=0.35 l=110
xrt4    RT3 VSS VSS        sky130_fd_pr__res_high_po w=0.35 l=110
* wire estimates along the array
cwsr    SR VSS 2f
cwvp    VP VSS 2f

* A unit is steered into SR while its bit is low, so code 1111 has none and is the most sensitive.
* Units run all the time, because a unit that is switched off falls into triode and its channel
* charge then kicks VP and every mirror on it for microseconds.
xtb0p   TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb0n   TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb1p   TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb1n   TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb2p   TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb2n   TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb3p   TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb3n   TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 0
xu00    U00 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs00    U00 TRIMB0 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd00    U00 TRIM0 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 1
xu10    U10 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs10    U10 TRIMB1 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd10    U10 TRIM1 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu11    U11 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs11    U11 TRIMB1 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd11    U11 TRIM1 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 2
xu20    U20 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs20    U20 TRIMB2 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd20    U20 TRIM2 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu21    U21 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs21    U21 TRIMB2 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd21    U21 TRIM2 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu22    U22 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs22    U22 TRIMB2 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd22    U22 TRIM2 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu23    U23 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs23    U23 TRIMB2 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd23    U23 TRIM2 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 3
xu30    U30 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs30    U30 TRIMB3 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd30    U30 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu31    U31 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs31    U31 TRIMB3 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd31    U31 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu32    U32 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs32    U32 TRIMB3 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd32    U32 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu33    U33 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs33    U33 TRIMB3 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd33    U33 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu34    U34 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs34    U34 TRIMB3 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd34    U34 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu35    U35 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs35    U35 TRIMB3 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd35    U35 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu36    U36 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs36    U36 TRIMB3 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd36    U36 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu37    U37 VP VDD VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs37    U37 TRIMB3 SR VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd37    U37 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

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

* W/L of 8, near weak inversion at 1 to 4 uA
xms     DS G VSS VSS       sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum, its drain is on node A
xmc     A VCAS DS VSS      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the trimmed pull-up, fifteen times the W/L of the stack
xmu     A VQ VDD VDD       sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
