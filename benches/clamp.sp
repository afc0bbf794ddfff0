Clamp bench: node A step response of both sensors
* ----------------------------------------------------------------------------
* clamp.sp  Node A step response of both clamp followers
* ----------------------------------------------------------------------------

.param vdd    = 1.8
.param step   = 3m
.param t_step = 40u
.param t_back = 41u
.csparam t_step = {t_step}
.csparam t_back = {t_back}
.csparam vdd_half = {vdd/2}

* ----------------------------------------------------------------------------
* Supply, bias and sensors
* ----------------------------------------------------------------------------

vsupply  supply_src 0  pwl(0 0 1u {vdd})
rsupply  supply_src vdd 0.5
csupply  vdd 0 100p
xbias    vdd 0 bias_n bias_p bias
cbias_n  bias_n 0 8f
cbias_p  bias_p 0 8f

* the least sensitive searched code of the three corners, 1000 for both
xn       vdd 0 well_n vdd 0 0 0 rst det_n bias_n sense_n
xp       vdd 0 well_p vdd 0 0 0 rst det_p bias_p sense_p
cdet_n   det_n 0 22f
cdet_p   det_p 0 22f

* 1 ns edges as from the trim search's driver. A 100 ns release lets the P
* latch turn over at ff and 105 C.
vreset   reset_src 0  pwl(0 0 20u 0 20.001u {vdd} 30u {vdd} 30.001u 0)
rreset   reset_src rst 1k

* A 3 mV well step, a seventh of the trip at these codes, moves node A
* through the clamp alone. It steps toward the trip and back after 1 us.
vwell_n  wsrc_n 0    pwl(0 0 {t_step} 0 {t_step+0.5n} {step} {t_back} {step} {t_back+0.5n} 0)
rwell_n  wsrc_n well_n 100
vwell_p  wsrc_p vdd  pwl(0 0 {t_step} 0 {t_step+0.5n} {-step} {t_back} {-step} {t_back+0.5n} 0)
rwell_p  wsrc_p well_p 100

* Breakpoints every 0.2 ns for 12 ns after each edge resolve the peak, while
* the 40 us before them run on long steps.
vtick    tick 0  pulse(0 1 {t_step} 0.1n 0.1n 0.1n 0.4n 30)
rtick    tick 0  1meg
vtack    tack 0  pulse(0 1 {t_back} 0.1n 0.1n 0.1n 0.4n 30)
rtack    tack 0  1meg

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(xn.a) v(xp.a) v(det_n) v(det_p)
tran 1n 42u 0 20n
rusage time

let t_idle = t_step - 10n
let t_settled = t_step + 10n
let t_idle_back = t_back - 10n
let t_settled_back = t_back + 10n

* Overshoot is the excursion beyond the level 10 ns after the edge, about
* twenty time constants of node A, as a share of the move to that level.
* Slower relaxations that follow the edge (the clamp gate level through the
* follower's gate capacitance, and the keeper) are counted in it too, so the
* figure bounds the ringing of the loop from above.
meas tran n_idle find v(xn.a) at=$&t_idle
meas tran n_settled find v(xn.a) at=$&t_settled
meas tran n_peak min v(xn.a) from=$&t_step to=$&t_settled
meas tran n_idle_back find v(xn.a) at=$&t_idle_back
meas tran n_settled_back find v(xn.a) at=$&t_settled_back
meas tran n_peak_back max v(xn.a) from=$&t_back to=$&t_settled_back
meas tran p_idle find v(xp.a) at=$&t_idle
meas tran p_settled find v(xp.a) at=$&t_settled
meas tran p_peak max v(xp.a) from=$&t_step to=$&t_settled
meas tran p_idle_back find v(xp.a) at=$&t_idle_back
meas tran p_settled_back find v(xp.a) at=$&t_settled_back
meas tran p_peak_back min v(xp.a) from=$&t_back to=$&t_settled_back
meas tran n_flag max v(det_n) from=$&t_step to=42u
meas tran p_flag max v(det_p) from=$&t_step to=42u

let n_move = (n_idle - n_settled) * 1000
let p_move = (p_settled - p_idle) * 1000
let n_over = 100 * (n_settled - n_peak) / (n_idle - n_settled)
let n_over_back = 100 * (n_peak_back - n_settled_back) / (n_settled_back - n_idle_back)
let p_over = 100 * (p_peak - p_settled) / (p_settled - p_idle)
let p_over_back = 100 * (p_settled_back - p_peak_back) / (p_idle_back - p_settled_back)
let n_overshoot = max(n_over, n_over_back)
let p_overshoot = max(p_over, p_over_back)
let n_quiet = 0
let p_quiet = 0
if n_flag < vdd_half
  let n_quiet = 1
end
if p_flag < vdd_half
  let p_quiet = 1
end

echo "n_clamp_move_mv = $&n_move"
echo "p_clamp_move_mv = $&p_move"
echo "n_clamp_overshoot_pct = $&n_overshoot"
echo "p_clamp_overshoot_pct = $&p_overshoot"
echo "n_clamp_quiet = $&n_quiet"
echo "p_clamp_quiet = $&p_quiet"
.endc

.end
