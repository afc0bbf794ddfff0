* ----------------------------------------------------------------------------
* tbics.sp  Sensor pair top level
* ----------------------------------------------------------------------------

.subckt tbics VDD VSS WELL_N WELL_P TRIM_N3 TRIM_N2 TRIM_N1 TRIM_N0
+ TRIM_P3 TRIM_P2 TRIM_P1 TRIM_P0 RST_N RST_P DET_N DET_P INJ_N INJ_P

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

xbias      VDD VSS BIAS_N BIAS_P                                   bias

* ----------------------------------------------------------------------------
* Sensors
* ----------------------------------------------------------------------------

xsense_n   VDD VSS WELL_N TRIM_N3 TRIM_N2 TRIM_N1 TRIM_N0 RST_N DET_N BIAS_N  sense_n
xsense_p   VDD VSS WELL_P TRIM_P3 TRIM_P2 TRIM_P1 TRIM_P0 RST_P DET_P BIAS_P  sense_p

* ----------------------------------------------------------------------------
* Test injectors
* ----------------------------------------------------------------------------

xinject_n  VDD VSS INJ_N WELL_N BIAS_N                             inject_n
xinject_p  VDD VSS INJ_P WELL_P BIAS_P                             inject_p

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

* bias lines run about 60 um to each sensor and injector
cwire_bias_n   BIAS_N  VSS  8f
cwire_bias_p   BIAS_P  VSS  8f
* well straps from the block edge to the sensor
cwire_well_n   WELL_N  VSS  5f
cwire_well_p   WELL_P  VSS  5f

.ends tbics
