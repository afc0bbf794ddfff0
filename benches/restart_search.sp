Restart search bench: trim search after a power-down and return
* ----------------------------------------------------------------------------
* restart_search.sp  Search after the supply returns, against a fresh ramp
* ----------------------------------------------------------------------------

.include include/monitored_block.sp
.include include/trim_harness.sp
.include ../spice/tbics.sp

.param vdd           = 1.8
.param t_test        = 4u
.param clock_stop    = 1
.param clock_restart = 2
.param bisect        = 0
.param code_n        = 1
.param code_p        = 1

.include include/search_bench.sp
.include include/read_code.sp

* Set after search_bench.sp, whose defaults they replace. rst_n is released
* 1 us after the supply is back and TEST rises 1 us later, so the search
* waits for the power-up hold.
.param t_ramp = 2u
.param t_down = 1
.param t_off  = 20u
.param t_rstn = 3u

xblock   vdd_aux 0 well_n well_p ndrain pdrain monitored_block
vclear   clear 0 0
rinj_n   inj_n 0 1k
rinj_p   inj_p 0 1k

.control
set num_threads=1
save v(vdd) v(done) v(det_n) v(det_p) v(code_n) v(code_p) v(valid_n) v(valid_p)

* power-up hold of the search, and the longest sweep with margin
let holdoff = 1600 * 20n
let sweep   = 16u
let watch   = 60u
let n_ok = 1
let p_ok = 1

foreach case 1 2 3
  if $case = 1
    set name = fresh
    let t_back = 2u
  end
  if $case = 2
    set name = down20
    alterparam t_down = 8u
    alterparam t_off = 20u
    let t_back = 8u + 2u + 20u
  end
  if $case = 3
    set name = down200
    alterparam t_off = 200u
    let t_back = 8u + 2u + 200u
  end
  let t_rstn = t_back + 1u
  let t_test = t_rstn + 1u
  alterparam t_rstn = $&t_rstn
  alterparam t_test = $&t_test
  reset

  let t_done = t_rstn + holdoff + sweep
  let t_stop = t_done + watch
  tran 10n $&t_stop 0 50n
  rusage time

  * codes at the end, flags from the end of the search on
  let t_read = t_stop - 100n
  meas tran code_n find v(code_n) at=$&t_read
  meas tran code_p find v(code_p) at=$&t_read
  meas tran valid_n find v(valid_n) at=$&t_read
  meas tran valid_p find v(valid_p) at=$&t_read
  meas tran done_at find v(done) at=$&t_done
  meas tran det_n_after max v(det_n) from=$&t_done to=$&t_stop
  meas tran det_p_after max v(det_p) from=$&t_done to=$&t_stop
  meas tran supply find v(vdd) at=$&t_read
  let half = supply / 2
  let code_n = floor(code_n + 0.5)
  let code_p = floor(code_p + 0.5)
  let n_clear = (det_n_after lt half) * (done_at gt half) * (valid_n gt 0.5)
  let p_clear = (det_p_after lt half) * (done_at gt half) * (valid_p gt 0.5)
  echo "{$name}_n_code = $&code_n"
  echo "{$name}_p_code = $&code_p"
  echo "{$name}_n_clear = $&n_clear"
  echo "{$name}_p_clear = $&p_clear"

  if $case = 1
    set fresh_n = "$&code_n"
    set fresh_p = "$&code_p"
  end
  let n_ok = n_ok * n_clear * (code_n eq $fresh_n)
  let p_ok = p_ok * p_clear * (code_p eq $fresh_p)
end

echo "n_restart_code_same = $&n_ok"
echo "p_restart_code_same = $&p_ok"
.endc

.end
