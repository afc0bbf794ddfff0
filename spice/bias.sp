* ----------------------------------------------------------------------------
* bias.sp  Weak-inversion beta-multiplier reference with start-up
* ----------------------------------------------------------------------------

.subckt bias VDD VSS BIAS_N BIAS_P

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* reference diode, one NMOS unit in weak inversion at 100 nA, long for low DIBL
XN1  gate_n   gate_n  VSS     VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58

* ratio device, eight units. I*R is PTAT, 68 mV at 27 C (ln(8) times a UT
* stretched by the body effect and DIBL)
XN2a gate_p   gate_n  degen   VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XN2b gate_p   gate_n  degen   VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XN2c gate_p   gate_n  degen   VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XN2d gate_p   gate_n  degen   VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XN2e gate_p   gate_n  degen   VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XN2f gate_p   gate_n  degen   VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XN2g gate_p   gate_n  degen   VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XN2h gate_p   gate_n  degen   VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58

* degeneration, about 670 kohm for 100 nA at 27 C
XR1  degen    VSS     VSS  sky130_fd_pr__res_high_po W=0.35 L=665

* PMOS mirror units, moderate inversion at 100 nA
XP3  gate_p   gate_p  VDD     VDD  sky130_fd_pr__pfet_01v8 W=4 L=8 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XP4  gate_n   gate_p  VDD     VDD  sky130_fd_pr__pfet_01v8 W=4 L=8 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* ----------------------------------------------------------------------------
* Cascode gate bias
* ----------------------------------------------------------------------------

* 25 nA sink, a quarter unit
XN5  casc_p   gate_n  VSS     VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58
* narrow diode of L=40 in two parts, sits about 0.15 V beyond the cascode VSG
XP5a stack_p  casc_p  VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=20 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP5b casc_p   casc_p  stack_p VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=20 AS=0.12 AD=0.12 PS=1.42 PD=1.42

* 25 nA source, a quarter unit
XP6  casc_n   gate_p  VDD     VDD  sky130_fd_pr__pfet_01v8 W=1 L=8 AS=0.29 AD=0.29 PS=2.58 PD=2.58
* long diode, sits about 0.15 V beyond the cascode VGS. W=0.42 at L=20 gives
* NaN at zero bias in the ss models at -40 C, so W=0.5 is used.
XN6  casc_n   casc_n  VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=20 AS=0.145 AD=0.145 PS=1.58 PD=1.58

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* BIAS_N, two PMOS units sourcing 200 nA
XP7a mid_n    gate_p  VDD     VDD  sky130_fd_pr__pfet_01v8 W=4 L=8 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XP7b mid_n    gate_p  VDD     VDD  sky130_fd_pr__pfet_01v8 W=4 L=8 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XP8  BIAS_N   casc_p  mid_n   VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.5 AS=4.64 AD=4.64 PS=32.58 PD=32.58

* BIAS_P, two NMOS units sinking 200 nA
XN7a mid_p    gate_n  VSS     VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XN7b mid_p    gate_n  VSS     VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XN8  BIAS_P   casc_n  mid_p   VSS  sky130_fd_pr__nfet_01v8 W=8 L=1 AS=2.32 AD=2.32 PS=16.58 PD=16.58

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* A supply ramp couples kick high, and XN10 pulls gate_p to VSS until the
* core runs and XN9 discharges kick. Its source is VSS, not gate_n, because
* gate_n can keep 0.4 V through a short power-down.
XC1  kick     VDD     sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XN9  kick     gate_n  VSS     VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XN10 gate_p   kick    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 AS=0.12 AD=0.12 PS=1.42 PD=1.42

* Hold casc_p low during the kick. Its 25 nA sink alone takes about 8 us to
* pull the long diode's gate down at ss and -40 C.
XN11 casc_p   kick    VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 AS=0.12 AD=0.12 PS=1.42 PD=1.42

* DC start for a steady supply. With no core current the native device pulls
* start low and XP13 charges kick, which starts the core as a ramp does.
* Running, XP14 holds start near VDD and carries only the native device's
* 9 nA (tt).
XN13 start    VSS     VSS     VSS  sky130_fd_pr__nfet_05v0_nvt W=0.42 L=1 AS=0.12 AD=0.12 PS=1.42 PD=1.42
* one unit's W/L, holds start within 70 mV of VDD at every crossing
XP14 start    gate_p  VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.5 L=1 AS=0.145 AD=0.145 PS=1.58 PD=1.58
* Short, for a small gate on start. Its leakage while off goes into kick,
* where XN9 sinks it, and not into the core.
XP13 kick     start   VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42

* wire loads, estimated
Cwire_gate_n  gate_n  VSS  10f
Cwire_gate_p  gate_p  VDD  10f
Cwire_degen   degen   VSS  5f
Cwire_kick    kick    VSS  1f
Cwire_start   start   VSS  0.5f

.ends bias
