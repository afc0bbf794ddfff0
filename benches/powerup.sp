Power-up bench: search asked for early against a settled search
* ----------------------------------------------------------------------------
* powerup.sp  Early TEST after the supply ramp, then a settled search
* ----------------------------------------------------------------------------

.include include/monitored_block.sp
.include include/trim_harness.sp
.include ../spice/tbics.sp

.param vdd           = 1.8
.param t_early       = 4u
.param t_settled     = 42u
.param t_test        = 4u
.param clock_stop    = 100u
.param clock_restart = 1
.param bisect        = 0
.param code_n        = 1
.param code_p        = 1
.param t_end         = 60u

.csparam t_early = {t_early}
.csparam t_settled = {t_settled}
.csparam t_end = {t_end}

.include include/search_bench.sp
.include include/read_code.sp

xblock   vdd_aux 0 well_n well_p ndrain pdrain monitored_block
vclear   clear 0 0
rinj_n   inj_n 0 1k
rinj_p   inj_p 0 1k

.control
set num_threads=1
save v(vdd) v(done) v(det_n) v(det_p) v(code_n) v(code_p) v(valid_n) v(valid_p)
let t_read = t_end - 100n
set t_read = "$&t_read"
set t_end = "$&t_end"
set t_settled = "$&t_settled"

* TEST 2 us after the supply ramp, while the bias is still starting at ss
tran 10n $t_end 0 50n
meas tran early_n find v(code_n) at=$t_read
meas tran early_p find v(code_p) at=$t_read
meas tran early_valid_n find v(valid_n) at=$t_read
meas tran early_valid_p find v(valid_p) at=$t_read
let early_n = floor(early_n + 0.5)
let early_p = floor(early_p + 0.5)
set early_n = "$&early_n"
set early_p = "$&early_p"
set early_valid_n = "$&early_valid_n"
set early_valid_p = "$&early_valid_p"

* the same search 40 us after the ramp
alterparam t_test = $t_settled
reset
tran 10n $t_end 0 50n
meas tran settled_n find v(code_n) at=$t_read
meas tran settled_p find v(code_p) at=$t_read
let settled_n = floor(settled_n + 0.5)
let settled_p = floor(settled_p + 0.5)
let early_n = $early_n
let early_p = $early_p
let n_same = (early_n eq settled_n) * ($early_valid_n gt 0.5)
let p_same = (early_p eq settled_p) * ($early_valid_p gt 0.5)
echo "n_code_early = $&early_n"
echo "p_code_early = $&early_p"
echo "n_code_settled = $&settled_n"
echo "p_code_settled = $&settled_p"
echo "n_powerup_code_same = $&n_same"
echo "p_powerup_code_same = $&p_same"
rusage time
.endc

.end
