* ---------------------------------------------------------------------------
* sense_n.sp  P-well sensor with trimmed latch
* ---------------------------------------------------------------------------

.subckt sense_n VDD VSS WELL TRIM3 TRIM2 TRIM1 TRIM0 RST DET BIAS

* ---------------------------------------------------------------------------
* Well tie and coupling
* ---------------------------------------------------------------------------

* 60 kohm gives 58 to 73 ns with 0.96 to 1.22 pF of well
xrtie   WELL VSS VSS            sky130_fd_pr__res_high_po w=0.35 l=59.5
* 200 fF keeps the gate near 0.9 of the well step
xcc     G WELL                  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ---------------------------------------------------------------------------
* Bias rails
* ---------------------------------------------------------------------------

* pin contract with the bias block
xmb0    BIAS BIAS VSS VSS     sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* five in series take one fifth of the BIAS current for the PMOS rail
xmb1    VP BIAS NB1 VSS       sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2    NB1 BIAS NB2 VSS      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3    NB2 BIAS NB3 VSS      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4    NB3 BIAS NB4 VSS      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb5    NB4 BIAS VSS VSS      sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 diode units share it, and every PMOS unit on VP carries 1/4 of it
xmp0    VP VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1    VP VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2    VP VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp3    VP VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* Gate bias replica
* ---------------------------------------------------------------------------

* 4 PMOS units feed the keeper diode and the replica below it
xmpf0   VC VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpf1   VC VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpf2   VC VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpf3   VC VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sets the keeper gate one Vgs above the replica
xmk1    VC VC VB VSS          sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 sense units in series, so that the sense device runs at 32 times the replica density
xmvb0   VB VB RS1 VSS         sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvb1   RS1 VB RS2 VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvb2   RS2 VB RS3 VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvb3   RS3 VB RS4 VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvb4   RS4 VB RS5 VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvb5   RS5 VB RS6 VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvb6   RS6 VB RS7 VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvb7   RS7 VB VSS VSS        sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds VB against the kick of the restore switch
xcvb    VB VSS                  sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* cascode bias, its own stack so that the latch cannot kick VB through xmc
xmcf0   VCAS VP VDD VDD       sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcf1   VCAS VP VDD VDD       sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk3    VCAS VCAS VBC VSS     sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcr    VBC VBC VSS VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Trimmed reference
* ---------------------------------------------------------------------------

* The trim raises the source of the reference diode, so the reference current grows
* as exp(V(SR)/UT) and every unit in SR moves the gate-referred trip by the same voltage.
* 4 units, as many as the replica
xmpt0   VR VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpt1   VR VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpt2   VR VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpt3   VR VP VDD VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 sense units in parallel
xmtr0   VR VR ST VSS          sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtr1   VR VR ST VSS          sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two by two sense units, a quarter of the sense device
xmr0    VQ VR RM VSS          sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1    VQ VR RM VSS          sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2    RM VR VSS VSS         sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3    RM VR VSS VSS         sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror of gain eight, 4 units in series against 2 in parallel
xmq0    VQ VQ QS1 VDD         sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq1    QS1 VQ QS2 VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq2    QS2 VQ QS3 VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq3    QS3 VQ VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu     A VQ VDD VDD          sky130_fd_pr__pfet_01v8 w=1.0 l=2 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
* 600 um of poly in four parts
xrt1    SR RT1 VSS             sky130_fd_pr__res_high_po w=0.35 l=150
xrt2    RT1 RT2 VSS            sky130_fd_pr__res_high_po w=0.35 l=150
xrt3    RT2 RT3 VSS            sky130_fd_pr__res_high_po w=0.35 l=150
xrt4    RT3 VSS VSS            sky130_fd_pr__res_high_po w=0.35 l=150
* The diode's 4 units lift its own source by three unit steps, so that the nominal search
* lands near 1001 and a mismatch sample keeps codes on both sides. The chain is 2 % over
* three quarters of the trim resistor. The trim units carry 0.7 % more current at their
* larger drain voltage, and the rest was set by searches on the drawn sensor, whose landing
* at tt and 105 C lies within a few hundredths of a step of a code boundary.
xrd1    ST RD1 VSS             sky130_fd_pr__res_high_po w=0.35 l=153
xrd2    RD1 RD2 VSS            sky130_fd_pr__res_high_po w=0.35 l=153
xrd3    RD2 SR VSS             sky130_fd_pr__res_high_po w=0.35 l=153

* A unit is steered into SR while its bit is low, so code 1111 has none and is the most sensitive.
* Units run all the time, because a unit that is switched off falls into triode and its channel
* charge then kicks VP and every mirror on it for microseconds.
xtb0p   TRIMB0 TRIM0 VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb0n   TRIMB0 TRIM0 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb1p   TRIMB1 TRIM1 VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb1n   TRIMB1 TRIM1 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb2p   TRIMB2 TRIM2 VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb2n   TRIMB2 TRIM2 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb3p   TRIMB3 TRIM3 VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb3n   TRIMB3 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 0
xu00    U00 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs00    U00 TRIMB0 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd00    U00 TRIM0 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1
xu10    U10 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs10    U10 TRIMB1 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd10    U10 TRIM1 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu11    U11 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs11    U11 TRIMB1 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd11    U11 TRIM1 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
xu20    U20 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs20    U20 TRIMB2 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd20    U20 TRIM2 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu21    U21 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs21    U21 TRIMB2 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd21    U21 TRIM2 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu22    U22 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs22    U22 TRIMB2 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd22    U22 TRIM2 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu23    U23 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs23    U23 TRIMB2 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd23    U23 TRIM2 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3
xu30    U30 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs30    U30 TRIMB3 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd30    U30 TRIM3 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu31    U31 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs31    U31 TRIMB3 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd31    U31 TRIM3 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu32    U32 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs32    U32 TRIMB3 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd32    U32 TRIM3 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu33    U33 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs33    U33 TRIMB3 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd33    U33 TRIM3 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu34    U34 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs34    U34 TRIMB3 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd34    U34 TRIM3 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu35    U35 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs35    U35 TRIMB3 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd35    U35 TRIM3 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu36    U36 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs36    U36 TRIMB3 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd36    U36 TRIM3 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu37    U37 VP VDD VDD        sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs37    U37 TRIMB3 SR VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd37    U37 TRIM3 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sense gate restore
* ---------------------------------------------------------------------------

* minimum, for the least charge injection on G
xmsw    G RST VB VSS          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* biased like xmk1 at 1/19 of its W/L, strong enough at ss and -40 C
xmk2    G VC VB VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sense path
* ---------------------------------------------------------------------------

* 4 sense units, weak inversion near 1 uA
xms0    DS G VSS VSS          sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1    DS G VSS VSS          sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2    DS G VSS VSS          sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3    DS G VSS VSS          sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, its drain is on node A
xmc     A VCAS DS VSS         sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Clamp and latch
* ---------------------------------------------------------------------------

* The surplus of the reference over the sense current leaves A through the follower xmk.
* Its gate hangs below VDD from a twin of xmd and a double-width twin of xmk, both at the
* current of xmgn, so A idles a log ratio of currents above the level where xmd overcomes
* xmdn, and that distance tracks process, supply and temperature.
* Low-threshold devices in the clamp leave room for both gate drops at ss and 1.62 V.
xmr1p   P1 P1 VDD VDD         sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2p   VG VG P1 VDD          sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* about a fifth of the BIAS current
xmgn    VG BIAS VSS VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk     VSS VG A VDD          sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* positive feedback, low threshold so that it starts while B is still low
xmfb    A B VSS VSS           sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=0.2, because at l=0.15 the drain voltage of xmd moves its threshold away from
* its diode replica by enough to trip at idle at ff
xmd     B A DD VDD            sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset opens the source of xmd and leaves A to the clamp
xmds    DD RST VDD VDD        sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* near the BIAS current, short for a small B, and it flows only once xmd turns on
xmdn    B BIAS VSS VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrb    B RST VSS VSS         sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------

xi2p    C B VDD VDD           sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n    C B VSS VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives a buf_2 input and 20 fF of wire
xi3p    DET C VDD VDD         sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xi3n    DET C VSS VSS         sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

.ends sense_n
