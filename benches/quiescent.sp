Quiescent bench: supply current of the pair with test mode off
* ----------------------------------------------------------------------------
* quiescent.sp  Idle supply current after the search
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

.include include/search_bench.sp

xblock   vdd_aux 0 well_n well_p ndrain pdrain monitored_block
vclear   clear 0 0
rinj_n   inj_n 0 1k
rinj_p   inj_p 0 1k

.control
set num_threads=1
save v(vdd) v(done) v(det_n) v(det_p) i(vmeter)
tran 10n 70u 0 50n
rusage time
meas tran supply find v(vdd) at=65u
let half = supply / 2
meas tran done_level find v(done) at=65u
meas tran det_n_level max v(det_n) from=60u to=70u
meas tran det_p_level max v(det_p) from=60u to=70u
meas tran current avg i(vmeter) from=60u to=70u
let iq_ua = current * 1e6
let idle = (done_level gt half) * (det_n_level lt half) * (det_p_level lt half)
echo "pair_idle = $&idle"
if idle
  echo "iq_ua = $&iq_ua"
else
  echo "quiescent bench: the search did not end with both flags clear, no current printed"
end
.endc

.end
