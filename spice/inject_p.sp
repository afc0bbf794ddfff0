* ----------------------------------------------------------------------------
* inject_p.sp  Test charge injector for the n-well
* ----------------------------------------------------------------------------

.subckt inject_p VDD VSS INJ WELL BIAS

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

* About 12 nA from the reference charges 400 fF, so drive is pulled down
* about 13 us after the rising edge of INJ, once its slow charge to ref is done.
XP3a delay    gate     delay1 VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP3b delay1   gate     delay2 VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP3c delay2   gate     delay3 VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP3d delay3   gate     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN3  delay    inj_bar  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XC3  delay    VSS      sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* three stages square up the slow ramp on delay
XP4a slope1   delay    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN4a slope1   delay    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP4b slope2   slope1   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN4b slope2   slope1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP4c late_bar slope2   VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XN4c late_bar slope2   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58

* hold is high while idle or once fired
XP5a hold     en       VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP5b hold     late_bar VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN5a hold     en       stack VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN5b stack    late_bar VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------

* Slow charge to ref. A replica sets about 20 nA in XP7, which runs out of
* headroom at exactly ref, so the charge reaches the well over several us.
* The current is made like the delay's, so the ramp ends well before the
* delay runs out at every corner. XP6 and XP7 sit in an n-well tied to ref,
* because with the body at VDD their threshold leaves the replica no headroom.
XP8a ramp_n   gate     ramp1 VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP8b ramp1    gate     ramp2 VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP8c ramp2    gate     ramp3 VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP8d ramp3    gate     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN8  ramp_n   ramp_n   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=4 AS=0.145 AD=0.145 PS=1.58 PD=1.58
XN9  ramp_n   inj_bar  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN6  replica  ramp_n   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=4 AS=0.145 AD=0.145 PS=1.58 PD=1.58
XP6  replica  replica  ref   ref  sky130_fd_pr__pfet_01v8 W=1 L=4 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XP7  drive    replica  ref   ref  sky130_fd_pr__pfet_01v8 W=1 L=4 AS=0.29 AD=0.29 PS=2.58 PD=2.58
* ramp capacitor, about 76 fF
XC2  drive    VSS      sky130_fd_pr__cap_mim_m3_1 W=6 L=6

* fast fall, about 700 ohm, long enough to keep its leakage off the charge
XN7  drive    hold     VSS   VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.35 AS=0.87 AD=0.87 PS=6.58 PD=6.58

* ----------------------------------------------------------------------------
* Charge path
* ----------------------------------------------------------------------------

* 32.4 fF, 40 fC from ref
XC1  plate    drive    sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9
* about 6.5 kohm, R*C near 210 ps
XR1  plate    WELL     VSS  sky130_fd_pr__res_high_po W=0.35 L=5.5

* wire loads, estimated
Cwire_drive  drive  VSS  2f
Cwire_plate  plate  VSS  1f

.ends inject_p
