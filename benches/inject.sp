Test charge injector bench
* ----------------------------------------------------------------------------
* inject.sp  One test pulse into each well
* ----------------------------------------------------------------------------

.include include/monitored_block.sp
.include include/trim_harness.sp
.include ../spice/tbics.sp

.param vdd           = 1.8
.param t_test        = 42u
.param clock_stop    = 58u
.param clock_restart = 69u
.param bisect        = 0
.param code_n        = 1
.param code_p        = 1

.include include/search_bench.sp

xblock   vdd_aux 0 well_n well_p ndrain pdrain monitored_block

* ----------------------------------------------------------------------------
* Test pulses
* ----------------------------------------------------------------------------

* INJ is held 18 us. Each injector waits for its reference, so the charge lands
* about 3 us (N) and 13 us (P) after the rising edge. A clear sits between them.
vinj_n   pulse_n 0  pulse(0 {vdd} 60u 100p 100p 18u 130u)
rinj_n   pulse_n inj_n 1k
vinj_p   pulse_p 0  pulse(0 {vdd} 89u 100p 100p 18u 130u)
rinj_p   pulse_p inj_p 1k
vclear   clear 0  pwl(0 0 87u 0 87.0001u {vdd} 87.1u {vdd} 87.1001u 0)

* ----------------------------------------------------------------------------
* MIM replicas
* ----------------------------------------------------------------------------

* Same plate as the injectors, driven by a 1 V/us ramp. The current in nA
* reads directly as the capacitance in fF.
Vramp_n  ramp_n  0  PWL(0 0 2u 2)
Vmeter_n ramp_n  plate_n  0
XMim_n   plate_n  0  sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
Vramp_p  ramp_p  0  PWL(0 0 2u 2)
Vmeter_p ramp_p  plate_p  0
XMim_p   plate_p  0  sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(well_n) v(well_p) v(det_n) v(det_p) v(done) i(vmeter_n) i(vmeter_p)
+ v(xtop.xinject_n.drive) v(xtop.xinject_n.plate) v(xtop.xinject_p.drive) v(xtop.xinject_p.plate)

* The charge edges are timed inside the injectors, so no source breakpoint
* lands near them. With 50 ns steps, and on the schematic sensors with 5 ns
* trapezoidal steps, a trimmed latch flipped just before the edge with no well
* step. Gear steps of at most 5 ns gave the flag times of 1 ns trapezoidal
* steps in hand runs at tt and 1.80 V.
option method=gear
tran 10n 112u 0 5n
rusage time

let mim_n  = v(xtop.xinject_n.drive) - v(xtop.xinject_n.plate)
let mim_p  = v(xtop.xinject_p.drive) - v(xtop.xinject_p.plate)
let inj_rise_n = 60u
let inj_fall_n = 78u
let inj_rise_p = 89u
let inj_fall_p = 107u

let ran = 1

* supply and MIM value
let supply = -1
meas tran supply find v(vdd) at=58u
let half = supply / 2

foreach side n p
  let mim_{$side}_ff = -1
  meas tran mim_{$side}_ff find i(vmeter_{$side}) at=1u
  let mim_value = mim_{$side}_ff
  if mim_value <= 0
    let ran = 0
  end
  let mim_{$side}_ff = mim_{$side}_ff * 1e9
end

* Charge lands when the delay runs out, taken where drive has moved 100 mV
let edge_n = -1
let edge_p = -1
meas tran edge_n when v(xtop.xinject_n.drive)=0.1 rise=1 from=$&inj_rise_n
meas tran edge_p when v(xtop.xinject_p.drive)=1.1 fall=1 from=$&inj_rise_p
if edge_n < 0 | edge_p < 0
  let ran = 0
  let edge_n = inj_rise_n + 1u
  let edge_p = inj_rise_p + 1u
end

* charge through each MIM on its fast edge
foreach side n p
  let rise   = edge_{$side}
  let before = rise - 50n
  let after  = rise + 50n
  let v_before = -10
  let v_after  = -10
  meas tran v_before find mim_{$side} at=$&before
  meas tran v_after  find mim_{$side} at=$&after
  if v_before < -5 | v_after < -5
    let ran = 0
  end
  let charge_{$side} = abs(v_after - v_before) * mim_{$side}_ff
  let step_{$side}   = v_after - v_before
end

* wells from each rising edge of INJ to just after the charge, and after the
* falling edge
foreach side n p
  let limit_rise_{$side} = edge_{$side} + 900n
  let limit_fall_{$side} = inj_fall_{$side} + 4.8u
  let base_rise_{$side}  = inj_rise_{$side} - 10n
  let base_edge_{$side}  = edge_{$side} - 10n
  let base_fall_{$side}  = inj_fall_{$side} - 10n
end

let own_base_n = -10
let own_peak_n = -10
let base_n1 = -10
let base_n2 = -10
let low_n1  = -10
let low_n2  = -10
meas tran own_base_n find v(well_n) at=$&base_edge_n
meas tran own_peak_n max  v(well_n) from=$&edge_n to=$&limit_rise_n
meas tran base_n1 find v(well_p) at=$&base_rise_n
meas tran low_n1  min  v(well_p) from=$&inj_rise_n to=$&limit_rise_n
meas tran base_n2 find v(well_p) at=$&base_fall_n
meas tran low_n2  min  v(well_p) from=$&inj_fall_n to=$&limit_fall_n

let own_base_p = -10
let own_peak_p = -10
let base_p1 = -10
let base_p2 = -10
let high_p1 = -10
let high_p2 = -10
meas tran own_base_p find v(well_p) at=$&base_edge_p
meas tran own_peak_p min  v(well_p) from=$&edge_p to=$&limit_rise_p
meas tran base_p1 find v(well_n) at=$&base_rise_p
meas tran high_p1 max  v(well_n) from=$&inj_rise_p to=$&limit_rise_p
meas tran base_p2 find v(well_n) at=$&base_fall_p
meas tran high_p2 max  v(well_n) from=$&inj_fall_p to=$&limit_fall_p

foreach value own_base_n own_peak_n base_n1 base_n2 low_n1 low_n2 own_base_p own_peak_p base_p1 base_p2 high_p1 high_p2
  if $value < -5
    let ran = 0
  end
end

* Slow edge of each drive, 90 to 10 % of its step. The N drive returns after
* INJ falls, the P drive charges to ref before its fast fall.
let ramp_high_n = 0.9 * step_n
let ramp_low_n  = 0.1 * step_n
let ramp_high_p = 0.9 * abs(step_p)
let ramp_low_p  = 0.1 * abs(step_p)
let fall_n90 = -1
let fall_n10 = -1
let rise_p10 = -1
let rise_p90 = -1
meas tran fall_n90 when v(xtop.xinject_n.drive)=$&ramp_high_n fall=1 from=$&inj_fall_n
meas tran fall_n10 when v(xtop.xinject_n.drive)=$&ramp_low_n  fall=1 from=$&inj_fall_n
meas tran rise_p10 when v(xtop.xinject_p.drive)=$&ramp_low_p  rise=1 from=$&inj_rise_p
meas tran rise_p90 when v(xtop.xinject_p.drive)=$&ramp_high_p rise=1 from=$&inj_rise_p
if fall_n90 < 0 | fall_n10 < 0 | rise_p10 < 0 | rise_p90 < 0
  let ran = 0
end

* figures, other well in its own sensor's detect direction
let n_well_mv       = (own_peak_n - own_base_n) * 1e3
let p_well_mv       = (own_base_p - own_peak_p) * 1e3
let n_other_rise_mv = (base_n1 - low_n1) * 1e3
let n_other_fall_mv = (base_n2 - low_n2) * 1e3
let p_other_rise_mv = (high_p1 - base_p1) * 1e3
let p_other_fall_mv = (high_p2 - base_p2) * 1e3
let n_ramp_us       = (fall_n10 - fall_n90) * 1e6
let p_ramp_us       = (rise_p90 - rise_p10) * 1e6
let n_delay_us      = (edge_n - inj_rise_n) * 1e6
let p_delay_us      = (edge_p - inj_rise_p) * 1e6
let n_drive_mv      = step_n * 1e3
let p_drive_mv      = abs(step_p) * 1e3

* flags, with the searched codes: the own sensor should flag, the other never
* A flag read within 1 us of the charge counts as the sensor's own, one
* that rises before it does not.
let own_end_n   = edge_n + 1u
let own_end_p   = edge_p + 1u
let watch_end_n = 86.9u
let watch_end_p = 111.9u
meas tran searched find v(done) at=59u
meas tran det_n_idle max v(det_n) from=59u to=59.99u
meas tran det_p_idle max v(det_p) from=59u to=59.99u
let early_end_n = edge_n - 1n
let early_end_p = edge_p - 1n
meas tran det_n_early max v(det_n) from=60u to=$&early_end_n
meas tran det_n_own max v(det_n) from=$&edge_n to=$&own_end_n
meas tran det_p_during_n max v(det_p) from=60u to=$&watch_end_n
meas tran det_p_early max v(det_p) from=89u to=$&early_end_p
meas tran det_p_own max v(det_p) from=$&edge_p to=$&own_end_p
meas tran det_n_during_p max v(det_n) from=89u to=$&watch_end_p
let armed = (searched gt half) * (det_n_idle lt half) * (det_p_idle lt half)
let n_own_flag = armed * (det_n_own gt half) * (det_n_early lt half)
let p_own_flag = armed * (det_p_own gt half) * (det_p_early lt half)
let n_early_flag = det_n_early gt half
let p_early_flag = det_p_early gt half
let n_other_clear = armed * (det_p_during_n lt half)
let p_other_clear = armed * (det_n_during_p lt half)

if ran = 1
  echo "n_mim_ff = $&mim_n_ff"
  echo "p_mim_ff = $&mim_p_ff"
  echo "n_charge_fc = $&charge_n"
  echo "p_charge_fc = $&charge_p"
  echo "n_drive_mv = $&n_drive_mv"
  echo "p_drive_mv = $&p_drive_mv"
  echo "n_delay_us = $&n_delay_us"
  echo "p_delay_us = $&p_delay_us"
  echo "n_well_mv = $&n_well_mv"
  echo "p_well_mv = $&p_well_mv"
  echo "n_other_rise_mv = $&n_other_rise_mv"
  echo "n_other_fall_mv = $&n_other_fall_mv"
  echo "p_other_rise_mv = $&p_other_rise_mv"
  echo "p_other_fall_mv = $&p_other_fall_mv"
  echo "n_ramp_us = $&n_ramp_us"
  echo "p_ramp_us = $&p_ramp_us"
  echo "n_early_flag = $&n_early_flag"
  echo "p_early_flag = $&p_early_flag"
  echo "n_own_flag = $&n_own_flag"
  echo "p_own_flag = $&p_own_flag"
  echo "n_other_clear = $&n_other_clear"
  echo "p_other_clear = $&p_other_clear"
else
  echo "inject bench: a measurement failed, no figures printed"
end
.endc

.end
