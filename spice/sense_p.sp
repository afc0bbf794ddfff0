* ---------------------------------------------------------------------------
* sense_p.sp  N-well sensor with trimmed latch
* ---------------------------------------------------------------------------

.subckt sense_p VDD VSS WELL TRIM3 TRIM2 TRIM1 TRIM0 RST DET BIAS

* ---------------------------------------------------------------------------
* Well tie and coupling
* ---------------------------------------------------------------------------

* 60 kohm gives 80 to 100 ns with the 1.4 to 1.7 pF n-well
xrtie   WELL VDD VSS          sky130_fd_pr__res_high_po_0p35 w=0.35 l=59.5
* keeps the gate near 0.9 of the well step against the sense device
xcc     G WELL                sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ---------------------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------------------

* pin contract with the bias block, 200 nA
xmb0    BIAS BIAS VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four in series pass 50 nA to the NMOS unit rail
xmb1    VN BIAS NB1 VDD       sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2    NB1 BIAS NB2 VDD      sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3    NB2 BIAS NB3 VDD      sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4    NB3 BIAS VDD VDD      sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four units in parallel, so each unit carries 12.5 nA
xmn0    VN VN VSS VSS         sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn1    VN VN VSS VSS         sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2    VN VN VSS VSS         sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn3    VN VN VSS VSS         sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* Replica and trim ladder
* ---------------------------------------------------------------------------

* two sense units in series carry every ladder current, so the sense
* device idles at twice that sum
xmr0    VREP VREP RP1 VDD     sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.0 as=1.0 pd=6.9 ps=6.9
xmr1    RP1 VREP VDD VDD      sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.0 as=1.0 pd=6.9 ps=6.9

* restore level, a fixed group of units below VREP
xrf0    VREP RF1 VSS          sky130_fd_pr__res_high_po_0p35 w=0.35 l=112
xrf1    RF1 RF2 VSS           sky130_fd_pr__res_high_po_0p35 w=0.35 l=112
xrf2    RF2 RF3 VSS           sky130_fd_pr__res_high_po_0p35 w=0.35 l=112
xrf3    RF3 RF4 VSS           sky130_fd_pr__res_high_po_0p35 w=0.35 l=112
xrf4    RF4 VB VSS            sky130_fd_pr__res_high_po_0p35 w=0.35 l=112
xuf0    VB VN VSS VSS         sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuf1    VB VN VSS VSS         sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuf2    VB VN VSS VSS         sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuf3    VB VN VSS VSS         sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuf4    VB VN VSS VSS         sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuf5    VB VN VSS VSS         sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuf6    VB VN VSS VSS         sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* holds VB against the charge of the restore switch
xcvb    VB VSS                sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reference gate level, one step per unit steered into the ladder
xrt0    VREP RT1 VSS          sky130_fd_pr__res_high_po_0p35 w=0.35 l=112
xrt1    RT1 RT2 VSS           sky130_fd_pr__res_high_po_0p35 w=0.35 l=112
xrt2    RT2 RT3 VSS           sky130_fd_pr__res_high_po_0p35 w=0.35 l=112
xrt3    RT3 RT4 VSS           sky130_fd_pr__res_high_po_0p35 w=0.35 l=112
xrt4    RT4 VR VSS            sky130_fd_pr__res_high_po_0p35 w=0.35 l=112

* trim inverters
xtb3p   TRIMB3 TRIM3 VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb3n   TRIMB3 TRIM3 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb2p   TRIMB2 TRIM2 VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb2n   TRIMB2 TRIM2 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb1p   TRIMB1 TRIM1 VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb1n   TRIMB1 TRIM1 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb0p   TRIMB0 TRIM0 VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb0n   TRIMB0 TRIM0 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* A unit sinks from VR while its bit is low and straight from VREP while it is
* high, so the replica current never changes with the code. Units are never
* switched off, because a unit that leaves saturation kicks VN for microseconds.
* NMOS switches pass VR down to 0.55 V at ss and -40 C, where PMOS ones do not.
* bit 0
xu00    U00 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs00    VR TRIMB0 U00 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd00    VREP TRIM0 U00 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 1
xu10    U10 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs10    VR TRIMB1 U10 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd10    VREP TRIM1 U10 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu11    U11 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs11    VR TRIMB1 U11 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd11    VREP TRIM1 U11 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 2
xu20    U20 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs20    VR TRIMB2 U20 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd20    VREP TRIM2 U20 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu21    U21 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs21    VR TRIMB2 U21 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd21    VREP TRIM2 U21 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu22    U22 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs22    VR TRIMB2 U22 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd22    VREP TRIM2 U22 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu23    U23 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs23    VR TRIMB2 U23 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd23    VREP TRIM2 U23 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 3
xu30    U30 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs30    VR TRIMB3 U30 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd30    VREP TRIM3 U30 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu31    U31 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs31    VR TRIMB3 U31 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd31    VREP TRIM3 U31 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu32    U32 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs32    VR TRIMB3 U32 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd32    VREP TRIM3 U32 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu33    U33 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs33    VR TRIMB3 U33 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd33    VREP TRIM3 U33 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu34    U34 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs34    VR TRIMB3 U34 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd34    VREP TRIM3 U34 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu35    U35 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs35    VR TRIMB3 U35 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd35    VREP TRIM3 U35 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu36    U36 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs36    VR TRIMB3 U36 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd36    VREP TRIM3 U36 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu37    U37 VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs37    VR TRIMB3 U37 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd37    VREP TRIM3 U37 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Reference branch
* ---------------------------------------------------------------------------

* eight sense units in series at VR carry an eighth of the pull-down current
xmp0    Q VR RQ1 VDD          sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.0 as=1.0 pd=6.9 ps=6.9
xmp1    RQ1 VR RQ2 VDD        sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.0 as=1.0 pd=6.9 ps=6.9
xmp2    RQ2 VR RQ3 VDD        sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.0 as=1.0 pd=6.9 ps=6.9
xmp3    RQ3 VR RQ4 VDD        sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.0 as=1.0 pd=6.9 ps=6.9
xmp4    RQ4 VR RQ5 VDD        sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.0 as=1.0 pd=6.9 ps=6.9
xmp5    RQ5 VR RQ6 VDD        sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.0 as=1.0 pd=6.9 ps=6.9
xmp6    RQ6 VR RQ7 VDD        sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.0 as=1.0 pd=6.9 ps=6.9
xmp7    RQ7 VR VDD VDD        sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.0 as=1.0 pd=6.9 ps=6.9
* eight pull-down units in series, the diode of the node A mirror
xmq0    Q Q QS1 VSS           sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq1    QS1 Q QS2 VSS         sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq2    QS2 Q QS3 VSS         sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq3    QS3 Q QS4 VSS         sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq4    QS4 Q QS5 VSS         sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq5    QS5 Q QS6 VSS         sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq6    QS6 Q QS7 VSS         sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq7    QS7 Q VSS VSS         sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Sense gate restore
* ---------------------------------------------------------------------------

* Transmission gate, because VB spans 0.55 V (ss, -40 C) to 1.3 V (ff, 105 C)
* and neither device alone passes both ends.
xmsw    G RSTB VB VDD         sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmswn   G RST VB VSS          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Keeper, an NMOS half the strength of a diode that sits on VB, so the
* gate stays one Vgs above VB at every corner. The diode's 9 nA returns through
* the restore ladder and is counted in its level.
xmkf0   VK BIAS KF VDD        sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkf1   KF BIAS VDD VDD       sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkd    VK VK VB VSS          sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk2    G VK VB VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------

* two diodes below VDD, one unit of current
xmcf    VCAS VN VSS VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk3    VCAS VCAS VBC VBC     sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcr    VBC VBC VDD VDD       sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sense path and latch
* ---------------------------------------------------------------------------

* one unit, 1 uA at tt
xms     DS G VDD VDD          sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=3 ad=1.0 as=1.0 pd=6.9 ps=6.9
* minimum, its drain is on node A
xmc     A VCAS DS VDD         sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* one pull-down unit
xmu     A Q VSS VSS           sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfb    A B VDD VDD           sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Clamp, a follower that feeds node A the surplus of the reference over the
* sense current and lets go as the sense current takes over.
xmcl    VDD VCL A VSS         sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch bias, four units into a short diode, 50 nA
xmpu0   VPL VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu1   VPL VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu2   VPL VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu3   VPL VN VSS VSS        sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpd    VPL VPL VDD VDD       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Clamp level from one diode copy through an xmcl replica and four xmd
* replicas in series, which stand for xmd at 200 nA, half the B pull-up.
* Node A idles below that by the log ratio of the idle clamp current to 50 nA.
xmlf    VCL VPL VDD VDD       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlk    VCL VCL KM VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmld0   KM KM KD1 VSS         sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmld1   KD1 KM KD2 VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmld2   KD2 KM KD3 VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmld3   KD3 KM VSS VSS        sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch input
xmd     B A DD VSS            sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Reset opens the source of xmd and holds B high. Double width keeps DD
* near VSS at the microamps that pull B down.
xmds    DD RSTB VSS VSS       sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* B pull-up, eight diode copies or 400 nA, which carries only the idle xmd
* current while B sits near VDD. Short fingers keep channel charge off B.
xmdp    B VPL VDD VDD         sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.49 as=0.61 pd=2.32 ps=3.16
xmrb    B RSTB VDD VDD        sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Reset and output buffer
* ---------------------------------------------------------------------------

xir1p   RSTB RST VDD VDD      sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xir1n   RSTB RST VSS VSS      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p    C B VDD VDD           sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2n    C B VSS VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3p    D C VDD VDD           sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3n    D C VSS VSS           sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* drives a buf_2 input and 20 fF of wire
xi4p    DET D VDD VDD         sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xi4n    DET D VSS VSS         sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

.ends sense_p
