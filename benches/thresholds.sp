* Trip point of both sensors at every trim code
* ---------------------------------------------------------------------------
* thresholds.sp  Gate-referred trip point of both sensors per code
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

vdd     vdd 0 {vdd}
vhalf   half 0 {vdd/2}
xbias   vdd 0 bias_n bias_p bias
* bias lines as routed in the top level
cbias_n bias_n 0 8f
cbias_p bias_p 0 8f

* ---------------------------------------------------------------------------
* Trim code and reset
* ---------------------------------------------------------------------------

* Codes 1111 down to 0001, one segment each. The code is applied 20 ns after the reset ends, when the
* well already sits at the low end of its ramp, so negative trip points can be crossed.
vtrim3  trim3 0 pwl(0 0 0.1n 0 1520n 0 1520.1n {vdd} 6720n {vdd} 6720.1n 0 8240n 0 8240.1n {vdd} 13440n {vdd} 13440.1n 0 14960n 0 14960.1n {vdd} 20160n {vdd} 20160.1n 0 21680n 0 21680.1n {vdd} 26880n {vdd} 26880.1n 0 28400n 0 28400.1n {vdd} 33600n {vdd} 33600.1n 0 35120n 0 35120.1n {vdd} 40320n {vdd} 40320.1n 0 41840n 0 41840.1n {vdd} 47040n {vdd} 47040.1n 0 48560n 0 48560.1n {vdd} 53760n {vdd} 53760.1n 0 55280n 0 55280.1n 0 60480n 0 60480.1n 0 62000n 0 62000.1n 0 67200n 0 67200.1n 0 68720n 0 68720.1n 0 73920n 0 73920.1n 0 75440n 0 75440.1n 0 80640n 0 80640.1n 0 82160n 0 82160.1n 0 87360n 0 87360.1n 0 88880n 0 88880.1n 0 94080n 0 94080.1n 0 95600n 0 95600.1n 0 100800n 0)
vtrim2  trim2 0 pwl(0 0 0.1n 0 1520n 0 1520.1n {vdd} 6720n {vdd} 6720.1n 0 8240n 0 8240.1n {vdd} 13440n {vdd} 13440.1n 0 14960n 0 14960.1n {vdd} 20160n {vdd} 20160.1n 0 21680n 0 21680.1n {vdd} 26880n {vdd} 26880.1n 0 28400n 0 28400.1n 0 33600n 0 33600.1n 0 35120n 0 35120.1n 0 40320n 0 40320.1n 0 41840n 0 41840.1n 0 47040n 0 47040.1n 0 48560n 0 48560.1n 0 53760n 0 53760.1n 0 55280n 0 55280.1n {vdd} 60480n {vdd} 60480.1n 0 62000n 0 62000.1n {vdd} 67200n {vdd} 67200.1n 0 68720n 0 68720.1n {vdd} 73920n {vdd} 73920.1n 0 75440n 0 75440.1n {vdd} 80640n {vdd} 80640.1n 0 82160n 0 82160.1n 0 87360n 0 87360.1n 0 88880n 0 88880.1n 0 94080n 0 94080.1n 0 95600n 0 95600.1n 0 100800n 0)
vtrim1  trim1 0 pwl(0 0 0.1n 0 1520n 0 1520.1n {vdd} 6720n {vdd} 6720.1n 0 8240n 0 8240.1n {vdd} 13440n {vdd} 13440.1n 0 14960n 0 14960.1n 0 20160n 0 20160.1n 0 21680n 0 21680.1n 0 26880n 0 26880.1n 0 28400n 0 28400.1n {vdd} 33600n {vdd} 33600.1n 0 35120n 0 35120.1n {vdd} 40320n {vdd} 40320.1n 0 41840n 0 41840.1n 0 47040n 0 47040.1n 0 48560n 0 48560.1n 0 53760n 0 53760.1n 0 55280n 0 55280.1n {vdd} 60480n {vdd} 60480.1n 0 62000n 0 62000.1n {vdd} 67200n {vdd} 67200.1n 0 68720n 0 68720.1n 0 73920n 0 73920.1n 0 75440n 0 75440.1n 0 80640n 0 80640.1n 0 82160n 0 82160.1n {vdd} 87360n {vdd} 87360.1n 0 88880n 0 88880.1n {vdd} 94080n {vdd} 94080.1n 0 95600n 0 95600.1n 0 100800n 0)
vtrim0  trim0 0 pwl(0 {vdd} 0.1n {vdd} 1520n {vdd} 1520.1n {vdd} 6720n {vdd} 6720.1n {vdd} 8240n {vdd} 8240.1n 0 13440n 0 13440.1n {vdd} 14960n {vdd} 14960.1n {vdd} 20160n {vdd} 20160.1n {vdd} 21680n {vdd} 21680.1n 0 26880n 0 26880.1n {vdd} 28400n {vdd} 28400.1n {vdd} 33600n {vdd} 33600.1n {vdd} 35120n {vdd} 35120.1n 0 40320n 0 40320.1n {vdd} 41840n {vdd} 41840.1n {vdd} 47040n {vdd} 47040.1n {vdd} 48560n {vdd} 48560.1n 0 53760n 0 53760.1n {vdd} 55280n {vdd} 55280.1n {vdd} 60480n {vdd} 60480.1n {vdd} 62000n {vdd} 62000.1n 0 67200n 0 67200.1n {vdd} 68720n {vdd} 68720.1n {vdd} 73920n {vdd} 73920.1n {vdd} 75440n {vdd} 75440.1n 0 80640n 0 80640.1n {vdd} 82160n {vdd} 82160.1n {vdd} 87360n {vdd} 87360.1n {vdd} 88880n {vdd} 88880.1n 0 94080n 0 94080.1n {vdd} 95600n {vdd} 95600.1n {vdd} 100800n {vdd})
* reset at the start of every segment, 1.5 us, which the replica needs to settle after a large gate excursion
vrst    rst 0 pwl(0 {vdd} 0.1n {vdd} 1500n {vdd} 1500.1n 0 6719.9n 0 6720.1n {vdd} 8220n {vdd} 8220.1n 0 13439.9n 0 13440.1n {vdd} 14940n {vdd} 14940.1n 0 20159.9n 0 20160.1n {vdd} 21660n {vdd} 21660.1n 0 26879.9n 0 26880.1n {vdd} 28380n {vdd} 28380.1n 0 33599.9n 0 33600.1n {vdd} 35100n {vdd} 35100.1n 0 40319.9n 0 40320.1n {vdd} 41820n {vdd} 41820.1n 0 47039.9n 0 47040.1n {vdd} 48540n {vdd} 48540.1n 0 53759.9n 0 53760.1n {vdd} 55260n {vdd} 55260.1n 0 60479.9n 0 60480.1n {vdd} 61980n {vdd} 61980.1n 0 67199.9n 0 67200.1n {vdd} 68700n {vdd} 68700.1n 0 73919.9n 0 73920.1n {vdd} 75420n {vdd} 75420.1n 0 80639.9n 0 80640.1n {vdd} 82140n {vdd} 82140.1n 0 87359.9n 0 87360.1n {vdd} 88860n {vdd} 88860.1n 0 94079.9n 0 94080.1n {vdd} 95580n {vdd} 95580.1n 0 100800n 0)

* ---------------------------------------------------------------------------
* Wells
* ---------------------------------------------------------------------------

* each well steps away from the detect side with the code, ramps through the trip point and returns before reset
vwell_n wsrc_n 0 pwl(0 0 1520n 0 1521n -0.15 6520n 0.3 6670n 0 6720n 0 8240n 0 8241n -0.15 13240n 0.3 13390n 0 13440n 0 14960n 0 14961n -0.15 19960n 0.3 20110n 0 20160n 0 21680n 0 21681n -0.15 26680n 0.3 26830n 0 26880n 0 28400n 0 28401n -0.15 33400n 0.3 33550n 0 33600n 0 35120n 0 35121n -0.15 40120n 0.3 40270n 0 40320n 0 41840n 0 41841n -0.15 46840n 0.3 46990n 0 47040n 0 48560n 0 48561n -0.15 53560n 0.3 53710n 0 53760n 0 55280n 0 55281n -0.15 60280n 0.3 60430n 0 60480n 0 62000n 0 62001n -0.15 67000n 0.3 67150n 0 67200n 0 68720n 0 68721n -0.15 73720n 0.3 73870n 0 73920n 0 75440n 0 75441n -0.15 80440n 0.3 80590n 0 80640n 0 82160n 0 82161n -0.15 87160n 0.3 87310n 0 87360n 0 88880n 0 88881n -0.15 93880n 0.3 94030n 0 94080n 0 95600n 0 95601n -0.15 100600n 0.3 100750n 0 100800n 0)
rwell_n wsrc_n well_n 1k
cwell_n well_n 0 0.75p
ewell_p wsrc_p vdd wsrc_n 0 -1
rwell_p wsrc_p well_p 1k
cwell_p well_p vdd 0.75p

* ---------------------------------------------------------------------------
* Sensors, each loaded like a buf_2 input and its wire
* ---------------------------------------------------------------------------

xn      vdd 0 well_n trim3 trim2 trim1 trim0 rst det_n bias_n sense_n
xp      vdd 0 well_p trim3 trim2 trim1 trim0 rst det_p bias_p sense_p
cdet_n  det_n 0 22f
cdet_p  det_p 0 22f

.control
set num_threads=1
save v(det_n) v(det_p) v(half) v(xn.g) v(xn.vb) v(xp.g) v(xp.vb)
tran 1n 100800n 0 2n
rusage time
meas tran n_gate_v_code15 find v(xn.g) when v(det_n)=v(half) rise=1 from=1521n to=6670n
meas tran n_replica_v_code15 find v(xn.vb) at=6700n
meas tran n_gate_v_code14 find v(xn.g) when v(det_n)=v(half) rise=1 from=8241n to=13390n
meas tran n_replica_v_code14 find v(xn.vb) at=13420n
meas tran n_gate_v_code13 find v(xn.g) when v(det_n)=v(half) rise=1 from=14961n to=20110n
meas tran n_replica_v_code13 find v(xn.vb) at=20140n
meas tran n_gate_v_code12 find v(xn.g) when v(det_n)=v(half) rise=1 from=21681n to=26830n
meas tran n_replica_v_code12 find v(xn.vb) at=26860n
meas tran n_gate_v_code11 find v(xn.g) when v(det_n)=v(half) rise=1 from=28401n to=33550n
meas tran n_replica_v_code11 find v(xn.vb) at=33580n
meas tran n_gate_v_code10 find v(xn.g) when v(det_n)=v(half) rise=1 from=35121n to=40270n
meas tran n_replica_v_code10 find v(xn.vb) at=40300n
meas tran n_gate_v_code09 find v(xn.g) when v(det_n)=v(half) rise=1 from=41841n to=46990n
meas tran n_replica_v_code09 find v(xn.vb) at=47020n
meas tran n_gate_v_code08 find v(xn.g) when v(det_n)=v(half) rise=1 from=48561n to=53710n
meas tran n_replica_v_code08 find v(xn.vb) at=53740n
meas tran n_gate_v_code07 find v(xn.g) when v(det_n)=v(half) rise=1 from=55281n to=60430n
meas tran n_replica_v_code07 find v(xn.vb) at=60460n
meas tran n_gate_v_code06 find v(xn.g) when v(det_n)=v(half) rise=1 from=62001n to=67150n
meas tran n_replica_v_code06 find v(xn.vb) at=67180n
meas tran n_gate_v_code05 find v(xn.g) when v(det_n)=v(half) rise=1 from=68721n to=73870n
meas tran n_replica_v_code05 find v(xn.vb) at=73900n
meas tran n_gate_v_code04 find v(xn.g) when v(det_n)=v(half) rise=1 from=75441n to=80590n
meas tran n_replica_v_code04 find v(xn.vb) at=80620n
meas tran n_gate_v_code03 find v(xn.g) when v(det_n)=v(half) rise=1 from=82161n to=87310n
meas tran n_replica_v_code03 find v(xn.vb) at=87340n
meas tran n_gate_v_code02 find v(xn.g) when v(det_n)=v(half) rise=1 from=88881n to=94030n
meas tran n_replica_v_code02 find v(xn.vb) at=94060n
meas tran n_gate_v_code01 find v(xn.g) when v(det_n)=v(half) rise=1 from=95601n to=100750n
meas tran n_replica_v_code01 find v(xn.vb) at=100780n
meas tran p_gate_v_code15 find v(xp.g) when v(det_p)=v(half) rise=1 from=1521n to=6670n
meas tran p_replica_v_code15 find v(xp.vb) at=6700n
meas tran p_gate_v_code14 find v(xp.g) when v(det_p)=v(half) rise=1 from=8241n to=13390n
meas tran p_replica_v_code14 find v(xp.vb) at=13420n
meas tran p_gate_v_code13 find v(xp.g) when v(det_p)=v(half) rise=1 from=14961n to=20110n
meas tran p_replica_v_code13 find v(xp.vb) at=20140n
meas tran p_gate_v_code12 find v(xp.g) when v(det_p)=v(half) rise=1 from=21681n to=26830n
meas tran p_replica_v_code12 find v(xp.vb) at=26860n
meas tran p_gate_v_code11 find v(xp.g) when v(det_p)=v(half) rise=1 from=28401n to=33550n
meas tran p_replica_v_code11 find v(xp.vb) at=33580n
meas tran p_gate_v_code10 find v(xp.g) when v(det_p)=v(half) rise=1 from=35121n to=40270n
meas tran p_replica_v_code10 find v(xp.vb) at=40300n
meas tran p_gate_v_code09 find v(xp.g) when v(det_p)=v(half) rise=1 from=41841n to=46990n
meas tran p_replica_v_code09 find v(xp.vb) at=47020n
meas tran p_gate_v_code08 find v(xp.g) when v(det_p)=v(half) rise=1 from=48561n to=53710n
meas tran p_replica_v_code08 find v(xp.vb) at=53740n
meas tran p_gate_v_code07 find v(xp.g) when v(det_p)=v(half) rise=1 from=55281n to=60430n
meas tran p_replica_v_code07 find v(xp.vb) at=60460n
meas tran p_gate_v_code06 find v(xp.g) when v(det_p)=v(half) rise=1 from=62001n to=67150n
meas tran p_replica_v_code06 find v(xp.vb) at=67180n
meas tran p_gate_v_code05 find v(xp.g) when v(det_p)=v(half) rise=1 from=68721n to=73870n
meas tran p_replica_v_code05 find v(xp.vb) at=73900n
meas tran p_gate_v_code04 find v(xp.g) when v(det_p)=v(half) rise=1 from=75441n to=80590n
meas tran p_replica_v_code04 find v(xp.vb) at=80620n
meas tran p_gate_v_code03 find v(xp.g) when v(det_p)=v(half) rise=1 from=82161n to=87310n
meas tran p_replica_v_code03 find v(xp.vb) at=87340n
meas tran p_gate_v_code02 find v(xp.g) when v(det_p)=v(half) rise=1 from=88881n to=94030n
meas tran p_replica_v_code02 find v(xp.vb) at=94060n
meas tran p_gate_v_code01 find v(xp.g) when v(det_p)=v(half) rise=1 from=95601n to=100750n
meas tran p_replica_v_code01 find v(xp.vb) at=100780n
* p-well sensor, positive when the trip point lies on the strike side of the replica
let n_trip_mv_code15 = (n_gate_v_code15 - n_replica_v_code15) * 1000
print n_trip_mv_code15
let n_trip_mv_code14 = (n_gate_v_code14 - n_replica_v_code14) * 1000
print n_trip_mv_code14
let n_trip_mv_code13 = (n_gate_v_code13 - n_replica_v_code13) * 1000
print n_trip_mv_code13
let n_trip_mv_code12 = (n_gate_v_code12 - n_replica_v_code12) * 1000
print n_trip_mv_code12
let n_trip_mv_code11 = (n_gate_v_code11 - n_replica_v_code11) * 1000
print n_trip_mv_code11
let n_trip_mv_code10 = (n_gate_v_code10 - n_replica_v_code10) * 1000
print n_trip_mv_code10
let n_trip_mv_code09 = (n_gate_v_code09 - n_replica_v_code09) * 1000
print n_trip_mv_code09
let n_trip_mv_code08 = (n_gate_v_code08 - n_replica_v_code08) * 1000
print n_trip_mv_code08
let n_trip_mv_code07 = (n_gate_v_code07 - n_replica_v_code07) * 1000
print n_trip_mv_code07
let n_trip_mv_code06 = (n_gate_v_code06 - n_replica_v_code06) * 1000
print n_trip_mv_code06
let n_trip_mv_code05 = (n_gate_v_code05 - n_replica_v_code05) * 1000
print n_trip_mv_code05
let n_trip_mv_code04 = (n_gate_v_code04 - n_replica_v_code04) * 1000
print n_trip_mv_code04
let n_trip_mv_code03 = (n_gate_v_code03 - n_replica_v_code03) * 1000
print n_trip_mv_code03
let n_trip_mv_code02 = (n_gate_v_code02 - n_replica_v_code02) * 1000
print n_trip_mv_code02
let n_trip_mv_code01 = (n_gate_v_code01 - n_replica_v_code01) * 1000
print n_trip_mv_code01
* n-well sensor, positive when the trip point lies on the strike side of the replica
let p_trip_mv_code15 = -(p_gate_v_code15 - p_replica_v_code15) * 1000
print p_trip_mv_code15
let p_trip_mv_code14 = -(p_gate_v_code14 - p_replica_v_code14) * 1000
print p_trip_mv_code14
let p_trip_mv_code13 = -(p_gate_v_code13 - p_replica_v_code13) * 1000
print p_trip_mv_code13
let p_trip_mv_code12 = -(p_gate_v_code12 - p_replica_v_code12) * 1000
print p_trip_mv_code12
let p_trip_mv_code11 = -(p_gate_v_code11 - p_replica_v_code11) * 1000
print p_trip_mv_code11
let p_trip_mv_code10 = -(p_gate_v_code10 - p_replica_v_code10) * 1000
print p_trip_mv_code10
let p_trip_mv_code09 = -(p_gate_v_code09 - p_replica_v_code09) * 1000
print p_trip_mv_code09
let p_trip_mv_code08 = -(p_gate_v_code08 - p_replica_v_code08) * 1000
print p_trip_mv_code08
let p_trip_mv_code07 = -(p_gate_v_code07 - p_replica_v_code07) * 1000
print p_trip_mv_code07
let p_trip_mv_code06 = -(p_gate_v_code06 - p_replica_v_code06) * 1000
print p_trip_mv_code06
let p_trip_mv_code05 = -(p_gate_v_code05 - p_replica_v_code05) * 1000
print p_trip_mv_code05
let p_trip_mv_code04 = -(p_gate_v_code04 - p_replica_v_code04) * 1000
print p_trip_mv_code04
let p_trip_mv_code03 = -(p_gate_v_code03 - p_replica_v_code03) * 1000
print p_trip_mv_code03
let p_trip_mv_code02 = -(p_gate_v_code02 - p_replica_v_code02) * 1000
print p_trip_mv_code02
let p_trip_mv_code01 = -(p_gate_v_code01 - p_replica_v_code01) * 1000
print p_trip_mv_code01
.endc

.end
