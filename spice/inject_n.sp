* ----------------------------------------------------------------------------
* inject_n.sp  Test charge injector for the p-well
* ----------------------------------------------------------------------------

.subckt inject_n VDD VSS INJ WELL BIAS

* ----------------------------------------------------------------------------
* Input inverter
* ----------------------------------------------------------------------------

XP1  inj_bar  INJ      VDD   VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XN1  inj_bar  INJ      VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------

* Fast rise, about 700 ohm. L=0.15 would leak 0.3 uA at ff and 105 C, which
* holds drive near 1 V against the slow return and halves the next charge.
XP2  drive    inj_bar  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.35 AS=2.32 AD=2.32 PS=16.58 PD=16.58

* Slow return. A tenth of the sensor bias discharges drive and its ramp
* capacitor, so the opposite charge leaves the well over several us.
XN2  drive    inj_bar  sink  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XN3  sink     BIAS     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8 AS=0.12 AD=0.12 PS=1.42 PD=1.42
* ramp capacitor, about 105 fF, 6 us return at typical
XC2  drive    VSS      sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* ----------------------------------------------------------------------------
* Charge path
* ----------------------------------------------------------------------------

* 23 fF, 40 fC from a 1.8 V step
XC1  plate    drive    sky130_fd_pr__cap_mim_m3_1 W=3.25 L=3.25
* about 6.5 kohm, R*C near 150 ps
XR1  plate    WELL     VSS  sky130_fd_pr__res_high_po W=0.35 L=5.5

* wire loads, estimated
Cwire_drive  drive  VSS  2f
Cwire_plate  plate  VSS  1f

.ends inject_n
