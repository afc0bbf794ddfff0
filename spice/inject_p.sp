* ----------------------------------------------------------------------------
* inject_p.sp  Test charge injector for the n-well
* ----------------------------------------------------------------------------

.subckt inject_p VDD VSS INJ WELL BIAS

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------

* fast fall, about 700 ohm, long enough to keep its leakage off the return
XN1  drive    INJ      VSS     VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.35 AS=0.87 AD=0.87 PS=6.58 PD=6.58

* Slow return. A tenth of the sensor bias charges drive and its ramp
* capacitor, so the opposite charge reaches the well over several us.
XP1  drive    INJ      source  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.12 AD=0.12 PS=1.42 PD=1.42
XP2  source   BIAS     VDD     VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=8 AS=0.12 AD=0.12 PS=1.42 PD=1.42
* ramp capacitor, about 135 fF, 5.4 us return at typical
XC2  drive    VSS      sky130_fd_pr__cap_mim_m3_1 W=8 L=8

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

.ends inject_p
