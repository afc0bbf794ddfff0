Mismatch bench: trim search and one 50 fC strike per well
* ----------------------------------------------------------------------------
* mismatch.sp  Searched codes and detection of one mismatch sample
* ----------------------------------------------------------------------------

.include include/monitored_block.sp
.include include/trim_harness.sp
.include include/strike.sp
.include ../spice/tbics.sp

.param mc_mm_switch  = 1
.param vdd           = 1.8
.param t_test        = 42u
.param clock_stop    = 55u
.param clock_restart = 113u
.param bisect        = 0
.param code_n        = 1
.param code_p        = 1
.param q_strike      = 50f

.include include/search_bench.sp

xblock   vdd_aux 0 well_n well_p ndrain pdrain monitored_block
rinj_n   inj_n 0 1k
rinj_p   inj_p 0 1k
vclear   clear 0  pwl(0 0 116u 0 116.0001u {vdd} 116.1u {vdd} 116.1001u 0)

xstrike_n  ndrain well_n  strike q={q_strike} time=115u
xstrike_p  well_p pdrain  strike q={q_strike} time=118u

.control
set num_threads=1
save v(vdd) v(det_n) v(det_p) v(done) v(defective_n) v(defective_p)
+ v(trim_n3) v(trim_n2) v(trim_n1) v(trim_n0) v(trim_p3) v(trim_p2) v(trim_p1) v(trim_p0)
+ v(xtop.xsense_n.vb) v(xtop.xsense_p.vb)
tran 10n 119u 0 50n
rusage time

meas tran supply find v(vdd) at=110u
let half = supply / 2
meas tran done_level find v(done) at=110u
meas tran defective_n_level find v(defective_n) at=110u
meas tran defective_p_level find v(defective_p) at=110u
foreach bit 3 2 1 0
  meas tran level_n$bit find v(trim_n$bit) at=110u
  meas tran level_p$bit find v(trim_p$bit) at=110u
end
let code_n = 8*(level_n3 gt half) + 4*(level_n2 gt half) + 2*(level_n1 gt half) + (level_n0 gt half)
let code_p = 8*(level_p3 gt half) + 4*(level_p2 gt half) + 2*(level_p1 gt half) + (level_p0 gt half)
let n_valid = (done_level gt half) * (defective_n_level lt half) * (code_n gt 0)
let p_valid = (done_level gt half) * (defective_p_level lt half) * (code_p gt 0)
echo "n_code = $&code_n"
echo "p_code = $&code_p"
echo "n_code_valid = $&n_valid"
echo "p_code_valid = $&p_valid"

* replica level before the strike, moved by the sample's mismatch
meas tran replica_n find v(xtop.xsense_n.vb) at=114.9u
meas tran replica_p find v(xtop.xsense_p.vb) at=114.9u
let n_replica_mv = replica_n * 1000
let p_replica_mv = (supply - replica_p) * 1000
echo "n_replica_mv = $&n_replica_mv"
echo "p_replica_mv = $&p_replica_mv"

meas tran det_n_early max v(det_n) from=114u to=114.99u
meas tran det_p_early max v(det_p) from=114u to=117.99u
meas tran det_n_strike max v(det_n) from=115u to=115.005u
meas tran det_p_strike max v(det_p) from=118u to=118.005u
let n_detect = n_valid * (det_n_early lt half) * (det_n_strike gt half)
let p_detect = p_valid * (det_p_early lt half) * (det_p_strike gt half)
echo "n_detect_50fc = $&n_detect"
echo "p_detect_50fc = $&p_detect"
.endc

.end
