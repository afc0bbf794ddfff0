Calibration bench: lumped block fixtures against the all-transistor block
* ----------------------------------------------------------------------------
* calibrate.sp  Well capacitance of the fixtures against transistors
* ----------------------------------------------------------------------------

.include include/monitored_block.sp
.include include/block_transistors.sp
.include include/strike.sp

.param vdd      = 1.8
.param q_strike = 50f
.param t_n      = 1u
.param t_p      = 1.5u
.param t_read   = 1.5n
.param t_end    = 1.6u

.csparam q_strike = {q_strike}
.csparam t_n      = {t_n}
.csparam t_p      = {t_p}
.csparam t_read   = {t_read}
.csparam t_end    = {t_end}

* ----------------------------------------------------------------------------
* Supply and blocks
* ----------------------------------------------------------------------------

* The supply ramps so that every flip-flop powers up at its seed.
vsupply  vdd 0  pwl(0 0 200n {vdd})

xtransistors  vdd 0 well_n_transistors well_p_transistors ndrain_transistors pdrain_transistors
+             monitored_block_transistors
xidle         vdd 0 well_n_idle well_p_idle ndrain_idle pdrain_idle monitored_block
xlfsr         vdd 0 well_n_lfsr well_p_lfsr ndrain_lfsr pdrain_lfsr 0 monitored_block_lfsr

* ----------------------------------------------------------------------------
* Well ties as in the sensors, with ammeters for the charge they drain
* ----------------------------------------------------------------------------

xtie_n_transistors  well_n_transistors tie_n_transistors 0  sky130_fd_pr__res_high_po w=0.35 l=59.5
xtie_p_transistors  well_p_transistors tie_p_transistors 0  sky130_fd_pr__res_high_po w=0.35 l=59.5
xtie_n_idle         well_n_idle tie_n_idle 0                sky130_fd_pr__res_high_po w=0.35 l=59.5
xtie_p_idle         well_p_idle tie_p_idle 0                sky130_fd_pr__res_high_po w=0.35 l=59.5
xtie_n_lfsr         well_n_lfsr tie_n_lfsr 0                sky130_fd_pr__res_high_po w=0.35 l=59.5
xtie_p_lfsr         well_p_lfsr tie_p_lfsr 0                sky130_fd_pr__res_high_po w=0.35 l=59.5
vtie_n_transistors  tie_n_transistors 0    0
vtie_p_transistors  tie_p_transistors vdd  0
vtie_n_idle         tie_n_idle 0           0
vtie_p_idle         tie_p_idle vdd         0
vtie_n_lfsr         tie_n_lfsr 0           0
vtie_p_lfsr         tie_p_lfsr vdd         0

* ----------------------------------------------------------------------------
* Strikes, the p-wells first and the n-wells 0.5 us later
* ----------------------------------------------------------------------------

xstrike_n_transistors  ndrain_transistors well_n_transistors  strike q={q_strike} time={t_n}
xstrike_p_transistors  well_p_transistors pdrain_transistors  strike q={q_strike} time={t_p}
xstrike_n_idle         ndrain_idle well_n_idle                strike q={q_strike} time={t_n}
xstrike_p_idle         well_p_idle pdrain_idle                strike q={q_strike} time={t_p}
xstrike_n_lfsr         ndrain_lfsr well_n_lfsr                strike q={q_strike} time={t_n}
xstrike_p_lfsr         well_p_lfsr pdrain_lfsr                strike q={q_strike} time={t_p}

.control
set num_threads=1

* Sparse 1.3 spent half a minute reordering this matrix, KLU a tenth of a second.
option klu
save v(well_n_transistors) v(well_p_transistors) v(well_n_idle) v(well_p_idle)
+ v(well_n_lfsr) v(well_p_lfsr) i(vtie_n_transistors) i(vtie_p_transistors)
+ i(vtie_n_idle) i(vtie_p_idle) i(vtie_n_lfsr) i(vtie_p_lfsr)
tran 1n $&t_end 0 50n
rusage time

* Charge delivered by t_read, short of q_strike by the tail of the strike
let q_in = q_strike * (1 - (150 * exp(-t_read / 150p) - 5 * exp(-t_read / 5p)) / 145)

* Effective capacitance is the charge left on the well over its step. The
* tie's share is its current above the standing one, integrated. Vectors n
* and p let the loop test which well it is on.
let n = 1
let p = 2
foreach well n p
  if $well eq n
    let t_strike = t_n
    let sign = 1
    set other = p
    set label = pwell
    set other_label = nwell
  else
    let t_strike = t_p
    let sign = -1
    set other = n
    set label = nwell
    set other_label = pwell
  end
  let t_after = t_strike + t_read
  foreach block transistors idle lfsr
    set name = {$well}_$block
    meas tran before_$name find v(well_$name) at=$&t_strike
    meas tran after_$name find v(well_$name) at=$&t_after
    meas tran other_before_$name find v(well_{$other}_$block) at=$&t_strike
    meas tran other_after_$name find v(well_{$other}_$block) at=$&t_after
    meas tran standing_$name find i(vtie_$name) at=$&t_strike
    meas tran drained_$name integ i(vtie_$name) from=$&t_strike to=$&t_after
    let step = sign * (after_$name - before_$name)
    let q_tie = sign * (drained_$name - standing_$name * t_read)
    let c_$name = (q_in - q_tie) / step
    let c_pf = (q_in - q_tie) / step * 1e12
    let step_mv = step * 1000
    let other_mv = sign * (other_after_$name - other_before_$name) * 1000
    echo "{$label}_{$block}_pf = $&c_pf"
    echo "{$label}_{$block}_step_mv = $&step_mv"
    echo "{$other_label}_from_{$label}_{$block}_mv = $&other_mv"
  end
  let idle_error = (c_{$well}_idle / c_{$well}_transistors - 1) * 100
  let lfsr_error = (c_{$well}_lfsr / c_{$well}_transistors - 1) * 100
  echo "{$label}_idle_error_pct = $&idle_error"
  echo "{$label}_lfsr_error_pct = $&lfsr_error"
end
.endc

.end
