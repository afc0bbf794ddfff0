* Hold bench: trim search, then 1 us of the LFSR workload at 50 MHz
* ----------------------------------------------------------------------------
* hold.sp  Non-detect under 50 MHz logic activity
* ----------------------------------------------------------------------------

.include include/monitored_block.sp
.include include/trim_harness.sp
.include ../spice/tbics.sp

.param vdd           = 1.8
.param t_test        = 42u
.param clock_stop    = 58u
.param clock_restart = 1
.param bisect        = 0
.param code_n        = 1
.param code_p        = 1
.param t_work        = 115u
.param t_end         = 116.5u

.csparam t_work = {t_work}
.csparam t_end = {t_end}

.include include/search_bench.sp
.include include/read_code.sp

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
save v(vdd) v(done) v(det_n) v(det_p) v(well_n) v(well_p) v(code_n) v(code_p)
+ v(xtop.xsense_n.a) v(xtop.xsense_p.a) v(xblock.q1) v(xblock.q2) v(xblock.q32)
tran 10n $&t_end 0 50n
rusage time

* measure windows
let t_read = t_work - 5u
let t_before = t_work - 10n
let t_stop = t_work + 1.02u

meas tran supply find v(vdd) at=$&t_read
let half = supply / 2
meas tran done_level find v(done) at=$&t_read
meas tran code_n find v(code_n) at=$&t_read
meas tran code_p find v(code_p) at=$&t_read
let code_n = floor(code_n + 0.5)
let code_p = floor(code_p + 0.5)
echo "n_code = $&code_n"
echo "p_code = $&code_p"
meas tran det_n_before max v(det_n) from=$&t_read to=$&t_before
meas tran det_p_before max v(det_p) from=$&t_read to=$&t_before
meas tran det_n_work max v(det_n) from=$&t_work to=$&t_end
meas tran det_p_work max v(det_p) from=$&t_work to=$&t_end
let armed = (done_level gt half) * (det_n_before lt half) * (det_p_before lt half)
let n_hold = armed * (det_n_work lt half)
let p_hold = armed * (det_p_work lt half)
echo "n_hold = $&n_hold"
echo "p_hold = $&p_hold"

* peak well step at the clock edges, in each sensor's detect direction and against it
meas tran well_n_base find v(well_n) at=$&t_before
meas tran well_p_base find v(well_p) at=$&t_before
meas tran well_n_high max v(well_n) from=$&t_work to=$&t_stop
meas tran well_n_low min v(well_n) from=$&t_work to=$&t_stop
meas tran well_p_high max v(well_p) from=$&t_work to=$&t_stop
meas tran well_p_low min v(well_p) from=$&t_work to=$&t_stop
let n_well_up_mv = (well_n_high - well_n_base) * 1000
let n_well_down_mv = (well_n_base - well_n_low) * 1000
let p_well_down_mv = (well_p_base - well_p_low) * 1000
let p_well_up_mv = (well_p_high - well_p_base) * 1000
echo "n_well_step_detect_mv = $&n_well_up_mv"
echo "n_well_step_other_mv = $&n_well_down_mv"
echo "p_well_step_detect_mv = $&p_well_down_mv"
echo "p_well_step_other_mv = $&p_well_up_mv"

* Width of the excursions beyond 10 mV in the detect direction: the longest
* one and how many there were. Each width is one trig-targ measure, because a
* time read near 115 us keeps only 7 digits. The well rests below 10 mV at
* t_work, so its k-th fall closes its k-th rise.
let excursion_n = v(well_n) - well_n_base
let excursion_p = well_p_base - v(well_p)
foreach side n p
  let longest = 0
  let crossing = 1
  let more = 1
  while more
    let width = -1
    meas tran width trig excursion_{$side} val=0.01 rise=$&crossing td=$&t_work targ excursion_{$side} val=0.01 fall=$&crossing td=$&t_work
    if (width gt 0) * (crossing lt 200)
      if width gt longest
        let longest = width
      end
      let crossing = crossing + 1
    else
      let more = 0
    end
  end
  let longest_ns = longest * 1e9
  let count = crossing - 1
  echo "{$side}_excursion_longest_ns = $&longest_ns"
  echo "{$side}_excursions_over_10mv = $&count"
end

* node A's largest move toward its trip from its idle level
meas tran a_n_idle find v(xtop.xsense_n.a) at=$&t_before
meas tran a_p_idle find v(xtop.xsense_p.a) at=$&t_before
meas tran a_n_low min v(xtop.xsense_n.a) from=$&t_work to=$&t_stop
meas tran a_p_high max v(xtop.xsense_p.a) from=$&t_work to=$&t_stop
let n_node_a_mv = (a_n_idle - a_n_low) * 1000
let p_node_a_mv = (a_p_high - a_p_idle) * 1000
echo "n_node_a_excursion_mv = $&n_node_a_mv"
echo "p_node_a_excursion_mv = $&p_node_a_mv"

* the register must shift, or nothing was exercised
meas tran q1_swing pp v(xblock.q1) from=$&t_work to=$&t_stop
meas tran q32_swing pp v(xblock.q32) from=$&t_work to=$&t_stop
let shifting = (q1_swing gt half) * (q32_swing gt half)
echo "lfsr_shifting = $&shifting"
.endc

.end
