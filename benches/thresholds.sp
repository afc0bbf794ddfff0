Thresholds bench: trip point of both sensors at every trim code and three temperatures
* ----------------------------------------------------------------------------
* thresholds.sp  Gate-referred trip point per code and its drift
* ----------------------------------------------------------------------------

.param vdd      = 1.8
.param t_start  = 20u
.param t_code   = 12u
.param t_reset  = 1.5u
.param t_ramp   = 10u
.param v_low    = -0.12
.param v_high   = 0.18

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vdd      vdd 0 {vdd}
xbias    vdd 0 bias_n bias_p bias
* bias lines as routed in the top level
cbias_n  bias_n 0 8f
cbias_p  bias_p 0 8f

* ----------------------------------------------------------------------------
* Trim code and reset
* ----------------------------------------------------------------------------

* The code under test counts down from 1111 by one every t_code after
* t_start, so its bit k is high for 2^k segments out of every 2^(k+1). Each
* segment starts with a latch reset under code 0001, which holds at any
* corner, and the code under test is applied 300 ns after the release, once
* the well has stepped to v_low. Trip points below the replica can then be
* crossed as well.
vtest3   test3 0 pulse({vdd} 0 {t_start+8*t_code} 100p 100p {8*t_code} {16*t_code})
vtest2   test2 0 pulse({vdd} 0 {t_start+4*t_code} 100p 100p {4*t_code} {8*t_code})
vtest1   test1 0 pulse({vdd} 0 {t_start+2*t_code} 100p 100p {2*t_code} {4*t_code})
vtest0   test0 0 pulse({vdd} 0 {t_start+t_code} 100p 100p {t_code} {2*t_code})
vforce   force 0 pulse({vdd} 0 {t_start+t_reset+300n} 100p 100p {t_code-t_reset-300n-200p} {t_code})
btrim3   trim3_src 0 v = min(v(test3), {vdd} - v(force))
btrim2   trim2_src 0 v = min(v(test2), {vdd} - v(force))
btrim1   trim1_src 0 v = min(v(test1), {vdd} - v(force))
btrim0   trim0_src 0 v = max(v(test0), v(force))
rtrim3   trim3_src trim3 100
rtrim2   trim2_src trim2 100
rtrim1   trim1_src trim1 100
rtrim0   trim0_src trim0 100
ctrim3   trim3 0 5f
ctrim2   trim2 0 5f
ctrim1   trim1 0 5f
ctrim0   trim0 0 5f
vrst     rst 0   pulse({vdd} 0 {t_start+t_reset} 100p 100p {t_code-t_reset-200p} {t_code})
rrst     rst rst_in 100
crst     rst_in 0 5f

* ----------------------------------------------------------------------------
* Wells
* ----------------------------------------------------------------------------

* Each well rests at 0 during the reset, steps to v_low after the release,
* ramps toward its detect side through the trip point and returns before the
* next reset. The n-well is the mirror image about VDD.
vstep_n  wstep_n 0 pulse(0 {v_low} {t_start+t_reset+50n} 200n 200n {t_code-t_reset-500n} {t_code})
vramp_n  wsrc_n wstep_n pulse(0 {v_high-v_low} {t_start+t_reset+400n} {t_ramp} 200n 10n {t_code})
rwell_n  wsrc_n well_n 1k
cwell_n  well_n 0 1.1p
vstep_p  wstep_p vdd pulse(0 {-v_low} {t_start+t_reset+50n} 200n 200n {t_code-t_reset-500n} {t_code})
vramp_p  wsrc_p wstep_p pulse(0 {v_low-v_high} {t_start+t_reset+400n} {t_ramp} 200n 10n {t_code})
rwell_p  wsrc_p well_p 1k
cwell_p  well_p 0 1.5p

* ----------------------------------------------------------------------------
* Sensors, each loaded like a buf_2 input and its wire
* ----------------------------------------------------------------------------

xn       vdd 0 well_n trim3 trim2 trim1 trim0 rst_in det_n bias_n sense_n
xp       vdd 0 well_p trim3 trim2 trim1 trim0 rst_in det_p bias_p sense_p
cdet_n   det_n 0 22f
cdet_p   det_p 0 22f

.csparam t_start = {t_start}
.csparam t_code = {t_code}
.csparam t_reset = {t_reset}
.csparam t_ramp = {t_ramp}
.csparam supply = {vdd}

.control
set num_threads=1
save v(det_n) v(det_p) v(xn.g) v(xn.vb) v(xp.g) v(xp.vb)
let t_stop = t_start + 15 * t_code
let half = supply / 2
let sign_n = 1
let sign_p = -1
set t_stop = "$&t_stop"

* Trip point against the replica, positive toward each sensor's detect side.
* A code whose trip lies beyond the ramp prints no figure for it.
foreach temperature 27 -40 105
  reset
  option temp=$temperature
  tran 2n $t_stop 0 5n
  set label = $temperature
  if $temperature lt 0
    set label = m40
  end
  let index = 0
  while index lt 15
    let code = 15 - index
    let release = t_start + index * t_code + t_reset
    let ramp_start = release + 400n
    let ramp_end = ramp_start + t_ramp
    let replica_at = release - 100n
    foreach side n p
      let gate_level = -1
      meas tran gate_level find v(x{$side}.g) when v(det_{$side})=$&half rise=1 from=$&ramp_start to=$&ramp_end
      meas tran replica_level find v(x{$side}.vb) at=$&replica_at
      meas tran det_start find v(det_{$side}) at=$&ramp_start
      if (gate_level gt 0) * (det_start lt half)
        let trip_mv = sign_{$side} * (gate_level - replica_level) * 1000
        echo "{$side}_trip_mv_t{$label}_code$&code = $&trip_mv"
      end
    end
    let index = index + 1
  end
end
rusage time
.endc

.end
