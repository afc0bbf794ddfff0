Keeper bench: sense gate recovery from +/-30 mV well offsets
* ----------------------------------------------------------------------------
* keeper.sp  Sense gate recovery after reset, both sensors
* ----------------------------------------------------------------------------

.param vdd = 1.8

* ----------------------------------------------------------------------------
* Supply, bias and sensors
* ----------------------------------------------------------------------------

vsupply  supply_src 0  pwl(0 0 1u {vdd})
rsupply  supply_src vdd 0.5
csupply  vdd 0 100p
xbias    vdd 0 bias_n bias_p bias
cbias_n  bias_n 0 8f
cbias_p  bias_p 0 8f
xn       vdd 0 well_n vdd vdd vdd 0 rst det_n bias_n sense_n
xp       vdd 0 well_p vdd vdd vdd 0 rst det_p bias_p sense_p
cdet_n   det_n 0 22f
cdet_p   det_p 0 22f

* one reset after the bias has started, then the gates are on their keepers
vreset   reset_src 0  pwl(0 0 20u 0 20.1u {vdd} 30u {vdd} 30.1u 0)
rreset   reset_src rst 1k

* Each well steps by 30 mV against its detect direction, then by 60 mV to
* 30 mV along it, and is held 10 us each time. A flag may set on the second
* step, which leaves the gate to its keeper all the same.
vwell_n  wsrc_n 0    pwl(0 0 40u 0 40.01u -30m 50u -30m 50.01u 30m 60u 30m)
rwell_n  wsrc_n well_n 100
vwell_p  wsrc_p vdd  pwl(0 0 40u 0 40.01u 30m 50u 30m 50.01u -30m 60u -30m)
rwell_p  wsrc_p well_p 100

.control
set num_threads=1
save v(vdd) v(xn.g) v(xn.vb) v(xp.g) v(xp.vb) v(det_n) v(det_p)
tran 10n 60u 0 50n
rusage time
let gate_n = (v(xn.g) - v(xn.vb)) * 1000
let gate_p = (v(xp.g) - v(xp.vb)) * 1000
meas tran n_low find gate_n at=49.99u
meas tran n_high find gate_n at=59.99u
meas tran p_high find gate_p at=49.99u
meas tran p_low find gate_p at=59.99u
meas tran n_swing min gate_n from=40u to=41u
meas tran p_swing max gate_p from=40u to=41u
let n_residual = max(abs(n_low), abs(n_high))
let p_residual = max(abs(p_low), abs(p_high))
echo "n_keeper_residual_mv = $&n_residual"
echo "p_keeper_residual_mv = $&p_residual"
echo "n_keeper_swing_mv = $&n_swing"
echo "p_keeper_swing_mv = $&p_swing"
.endc

.end
