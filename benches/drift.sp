Drift bench: code searched at 27 C and 1.80 V, used at the temperature and supply ends
* ----------------------------------------------------------------------------
* drift.sp  Trimmed code held and striking at the ends
* ----------------------------------------------------------------------------

.include include/monitored_block.sp
.include include/trim_harness.sp
.include include/strike.sp
.include ../spice/tbics.sp

* The clock restarts after 1 s, so never within a run.
.param vdd           = 1.8
.param q_strike      = 50f
.param t_test        = 42u
.param clock_stop    = 58u
.param clock_restart = 1
.param bisect        = 0
.param code_n        = 1
.param code_p        = 1

* end runs: latch reset of 25 cycles after the load, with margin, then a
* quiet window before each strike
.param t_release     = {t_test + 1u}
.param t_quiet       = 1.5u
.param t_gap         = 1u
.param t_tail        = 200n
.param t_window      = 5n
.param t_n           = {t_release + t_quiet}
.param t_p           = {t_n + t_gap}
.param t_end         = {t_p + t_tail}

.csparam t_search_end = {clock_stop + 2u}
.csparam t_read       = {clock_stop + 1u}
.csparam t_release    = {t_release}
.csparam t_n          = {t_n}
.csparam t_p          = {t_p}
.csparam t_end        = {t_end}
.csparam t_gap        = {t_gap}
.csparam t_window     = {t_window}

.include include/search_bench.sp
.include include/read_code.sp

xblock   vdd_aux 0 well_n well_p ndrain pdrain monitored_block

* test mode off, no clear
rinj_n   inj_n 0 1k
rinj_p   inj_p 0 1k
vclear   clear 0 0

* The strikes carry charge only in the end runs, which load a code
* (bisect = 1), so the search run sees none.
xstrike_n  ndrain well_n  strike q={q_strike*bisect} time={t_n}
xstrike_p  well_p pdrain  strike q={q_strike*bisect} time={t_p}

* Reads 1.000 V at 27 C and moves 1 mV per degree, as a check that the
* temperature set between runs reaches the models.
itemperature  0 temperature_probe 1u
rtemperature  temperature_probe 0 1meg tc1=1m

* ----------------------------------------------------------------------------
* Search at the trim point
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(det_n) v(det_p) v(done) v(code_n) v(code_p) v(valid_n) v(valid_p)
+ v(rst_n) v(rst_p) v(temperature_probe)

set trim_temp = 27
set trim_vdd = 1.80
set end_names = ( cold hot low_supply high_supply )
set end_temps = ( -40 105 27 27 )
set end_vdds = ( 1.80 1.80 1.62 1.98 )

* event times as variables, because vectors do not outlive a new analysis
let peak = 5p * 150p / 145p * ln(30)
let quiet_start = t_release
let before_n = t_n - 10n
let before_p = t_p - 10n
let caught_n = t_n + t_window
let caught_p = t_p + t_window
set t_search_end = "$&t_search_end"
set t_read = "$&t_read"
set t_end = "$&t_end"
set t_stop = "$&t_release"
set t_n = "$&t_n"
set t_p = "$&t_p"
set t_gap = "$&t_gap"
set peak = "$&peak"
set quiet_start = "$&quiet_start"
set before_n = "$&before_n"
set before_p = "$&before_p"
set caught_n = "$&caught_n"
set caught_p = "$&caught_p"

* The corner's header sets .temp and a vdd parameter after the deck's own,
* and every reset returns to that temperature. Each run therefore sets its
* supply by alterparam before the reset and its temperature after it.
alterparam vdd = $trim_vdd
reset
option temp=$trim_temp
tran 10n $t_search_end 0 50n

meas tran supply find v(vdd) at=$t_read
meas tran temperature_v find v(temperature_probe) at=$t_read
let trim_temperature_c = 27 + (temperature_v - 1) * 1000
meas tran code_n_read find v(code_n) at=$t_read
meas tran code_p_read find v(code_p) at=$t_read
meas tran valid_n_read find v(valid_n) at=$t_read
meas tran valid_p_read find v(valid_p) at=$t_read
let n_code = floor(code_n_read + 0.5)
let p_code = floor(code_p_read + 0.5)
let n_code_valid = valid_n_read gt 0.5
let p_code_valid = valid_p_read gt 0.5
echo "trim_supply_v = $&supply"
echo "trim_temperature_c = $&trim_temperature_c"
echo "n_code = $&n_code"
echo "p_code = $&p_code"
echo "n_code_valid = $&n_code_valid"
echo "p_code_valid = $&p_code_valid"
set n_load = "$&n_code"
set p_load = "$&p_code"

* ----------------------------------------------------------------------------
* Searched codes loaded at each end
* ----------------------------------------------------------------------------

* An end counts only if the code read back is the searched one, the latch
* reset is released through the quiet window, no flag rises in it, and
* 50 fC is caught within the window.
alterparam bisect = 1
alterparam code_n = $n_load
alterparam code_p = $p_load
alterparam clock_stop = $t_stop
set n_ends_ok = 0
set p_ends_ok = 0
set i = 0
foreach label $end_names
  let index = $i + 1
  set i = "$&index"
  set end_temp = $end_temps[$i]
  set end_vdd = $end_vdds[$i]

  alterparam vdd = $end_vdd
  reset
  option temp=$end_temp
  tran 10n $t_end 0 50n

  * supply, temperature and loaded code
  meas tran supply find v(vdd) at=$quiet_start
  meas tran temperature_v find v(temperature_probe) at=$quiet_start
  let half = supply / 2
  let temperature_c = 27 + (temperature_v - 1) * 1000
  echo "supply_v_{$label} = $&supply"
  echo "temperature_c_{$label} = $&temperature_c"
  meas tran code_n_read find v(code_n) at=$quiet_start
  meas tran code_p_read find v(code_p) at=$quiet_start
  let n_code_end = floor(code_n_read + 0.5)
  let p_code_end = floor(code_p_read + 0.5)
  echo "n_code_{$label} = $&n_code_end"
  echo "p_code_{$label} = $&p_code_end"
  let n_loaded = n_code_end eq $n_load
  let p_loaded = p_code_end eq $p_load

  * quiet window
  meas tran rst_n_quiet max v(rst_n) from=$quiet_start to=$before_n
  meas tran rst_p_quiet max v(rst_p) from=$quiet_start to=$before_p
  meas tran det_n_quiet max v(det_n) from=$quiet_start to=$before_n
  meas tran det_p_quiet max v(det_p) from=$quiet_start to=$before_p
  let n_held = (rst_n_quiet lt half) * (det_n_quiet lt half)
  let p_held = (rst_p_quiet lt half) * (det_p_quiet lt half)
  echo "n_held_{$label} = $&n_held"
  echo "p_held_{$label} = $&p_held"

  * strikes
  meas tran det_n_strike max v(det_n) from=$t_n to=$caught_n
  meas tran det_p_strike max v(det_p) from=$t_p to=$caught_p
  let n_caught = n_held * (det_n_strike gt half)
  let p_caught = p_held * (det_p_strike gt half)
  echo "n_caught_{$label} = $&n_caught"
  echo "p_caught_{$label} = $&p_caught"

  * Latency from the strike current peak, as one trig-targ difference. A
  * flag later than the window is still printed, and 999 means no flag.
  let t_flag_n = -1
  let t_flag_p = -1
  meas tran t_flag_n trig at=$t_n targ v(det_n) val=$&half rise=1 td=$t_n
  meas tran t_flag_p trig at=$t_p targ v(det_p) val=$&half rise=1 td=$t_p
  let n_latency_ns = 999
  let p_latency_ns = 999
  if n_held * (t_flag_n gt 0) * (t_flag_n lt $t_gap)
    let n_latency_ns = (t_flag_n - $peak) * 1e9
  end
  if p_held * (t_flag_p gt 0)
    let p_latency_ns = (t_flag_p - $peak) * 1e9
  end
  echo "n_latency_ns_{$label} = $&n_latency_ns"
  echo "p_latency_ns_{$label} = $&p_latency_ns"

  let n_ok = $n_ends_ok + n_loaded * n_caught
  let p_ok = $p_ends_ok + p_loaded * p_caught
  set n_ends_ok = "$&n_ok"
  set p_ends_ok = "$&p_ok"
end

echo "n_drift_ends_ok = $n_ends_ok"
echo "p_drift_ends_ok = $p_ends_ok"
rusage time
.endc

.end
