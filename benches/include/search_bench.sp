* ----------------------------------------------------------------------------
* search_bench.sp  Supply, sensor pair and trim search for the benches
* ----------------------------------------------------------------------------
* The including deck sets vdd, t_test, clock_stop, clock_restart, bisect,
* code_n and code_p, drives the node clear and places the monitored block.

* logic reset release, and the end of the search's power-up hold with margin
.param t_rstn  = 2u
.param t_armed = {t_rstn + 1700*20n}

* Supply ramp, and a power-down at t_down for t_off. A deck that wants the
* power-down sets both after this file, since the last .param wins.
.param t_ramp  = 1u
.param t_down  = 1
.param t_off   = 1u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* one ramp feeds the pair through an ammeter and the block and logic beside it
vsupply  supply_src 0  pwl(0 0 {t_ramp} {vdd} {t_down} {vdd} {t_down+1u} 0
+                          {t_down+1u+t_off} 0 {t_down+2u+t_off} {vdd})
vmeter   supply_src supply_ip 0
rsupply  supply_ip vdd 0.5
csupply  vdd 0 100p
raux     supply_src vdd_aux 0.5
caux     vdd_aux 0 100p

* ----------------------------------------------------------------------------
* Sensor pair
* ----------------------------------------------------------------------------

xtop    vdd 0 well_n well_p trim_n3 trim_n2 trim_n1 trim_n0 trim_p3 trim_p2 trim_p1 trim_p0
+       rst_n rst_p det_n det_p inj_n inj_p tbics

* ----------------------------------------------------------------------------
* Trim search
* ----------------------------------------------------------------------------

xsearch vdd_aux 0 clock_on rstn test clear load cn3 cn2 cn1 cn0 cp3 cp2 cp1 cp0 det_n det_p
+       trim_n3 trim_n2 trim_n1 trim_n0 trim_p3 trim_p2 trim_p1 trim_p0 rst_n rst_p
+       busy done defective_n defective_p trim_harness

* System clock, stopped while the pair waits. The longest search (15 codes of
* 48 cycles) ends 15 us after t_test, so clock_stop must come later than that.
* The clock runs from the start, so that the logic's first edge under reset
* replaces the model's all-zero start-up codes with 0001 within 20 ns.
vclock   clock_on 0  pwl(0 {vdd} {clock_stop} {vdd} {clock_stop+10n} 0
+                        {clock_restart} 0 {clock_restart+10n} {vdd})
vreset   rstn 0  pwl(0 0 {t_rstn} 0 {t_rstn+100n} {vdd})

* A search starts on test, or a stored code is applied on load.
vtest    test 0  pwl(0 0 {t_test} 0 {t_test+100p} {vdd*(1-bisect)})
vload    load 0  pwl(0 0 {t_test} 0 {t_test+100p} {vdd*bisect})
vcn3     cn3 0  {vdd*floor(code_n/8)}
vcn2     cn2 0  {vdd*(floor(code_n/4)-2*floor(code_n/8))}
vcn1     cn1 0  {vdd*(floor(code_n/2)-2*floor(code_n/4))}
vcn0     cn0 0  {vdd*(code_n-2*floor(code_n/2))}
vcp3     cp3 0  {vdd*floor(code_p/8)}
vcp2     cp2 0  {vdd*(floor(code_p/4)-2*floor(code_p/8))}
vcp1     cp1 0  {vdd*(floor(code_p/2)-2*floor(code_p/4))}
vcp0     cp0 0  {vdd*(code_p-2*floor(code_p/2))}
