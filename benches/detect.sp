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
.param clock_stop    = 55u
.param clock_restart = 113u
.param bisect    = 0
.param code_n    = 1
.param code_p    = 1

.include include/search_bench.sp

xblock   vdd_aux 0 well_n well_p ndrain pdrain monitored_block

* test mode off
rinj_n   inj_n 0 1k
rinj_p   inj_p 0 1k

* clear after each detection, the second one promptly after a large strike
vclear   clear 0  pwl(0 0
+        116u 0 116.0001u {vdd} 116.1u {vdd} 116.1001u 0
+        119u 0 119.0001u {vdd} 119.1u {vdd} 119.1001u 0
+        {t_n_large+40n} 0 {t_n_large+40.1n} {vdd} {t_n_large+100n} {vdd} {t_n_large+100.1n} 0
+        {t_n_large+1.9u} 0 {t_n_large+1.9001u} {vdd} {t_n_large+2u} {vdd} {t_n_large+2.0001u} 0
+        {t_p_large+40n} 0 {t_p_large+40.1n} {vdd} {t_p_large+100n} {vdd} {t_p_large+100.1n} 0)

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
save v(vdd) v(det_n) v(det_p) v(done) v(defective_n) v(defective_p)
+ v(trim_n3) v(trim_n2) v(trim_n1) v(trim_n0) v(trim_p3) v(trim_p2) v(trim_p1) v(trim_p0)
+ v(well_n) v(well_p) v(xtop.xsense_n.g) v(xtop.xsense_n.vb) v(xtop.xsense_p.g) v(xtop.xsense_p.vb)
+ v(xtop.xsense_n.a) v(xtop.xsense_p.a)
tran 10n 126u 0 50n
rusage time

* supply and search result
meas tran supply find v(vdd) at=110u
let half = supply / 2
meas tran t_done when v(done)=$&half rise=1
meas tran done_late find v(done) at=110u
let code_n = 0
let code_p = 0
foreach bit 3 2 1 0
  meas tran level_n$bit find v(trim_n$bit) at=110u
  meas tran level_p$bit find v(trim_p$bit) at=110u
end
let code_n = 8*(level_n3 gt half) + 4*(level_n2 gt half) + 2*(level_n1 gt half) + (level_n0 gt half)
let code_p = 8*(level_p3 gt half) + 4*(level_p2 gt half) + 2*(level_p1 gt half) + (level_p0 gt half)
meas tran defective_n_level find v(defective_n) at=110u
meas tran defective_p_level find v(defective_p) at=110u
echo "n_code = $&code_n"
echo "p_code = $&code_p"

* sense gate against its replica, after the search and before the strike
let gate_n = v(xtop.xsense_n.g) - v(xtop.xsense_n.vb)
let gate_p = v(xtop.xsense_p.g) - v(xtop.xsense_p.vb)
meas tran n_offset_done find gate_n at=55u
meas tran p_offset_done find gate_p at=55u
meas tran n_offset_strike find gate_n at=114.9u
meas tran p_offset_strike find gate_p at=114.9u
let n_offset_done_mv = n_offset_done * 1000
let p_offset_done_mv = p_offset_done * 1000
let n_offset_strike_mv = n_offset_strike * 1000
let p_offset_strike_mv = p_offset_strike * 1000
echo "n_gate_offset_done_mv = $&n_offset_done_mv"
echo "p_gate_offset_done_mv = $&p_offset_done_mv"
echo "n_gate_offset_strike_mv = $&n_offset_strike_mv"
echo "p_gate_offset_strike_mv = $&p_offset_strike_mv"

* well and gate steps per fC, 0.6 ns after each strike
meas tran well_n_before find v(well_n) at=114.999u
meas tran well_n_after find v(well_n) at=115.0006u
meas tran gate_n_before find v(xtop.xsense_n.g) at=114.999u
meas tran gate_n_after find v(xtop.xsense_n.g) at=115.0006u
meas tran well_p_before find v(well_p) at=117.999u
meas tran well_p_after find v(well_p) at=118.0006u
meas tran gate_p_before find v(xtop.xsense_p.g) at=117.999u
meas tran gate_p_after find v(xtop.xsense_p.g) at=118.0006u
let n_well_mv_per_fc = (well_n_after - well_n_before) * 1000 / 50
let n_gate_mv_per_fc = (gate_n_after - gate_n_before) * 1000 / 50
let p_well_mv_per_fc = (well_p_before - well_p_after) * 1000 / 50
let p_gate_mv_per_fc = (gate_p_before - gate_p_after) * 1000 / 50
echo "n_well_mv_per_fc = $&n_well_mv_per_fc"
echo "n_gate_mv_per_fc = $&n_gate_mv_per_fc"
echo "p_well_mv_per_fc = $&p_well_mv_per_fc"
echo "p_gate_mv_per_fc = $&p_gate_mv_per_fc"

* flags
meas tran det_n_early max v(det_n) from=114u to=114.99u
meas tran det_p_early max v(det_p) from=114u to=114.99u
meas tran det_n_strike max v(det_n) from=115u to=115.005u
meas tran det_p_during_n max v(det_p) from=115u to=116u
meas tran det_p_strike max v(det_p) from=118u to=118.005u
meas tran det_n_during_p max v(det_n) from=118u to=119u
meas tran det_n_repeat max v(det_n) from=122u to=122.005u
meas tran det_p_repeat max v(det_p) from=125u to=125.005u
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

* latency from the peak of the strike current to the flag at VDD/2
let peak = 5p * 150p / 145p * ln(30)
let t_det_n = -1
let t_det_p = -1
meas tran t_det_n when v(det_n)=$&half rise=1 from=115u
meas tran t_det_p when v(det_p)=$&half rise=1 from=118u
let n_latency_ns = 999
let p_latency_ns = 999
if n_detect * (t_det_n gt 0)
  let n_latency_ns = (t_det_n - 115u - peak) * 1e9
end
if p_detect * (t_det_p gt 0)
  let p_latency_ns = (t_det_p - 118u - peak) * 1e9
end
echo "n_latency_ns = $&n_latency_ns"
echo "p_latency_ns = $&p_latency_ns"

* node A slew, from its idle level to half of it
meas tran a_n_idle find v(xtop.xsense_n.a) at=114.999u
meas tran a_p_idle find v(xtop.xsense_p.a) at=117.999u
let a_n_half = a_n_idle / 2
let a_p_half = (supply + a_p_idle) / 2
let t_a_n = -1
let t_a_p = -1
meas tran t_a_n when v(xtop.xsense_n.a)=$&a_n_half fall=1 from=115u to=115.01u
meas tran t_a_p when v(xtop.xsense_p.a)=$&a_p_half rise=1 from=118u to=118.01u
if t_a_n gt 0
  let n_node_a_slew_v_per_ns = a_n_half / ((t_a_n - 115u - peak) * 1e9)
  echo "n_node_a_slew_v_per_ns = $&n_node_a_slew_v_per_ns"
end
if t_a_p gt 0
  let p_node_a_slew_v_per_ns = (a_p_half - a_p_idle) / ((t_a_p - 118u - peak) * 1e9)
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
alterparam bisect = 1
alterparam code_n = $n_load
alterparam code_p = $p_load
alterparam clock_stop = 43.5u
alterparam clock_restart = 1
alterparam t_n = 44u
alterparam t_p = 45u
repeat 5
  let n_middle = ($n_low + $n_high) / 2
  let p_middle = ($p_low + $p_high) / 2
  set n_middle = "$&n_middle"
  set p_middle = "$&p_middle"
  alterparam q_n = $n_middle
  alterparam q_p = $p_middle
  reset
  tran 10n 45.1u 0 50n
  meas tran bisect_supply find v(vdd) at=43u
  let bisect_half = bisect_supply / 2
  meas tran bisect_n_early max v(det_n) from=43u to=43.99u
  meas tran bisect_p_early max v(det_p) from=43u to=44.99u
  meas tran bisect_n max v(det_n) from=44u to=44.005u
  meas tran bisect_p max v(det_p) from=45u to=45.005u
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
