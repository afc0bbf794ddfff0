Hold bench: trim search, then 1 us of the LFSR workload at 50 MHz
* ----------------------------------------------------------------------------
* hold.sp  Non-detect under 50 MHz logic activity
* ----------------------------------------------------------------------------

.include include/monitored_block.sp
.include include/trim_harness.sp
.include ../spice/tbics.sp

.param vdd           = 1.8
.param t_test        = 42u
.param clock_stop    = 55u
.param clock_restart = 1
.param bisect        = 0
.param code_n        = 1
.param code_p        = 1
.param t_work        = 115u
.param t_end         = 116.5u

.include include/search_bench.sp

xblock   vdd_aux 0 well_n well_p ndrain pdrain block_clock monitored_block_lfsr
vclear   clear 0 0
rinj_n   inj_n 0 1k
rinj_p   inj_p 0 1k

* workload clock, 50 edges of each sign from t_work
vwork    work_free 0  pulse(0 {vdd} {t_work} 100p 100p 9.9n 20n)
vwgate   work_gate 0  pwl(0 0 {t_work-1n} 0 {t_work} 1 {t_work+1u} 1 {t_work+1u+1n} 0)
bwork    work_clock 0  v = v(work_free) * v(work_gate)
rwork    work_clock block_clock 100

.control
set num_threads=1
save v(vdd) v(done) v(det_n) v(det_p) v(well_n) v(well_p)
+ v(xblock.q1) v(xblock.q2) v(xblock.q32)
tran 10n 116.5u 0 50n
rusage time
meas tran supply find v(vdd) at=110u
let half = supply / 2
meas tran done_level find v(done) at=110u
meas tran det_n_before max v(det_n) from=110u to=114.99u
meas tran det_p_before max v(det_p) from=110u to=114.99u
meas tran det_n_work max v(det_n) from=115u to=116.5u
meas tran det_p_work max v(det_p) from=115u to=116.5u
let armed = (done_level gt half) * (det_n_before lt half) * (det_p_before lt half)
let n_hold = armed * (det_n_work lt half)
let p_hold = armed * (det_p_work lt half)
echo "n_hold = $&n_hold"
echo "p_hold = $&p_hold"

* peak well step at the clock edges, in each sensor's detect direction and against it
meas tran well_n_base find v(well_n) at=114.99u
meas tran well_p_base find v(well_p) at=114.99u
meas tran well_n_high max v(well_n) from=115u to=116.02u
meas tran well_n_low min v(well_n) from=115u to=116.02u
meas tran well_p_high max v(well_p) from=115u to=116.02u
meas tran well_p_low min v(well_p) from=115u to=116.02u
let n_well_up_mv = (well_n_high - well_n_base) * 1000
let n_well_down_mv = (well_n_base - well_n_low) * 1000
let p_well_down_mv = (well_p_base - well_p_low) * 1000
let p_well_up_mv = (well_p_high - well_p_base) * 1000
echo "n_well_step_detect_mv = $&n_well_up_mv"
echo "n_well_step_other_mv = $&n_well_down_mv"
echo "p_well_step_detect_mv = $&p_well_down_mv"
echo "p_well_step_other_mv = $&p_well_up_mv"

* the register must shift, or nothing was exercised
meas tran q1_swing pp v(xblock.q1) from=115u to=116.02u
meas tran q32_swing pp v(xblock.q32) from=115u to=116.02u
let shifting = (q1_swing gt half) * (q32_swing gt half)
echo "lfsr_shifting = $&shifting"
.endc

.end
