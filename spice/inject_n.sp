* ----------------------------------------------------------------------------
* inject_n.sp  Test charge injector for the p-well
* ----------------------------------------------------------------------------

.subckt inject_n VDD VSS INJ WELL BIAS

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------

XP1  inj_bar  INJ      VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XN1  inj_bar  INJ      VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58
XP2  en       inj_bar  VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XN2  en       inj_bar  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

Xref  VDD VSS en ref gate gate bias_ref  inject_ref

* ----------------------------------------------------------------------------
* Settling delay
* ----------------------------------------------------------------------------

* About 25 nA from the reference charges 170 fF, so the charge is delivered
* about 3 us after the rising edge of INJ, once ref and the reservoir have
* settled. The current only flows once the reference has started.
XP3a delay    gate     delay1 VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP3b delay1   gate     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN3  delay    inj_bar  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XC3  delay    VSS      sky130_fd_pr__cap_mim_m3_1 W=9 L=9

* three stages square up the slow ramp on delay
XP4a slope1   delay    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN4a slope1   delay    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP4b slope2   slope1   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN4b slope2   slope1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP4c late_bar slope2   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XN4c late_bar slope2   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58
XP5  fire     late_bar VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XN5  fire     late_bar VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58

* two more stages, so the reservoir reconnects to ref only after XP8 is off
XP6  fire_mid fire     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN6  fire_mid fire     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP7  fire_end fire_mid VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN7  fire_end fire_mid VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42

* ----------------------------------------------------------------------------
* Reservoir
* ----------------------------------------------------------------------------

* Eight plates like the injection MIM, so the charge shared onto drive is a
* ratio of like capacitors. ref charges them until the delay runs out.
XS1  ref      fire_end reservoir VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XC4a reservoir VSS     sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4b reservoir VSS     sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4c reservoir VSS     sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4d reservoir VSS     sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4e reservoir VSS     sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4f reservoir VSS     sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4g reservoir VSS     sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4h reservoir VSS     sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------

* fast rise from the reservoir, about 1 kohm
XP8  drive    late_bar reservoir VDD  sky130_fd_pr__pfet_01v8 W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58

* Slow return. A few nA from the sensor bias empty drive, so the opposite
* charge leaves the well over several us. XN8 switches on INJ, not
* on late_bar, because its edge kicks the stack and the stack's gates sit on
* the sensor's bias line.
XN8  drive    inj_bar  sink  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN9a sink     BIAS     sink1 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN9b sink1    BIAS     sink2 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN9c sink2    BIAS     sink3 VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN9d sink3    BIAS     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8 AS=0.12 AD=0.12 PS=1.42 PD=1.42

* ----------------------------------------------------------------------------
* Charge path
* ----------------------------------------------------------------------------

* 36 fF, 40 fC from nine tenths of ref
XC1  plate    drive    sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
* about 6.5 kohm, R*C near 240 ps
XR1  plate    WELL     VSS  sky130_fd_pr__res_high_po W=0.35 L=5.5

* wire loads, estimated
Cwire_drive      drive      VSS  2f
Cwire_plate      plate      VSS  1f
Cwire_reservoir  reservoir  VSS  3f

.ends inject_n
