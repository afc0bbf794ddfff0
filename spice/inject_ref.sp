* ----------------------------------------------------------------------------
* inject_ref.sp  Enabled bandgap level for the test injectors
* ----------------------------------------------------------------------------

* AMP and GATE_P are one net in use. They are separate ports so that a bench
* can open the loop there.
.subckt inject_ref VDD VSS EN REF AMP GATE_P GATE_N

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

XP0  en_bar   EN       VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN0  en_bar   EN       VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42

* every branch off while EN is low
XP9  GATE_P   EN       VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN9  GATE_N   en_bar   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN10 REF      en_bar   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
* The emitters hold their charge for ms at -40 C, which would hide the off
* state from the start-up, so they are emptied too.
XN12 emit_a   en_bar   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN13 top_b    en_bar   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* current sources, 1 uA units
XP1  emit_a   GATE_P   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XP2  top_b    GATE_P   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XP3  REF      GATE_P   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XP4  GATE_N   GATE_P   VDD     VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58

* one unit against eight
XQ1  VSS VSS emit_a   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSS VSS emit_b   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS emit_b   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS emit_b   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS emit_b   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS emit_b   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS emit_b   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS emit_b   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS emit_b   sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT resistor, UT*ln(8) at 1 uA
XR1  top_b    emit_b   VSS  sky130_fd_pr__res_high_po W=0.35 L=54

* output branch, ratio R2/R1 sets the flat point
XR2  REF      emit_c   VSS  sky130_fd_pr__res_high_po W=0.35 L=590
XQ3  VSS VSS emit_c   sky130_fd_pr__pnp_05v5_W3p40L3p40

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

* NMOS pair, because the inputs sit at one VBE (0.5 to 0.8 V)
XN1  ota_d    top_b    tail    VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XN2  AMP      emit_a   tail    VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
* half-width loads at half the current, so AMP idles at the core's gate level
XP5  ota_d    ota_d    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1 L=4 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XP6  AMP      ota_d    VDD     VDD  sky130_fd_pr__pfet_01v8 W=1 L=4 AS=0.29 AD=0.29 PS=2.58 PD=2.58

* tail from a core unit
XN3  GATE_N   GATE_N   VSS     VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XN4  tail     GATE_N   VSS     VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58

* dominant pole on the gate line, about 200 fF
XC1  GATE_P   VDD      sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* While emit_a is below an NMOS threshold and the core carries no current,
* start pulls the gate line down. Running, XN6 and XN11 hold start near VSS
* against the few hundred nA of the XP7 stack.
XP7a start    en_bar   pull1   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=20 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP7b pull1    en_bar   pull2   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=20 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP7c pull2    en_bar   VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=20 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN6  start    emit_a   VSS     VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.5 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XN11 start    GATE_N   VSS     VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XN7  GATE_P   start    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN8  start    en_bar   VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42

* wire loads, estimated
Cwire_gate_p  GATE_P  VSS  5f
Cwire_ref     REF     VSS  3f
Cwire_emit_a  emit_a  VSS  2f
Cwire_top_b   top_b   VSS  2f

.ends inject_ref
