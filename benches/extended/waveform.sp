Waveform bench: trim search, then one 50 fC strike on each well, nodes written out
* ----------------------------------------------------------------------------
* waveform.sp  Strike waveforms for the datasheet
* ----------------------------------------------------------------------------

.include ../include/monitored_block.sp
.include ../include/trim_harness.sp
.include ../include/strike.sp
.include ../../spice/tbics.sp

.param vdd           = 1.8
.param t_test        = 42u
.param t_n           = 115u
.param t_p           = 118u
.param t_end         = 118.02u
.param clock_stop    = 58u
.param clock_restart = 1
.param bisect        = 0
.param code_n        = 1
.param code_p        = 1

.csparam t_n = {t_n}
.csparam t_p = {t_p}
.csparam t_end = {t_end}

.include ../include/search_bench.sp
.include ../include/read_code.sp

xblock   vdd_aux 0 well_n well_p ndrain pdrain monitored_block
vclear   clear 0 0
rinj_n   inj_n 0 1k
rinj_p   inj_p 0 1k

xstrike_n  ndrain well_n  strike q=50f time={t_n}
xstrike_p  well_p pdrain  strike q=50f time={t_p}

* ----------------------------------------------------------------------------
* Run and write
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(code_n) v(code_p) v(det_n) v(det_p) v(well_n) v(well_p)
+ v(xtop.xsense_n.g) v(xtop.xsense_p.g) v(xtop.xsense_n.a) v(xtop.xsense_p.a)
tran 10n $&t_end 0 50n
rusage time

meas tran supply find v(vdd) at=110u
meas tran code_n find v(code_n) at=110u
meas tran code_p find v(code_p) at=110u
let code_n = floor(code_n + 0.5)
let code_p = floor(code_p + 0.5)
echo "n_code = $&code_n"
echo "p_code = $&code_p"

* The whole run is written, and the plot script keeps the 10 ns after each
* strike. Time and value columns repeat for each vector.
wrdata strike_n.txt v(well_n) v(xtop.xsense_n.g) v(xtop.xsense_n.a) v(det_n)
wrdata strike_p.txt v(well_p) v(xtop.xsense_p.g) v(xtop.xsense_p.a) v(det_p)
.endc

.end
