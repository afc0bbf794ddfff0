Block bench: drawn sensors with the bias, injectors and trim search, 50 fC on each well
* ----------------------------------------------------------------------------
* block.sp  Search, then one 50 fC strike on each well
* ----------------------------------------------------------------------------

.include include/monitored_block.sp
.include include/trim_harness.sp
.include include/strike.sp
.include ../spice/bias.sp
.include ../spice/inject_n.sp
.include ../spice/inject_p.sp
.include ../spice/inject_ref.sp
.include ../spice/tbics.sp

.param vdd           = 1.8
.param q_strike      = 50f
.param t_test        = 42u
.param t_n           = 115u
.param t_p           = 118u
.param t_end         = 119u
.param clock_stop    = 58u
.param clock_restart = 113u
.param bisect        = 0
.param code_n        = 1
.param code_p        = 1

.csparam t_n = {t_n}
.csparam t_p = {t_p}
.csparam t_end = {t_end}

.include include/search_bench.sp
.include include/read_code.sp

xblock   vdd_aux 0 well_n well_p ndrain pdrain monitored_block
rinj_n   inj_n 0 1k
rinj_p   inj_p 0 1k
vclear   clear 0  pwl(0 0 {t_n+1u} 0 {t_n+1.0001u} {vdd} {t_n+1.1u} {vdd} {t_n+1.1001u} 0)

xstrike_n  ndrain well_n  strike q={q_strike} time={t_n}
xstrike_p  well_p pdrain  strike q={q_strike} time={t_p}

.control
set num_threads=1
save v(vdd) v(det_n) v(det_p) v(code_n) v(code_p) v(valid_n) v(valid_p)
tran 10n $&t_end 0 50n
rusage time

let t_read = t_n - 5u
let t_quiet = t_n - 1u
let t_before_n = t_n - 10n
let t_before_p = t_p - 10n
let t_caught_n = t_n + 5n
let t_caught_p = t_p + 5n

meas tran supply find v(vdd) at=$&t_read
let half = supply / 2
meas tran code_n find v(code_n) at=$&t_read
meas tran code_p find v(code_p) at=$&t_read
meas tran valid_n find v(valid_n) at=$&t_read
meas tran valid_p find v(valid_p) at=$&t_read
let code_n = floor(code_n + 0.5)
let code_p = floor(code_p + 0.5)
echo "n_code = $&code_n"
echo "p_code = $&code_p"

meas tran det_n_early max v(det_n) from=$&t_quiet to=$&t_before_n
meas tran det_p_early max v(det_p) from=$&t_quiet to=$&t_before_p
meas tran det_n_strike max v(det_n) from=$&t_n to=$&t_caught_n
meas tran det_p_strike max v(det_p) from=$&t_p to=$&t_caught_p
let n_detect = (valid_n gt 0.5) * (det_n_early lt half) * (det_n_strike gt half)
let p_detect = (valid_p gt 0.5) * (det_p_early lt half) * (det_p_strike gt half)
echo "n_detect_50fc = $&n_detect"
echo "p_detect_50fc = $&p_detect"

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
.endc

.end
