Detect bench: trim search, 50 fC strikes, latency and charge bisection
* ----------------------------------------------------------------------------
* detect.sp  Search, strikes, latency and charge bisection
* ----------------------------------------------------------------------------

.include include/monitored_block.sp
.include include/trim_harness.sp
.include include/strike.sp
.include ../spice/tbics.sp

.param vdd       = 1.8
.param q_strike  = 50f
.param q_n       = 50f
.param q_p       = 50f
.param q_large   = 150f
.param t_test    = 42u
.param t_n       = 115u
.param t_p       = 118u
.param t_n_large = 121u
.param t_p_large = 124u
.param t_end     = 126u
.param clock_stop    = 58u
.param clock_restart = 113u
.param bisect    = 0
.param code_n    = 1
.param code_p    = 1

* event times of the first run, as vectors for the measures
.csparam t_n = {t_n}
.csparam t_p = {t_p}
.csparam t_n_large = {t_n_large}
.csparam t_p_large = {t_p_large}
.csparam t_end = {t_end}
.csparam clock_stop = {clock_stop}
.csparam t_test = {t_test}
.csparam t_armed = {t_armed}
.csparam q_n = {q_n}
.csparam q_p = {q_p}

.include include/search_bench.sp
.include include/read_code.sp

xblock   vdd_aux 0 well_n well_p ndrain pdrain monitored_block

* test mode off
rinj_n   inj_n 0 1k
rinj_p   inj_p 0 1k

* clear 1 us after each 50 fC strike, then 40 ns after each large strike
vclear   clear 0  pwl(0 0
+        {t_n+1u} 0 {t_n+1.0001u} {vdd} {t_n+1.1u} {vdd} {t_n+1.1001u} 0
+        {t_p+1u} 0 {t_p+1.0001u} {vdd} {t_p+1.1u} {vdd} {t_p+1.1001u} 0
+        {t_n_large+40n} 0 {t_n_large+40.1n} {vdd} {t_n_large+100n} {vdd} {t_n_large+100.1n} 0
+        {t_n_large+1.9u} 0 {t_n_large+1.9001u} {vdd} {t_n_large+2u} {vdd} {t_n_large+2.0001u} 0
+        {t_p_large+40n} 0 {t_p_large+40.1n} {vdd} {t_p_large+100n} {vdd} {t_p_large+100.1n} 0)

* marker edge 1.5 ns after the N strike, the known answer of the latency measure
vreference reference_edge 0  pwl(0 0 {t_n+1.5n-1p} 0 {t_n+1.5n+1p} 1)
rreference reference_edge 0  1meg

* ----------------------------------------------------------------------------
* Strikes
* ----------------------------------------------------------------------------

* An N strike flows from an off NMOS drain into the p-well, a P strike from
* the n-well into an off PMOS drain.
xstrike_n   ndrain well_n  strike q={q_n}     time={t_n}
xstrike_p   well_p pdrain  strike q={q_p}     time={t_p}
xlarge_n    ndrain well_n  strike q={q_large} time={t_n_large}
xrepeat_n   ndrain well_n  strike q={q_strike} time={t_n_large+1u}
xlarge_p    well_p pdrain  strike q={q_large} time={t_p_large}
xrepeat_p   well_p pdrain  strike q={q_strike} time={t_p_large+1u}

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(det_n) v(det_p) v(done) v(code_n) v(code_p) v(valid_n) v(valid_p)
+ v(well_n) v(well_p) v(xtop.xsense_n.g) v(xtop.xsense_n.vb) v(xtop.xsense_p.g) v(xtop.xsense_p.vb)
+ v(xtop.xsense_n.a) v(xtop.xsense_p.a) v(reference_edge)
tran 10n $&t_end 0 50n
rusage time

* measure windows
let t_read = t_n - 5u
let t_quiet_n = t_n - 1u
let t_before_n = t_n - 10n
let t_before_p = t_p - 10n
let t_caught_n = t_n + 5n
let t_caught_p = t_p + 5n
let t_clear_n = t_n + 1u
let t_clear_p = t_p + 1u
let t_repeat_n = t_n_large + 1u
let t_repeat_p = t_p_large + 1u
let t_caught_repeat_n = t_repeat_n + 5n
let t_caught_repeat_p = t_repeat_p + 5n
let t_settled = clock_stop
let t_gate = t_n - 100n
let t_well_n0 = t_n - 1n
let t_well_n1 = t_n + 0.6n
let t_well_p0 = t_p - 1n
let t_well_p1 = t_p + 0.6n

* supply and search result
meas tran supply find v(vdd) at=$&t_read
let half = supply / 2
meas tran t_done when v(done)=$&half rise=1
meas tran done_late find v(done) at=$&t_read
meas tran code_n find v(code_n) at=$&t_read
meas tran code_p find v(code_p) at=$&t_read
let code_n = floor(code_n + 0.5)
let code_p = floor(code_p + 0.5)
echo "n_code = $&code_n"
echo "p_code = $&code_p"

* no flag between the end of the power-up hold and the search
let t_asked = t_test - 10n
meas tran det_n_powerup max v(det_n) from=$&t_armed to=$&t_asked
meas tran det_p_powerup max v(det_p) from=$&t_armed to=$&t_asked
let n_powerup_clear = det_n_powerup lt half
let p_powerup_clear = det_p_powerup lt half
echo "n_clear_after_powerup = $&n_powerup_clear"
echo "p_clear_after_powerup = $&p_powerup_clear"

* sense gate against its replica, after the search and before the strike
let gate_n = v(xtop.xsense_n.g) - v(xtop.xsense_n.vb)
let gate_p = v(xtop.xsense_p.g) - v(xtop.xsense_p.vb)
meas tran n_offset_done find gate_n at=$&t_settled
meas tran p_offset_done find gate_p at=$&t_settled
meas tran n_offset_strike find gate_n at=$&t_gate
meas tran p_offset_strike find gate_p at=$&t_gate
let n_offset_done_mv = n_offset_done * 1000
let p_offset_done_mv = p_offset_done * 1000
let n_offset_strike_mv = n_offset_strike * 1000
let p_offset_strike_mv = p_offset_strike * 1000
echo "n_gate_offset_done_mv = $&n_offset_done_mv"
echo "p_gate_offset_done_mv = $&p_offset_done_mv"
echo "n_gate_offset_strike_mv = $&n_offset_strike_mv"
echo "p_gate_offset_strike_mv = $&p_offset_strike_mv"

* well and gate steps per fC, 0.6 ns after each strike
meas tran well_n_before find v(well_n) at=$&t_well_n0
meas tran well_n_after find v(well_n) at=$&t_well_n1
meas tran gate_n_before find v(xtop.xsense_n.g) at=$&t_well_n0
meas tran gate_n_after find v(xtop.xsense_n.g) at=$&t_well_n1
meas tran well_p_before find v(well_p) at=$&t_well_p0
meas tran well_p_after find v(well_p) at=$&t_well_p1
meas tran gate_p_before find v(xtop.xsense_p.g) at=$&t_well_p0
meas tran gate_p_after find v(xtop.xsense_p.g) at=$&t_well_p1
let n_well_mv_per_fc = (well_n_after - well_n_before) * 1e-12 / q_n
let n_gate_mv_per_fc = (gate_n_after - gate_n_before) * 1e-12 / q_n
let p_well_mv_per_fc = (well_p_before - well_p_after) * 1e-12 / q_p
let p_gate_mv_per_fc = (gate_p_before - gate_p_after) * 1e-12 / q_p
echo "n_well_mv_per_fc = $&n_well_mv_per_fc"
echo "n_gate_mv_per_fc = $&n_gate_mv_per_fc"
echo "p_well_mv_per_fc = $&p_well_mv_per_fc"
echo "p_gate_mv_per_fc = $&p_gate_mv_per_fc"

* flags
meas tran det_n_early max v(det_n) from=$&t_quiet_n to=$&t_before_n
meas tran det_p_early max v(det_p) from=$&t_quiet_n to=$&t_before_p
meas tran det_n_strike max v(det_n) from=$&t_n to=$&t_caught_n
meas tran det_p_during_n max v(det_p) from=$&t_n to=$&t_clear_n
meas tran det_p_strike max v(det_p) from=$&t_p to=$&t_caught_p
meas tran det_n_during_p max v(det_n) from=$&t_p to=$&t_clear_p
meas tran det_n_repeat max v(det_n) from=$&t_repeat_n to=$&t_caught_repeat_n
meas tran det_p_repeat max v(det_p) from=$&t_repeat_p to=$&t_caught_repeat_p
let n_detect = (det_n_strike gt half) * (det_n_early lt half)
let p_detect = (det_p_strike gt half) * (det_p_early lt half)
let n_other = det_n_during_p lt half
let p_other = det_p_during_n lt half
let n_repeat = det_n_repeat gt half
let p_repeat = det_p_repeat gt half
echo "n_detect_50fc = $&n_detect"
echo "p_detect_50fc = $&p_detect"
echo "n_other_clear = $&p_other"
echo "p_other_clear = $&n_other"
echo "n_redetect_after_clear = $&n_repeat"
echo "p_redetect_after_clear = $&p_repeat"

* Latency from the peak of the strike current to the flag at VDD/2. Each
* interval is measured as one trig-targ difference, because a time read near
* 115 us keeps only 7 digits.
let peak = 5p * 150p / 145p * ln(30)
let t_det_n = -1
let t_det_p = -1
meas tran t_det_n trig at=$&t_n targ v(det_n) val=$&half rise=1 td=$&t_n
meas tran t_det_p trig at=$&t_p targ v(det_p) val=$&half rise=1 td=$&t_p
let n_latency_ns = 999
let p_latency_ns = 999
if n_detect * (t_det_n gt 0)
  let n_latency_ns = (t_det_n - peak) * 1e9
end
if p_detect * (t_det_p gt 0)
  let p_latency_ns = (t_det_p - peak) * 1e9
end
echo "n_latency_ns = $&n_latency_ns"
echo "p_latency_ns = $&p_latency_ns"

* known answer of the interval measure, a marker edge 1.5 ns after the N strike
meas tran t_reference trig at=$&t_n targ v(reference_edge) val=0.5 rise=1 td=$&t_n
let latency_reference_ns = t_reference * 1e9
echo "latency_reference_ns = $&latency_reference_ns"

* node A slew, from its idle level to half of it
meas tran a_n_idle find v(xtop.xsense_n.a) at=$&t_before_n
meas tran a_p_idle find v(xtop.xsense_p.a) at=$&t_before_p
let a_n_half = a_n_idle / 2
let a_p_half = (supply + a_p_idle) / 2
let t_a_n = -1
let t_a_p = -1
meas tran t_a_n trig at=$&t_n targ v(xtop.xsense_n.a) val=$&a_n_half fall=1 td=$&t_n
meas tran t_a_p trig at=$&t_p targ v(xtop.xsense_p.a) val=$&a_p_half rise=1 td=$&t_p
if (t_a_n gt 0) * (t_a_n lt 10n)
  let n_node_a_slew_v_per_ns = a_n_half / ((t_a_n - peak) * 1e9)
  echo "n_node_a_slew_v_per_ns = $&n_node_a_slew_v_per_ns"
end
if (t_a_p gt 0) * (t_a_p lt 10n)
  let p_node_a_slew_v_per_ns = (a_p_half - a_p_idle) / ((t_a_p - peak) * 1e9)
  echo "p_node_a_slew_v_per_ns = $&p_node_a_slew_v_per_ns"
end
* ----------------------------------------------------------------------------
* Charge bisection with the searched codes, loaded without a search
* ----------------------------------------------------------------------------

* Each step powers up again, loads the codes and strikes both wells once.
* Vectors do not outlive a new analysis, so the bounds ride in variables.
set n_low = 0
set p_low = 0
set n_high = 50e-15
set p_high = 50e-15
if n_detect eq 0
  set n_low = 50e-15
  set n_high = 150e-15
end
if p_detect eq 0
  set p_low = 50e-15
  set p_high = 150e-15
end
set n_load = "$&code_n"
set p_load = "$&code_p"

* bisection timing: load at t_test, clock stops, one strike on each well
set bisect_stop = 43.5u
set bisect_quiet = 43u
set bisect_n = 44u
set bisect_p = 45u
set bisect_end = 45.1u
alterparam bisect = 1
alterparam code_n = $n_load
alterparam code_p = $p_load
alterparam clock_stop = $bisect_stop
alterparam clock_restart = 1
alterparam t_n = $bisect_n
alterparam t_p = $bisect_p
repeat 5
  let n_middle = ($n_low + $n_high) / 2
  let p_middle = ($p_low + $p_high) / 2
  set n_middle = "$&n_middle"
  set p_middle = "$&p_middle"
  alterparam q_n = $n_middle
  alterparam q_p = $p_middle
  reset
  tran 10n $bisect_end 0 50n
  let caught_n = $bisect_n + 5n
  let caught_p = $bisect_p + 5n
  let before_n = $bisect_n - 10n
  let before_p = $bisect_p - 10n
  meas tran bisect_supply find v(vdd) at=$bisect_quiet
  let bisect_half = bisect_supply / 2
  meas tran bisect_n_early max v(det_n) from=$bisect_quiet to=$&before_n
  meas tran bisect_p_early max v(det_p) from=$bisect_quiet to=$&before_p
  meas tran bisect_n max v(det_n) from=$bisect_n to=$&caught_n
  meas tran bisect_p max v(det_p) from=$bisect_p to=$&caught_p
  let n_caught = (bisect_n_early lt bisect_half) * (bisect_n gt bisect_half)
  let p_caught = (bisect_p_early lt bisect_half) * (bisect_p gt bisect_half)
  if n_caught
    set n_high = $n_middle
  else
    set n_low = $n_middle
  end
  if p_caught
    set p_high = $p_middle
  else
    set p_low = $p_middle
  end
end
let n_qmin_fc = $n_high * 1e15
let p_qmin_fc = $p_high * 1e15
echo "n_qmin_fc = $&n_qmin_fc"
echo "p_qmin_fc = $&p_qmin_fc"
rusage time
.endc

.end
