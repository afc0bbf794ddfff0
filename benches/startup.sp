Bias start-up bench
* ----------------------------------------------------------------------------
* startup.sp  Bias start-up from slow and fast supply ramps
* ----------------------------------------------------------------------------

.param slow_ramp = 100u
.param fast_ramp = 1u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vslow  slow_src  0  PWL(0 0 {slow_ramp} {vdd})
Rslow  slow_src  vdd_slow  10
Cslow  vdd_slow  0  10p

Vfast  fast_src  0  PWL(0 0 {fast_ramp} {vdd})
Rfast  fast_src  vdd_fast  10
Cfast  vdd_fast  0  10p

* ----------------------------------------------------------------------------
* Slow ramp
* ----------------------------------------------------------------------------

Xslow      vdd_slow  0  bias_n_slow  bias_p_slow  bias
Vn_slow  bias_n_slow  load_ns  0
XLoad_ns   load_ns  load_ns  0  0  sky130_fd_pr__nfet_01v8 W=1 L=2 AS=0.29 AD=0.29 PS=2.58 PD=2.58
Vp_slow  load_ps  bias_p_slow  0
XLoad_ps   load_ps  load_ps  vdd_slow  vdd_slow  sky130_fd_pr__pfet_01v8 W=1 L=2 AS=0.29 AD=0.29 PS=2.58 PD=2.58

* ----------------------------------------------------------------------------
* Fast ramp
* ----------------------------------------------------------------------------

Xfast      vdd_fast  0  bias_n_fast  bias_p_fast  bias
Vn_fast  bias_n_fast  load_nf  0
XLoad_nf   load_nf  load_nf  0  0  sky130_fd_pr__nfet_01v8 W=1 L=2 AS=0.29 AD=0.29 PS=2.58 PD=2.58
Vp_fast  load_pf  bias_p_fast  0
XLoad_pf   load_pf  load_pf  vdd_fast  vdd_fast  sky130_fd_pr__pfet_01v8 W=1 L=2 AS=0.29 AD=0.29 PS=2.58 PD=2.58

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

* Gear steps, because trapezoidal ones left the ammeters' branch currents
* ringing about a steady operating point, a few percent off the devices'.
.option method=gear

.control
set num_threads=1
save i(vn_slow) i(vp_slow) i(vn_fast) i(vp_fast)
tran 20n 160u 0 50n uic
rusage time

let started  = 1
let end_slow = 100u
let end_fast = 1u

foreach ramp slow fast
  let ramp_end = end_{$ramp}
  let window   = ramp_end + 20u

  foreach side n p
    let settled = -1
    let start   = -1
    let floor   = -1
    meas tran settled avg i(v{$side}_{$ramp}) from=150u to=160u
    let target = 0.9 * settled
    meas tran start when i(v{$side}_{$ramp})=$&target rise=last
    meas tran floor min i(v{$side}_{$ramp}) from=$&window to=160u
    if settled <= 0 | start < 0 | start > window | floor < target
      let started = 0
    end
    let settled_na = settled * 1e9
    let start_us   = start * 1e6
    echo "{$side}_{$ramp}_na = $&settled_na"
    echo "{$side}_{$ramp}_start_us = $&start_us"
  end
end

echo "bias_started = $&started"
.endc

.end
