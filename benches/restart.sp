Restart bench: bias after a power-down and from its zero-current state
* ----------------------------------------------------------------------------
* restart.sp  Bias and sense gate levels after a power-down or a held state
* ----------------------------------------------------------------------------

.include include/monitored_block.sp
.include ../spice/tbics.sp

.param vdd       = 1.8
.param t_ramp    = 2u
.param t_down    = 8u
.param t_edge    = 1u
.param t_off     = 20u
.param hold_zero = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Ramp up, fall at t_down, stay off for t_off and return. With hold_zero the
* supply stands at vdd from the start, and the .ic below holds the core at
* zero current and both start-up nodes at their running levels until t = 0.
vsupply  supply_src 0  pwl(0 {vdd*hold_zero} {t_ramp} {vdd}
+                          {t_down} {vdd} {t_down+t_edge} {vdd*hold_zero}
+                          {t_down+t_edge+t_off} {vdd*hold_zero}
+                          {t_down+2*t_edge+t_off} {vdd})
rsupply  supply_src vdd 0.5
csupply  vdd 0 100p
raux     supply_src vdd_aux 0.5
caux     vdd_aux 0 100p

.ic v(xtop.xbias.gate_n)=0 v(xtop.xbias.gate_p)={vdd*hold_zero} v(xtop.xbias.kick)=0
+   v(xtop.xbias.start)={vdd*hold_zero}

* ----------------------------------------------------------------------------
* Sensor pair and block
* ----------------------------------------------------------------------------

xtop     vdd 0 well_n well_p trim_n3 trim_n2 trim_n1 trim_n0 trim_p3 trim_p2 trim_p1 trim_p0
+        rst_n rst_p det_n det_p inj_n inj_p tbics
xblock   vdd_aux 0 well_n well_p ndrain pdrain monitored_block

* latches held in reset at code 0001, as the logic holds them after power-up
xrst_n   vdd_aux 0 0 vdd_aux vdd_aux rst_n    sky130_fd_sc_hd__buf_2
xrst_p   vdd_aux 0 0 vdd_aux vdd_aux rst_p    sky130_fd_sc_hd__buf_2
xtrim_n3 0       0 0 vdd_aux vdd_aux trim_n3  sky130_fd_sc_hd__buf_2
xtrim_n2 0       0 0 vdd_aux vdd_aux trim_n2  sky130_fd_sc_hd__buf_2
xtrim_n1 0       0 0 vdd_aux vdd_aux trim_n1  sky130_fd_sc_hd__buf_2
xtrim_n0 vdd_aux 0 0 vdd_aux vdd_aux trim_n0  sky130_fd_sc_hd__buf_2
xtrim_p3 0       0 0 vdd_aux vdd_aux trim_p3  sky130_fd_sc_hd__buf_2
xtrim_p2 0       0 0 vdd_aux vdd_aux trim_p2  sky130_fd_sc_hd__buf_2
xtrim_p1 0       0 0 vdd_aux vdd_aux trim_p1  sky130_fd_sc_hd__buf_2
xtrim_p0 vdd_aux 0 0 vdd_aux vdd_aux trim_p0  sky130_fd_sc_hd__buf_2
cdet_n   det_n 0 20f
cdet_p   det_p 0 20f

* test mode off
rinj_n   inj_n 0 1k
rinj_p   inj_p 0 1k

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
* The core current is read as the drop on its degeneration resistor.
save v(vdd) v(xtop.xbias.degen) v(xtop.xsense_n.vb) v(xtop.xsense_p.vb)

* hold-off of the search after the supply is back: rst_n 1 us later, then
* 1600 cycles of 20 ns
let holdoff = 1u + 1600 * 20n
let window  = 20u

foreach case 1 2 3 4
  if $case = 1
    set name = fresh
    alterparam t_down = 1
    alterparam hold_zero = 0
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
  if $case = 4
    set name = zero
    alterparam t_down = 1
    alterparam hold_zero = 1
    let t_back = 0
  end
  reset
  let t_stop = t_back + 150u
  tran 20n $&t_stop 0 100n
  rusage time

  * Core current against the one settled after the fresh ramp of the first
  * run, so that a core left at zero current cannot pass on its own level
  let t_tail = t_stop - 5u
  if $case = 1
    meas tran settled avg v(xtop.xbias.degen) from=$&t_tail to=$&t_stop
    set core_final = "$&settled"
  end
  let start = -1
  let floor = -1
  let target = 0.9 * $core_final
  let t_window = t_back + window
  meas tran start when v(xtop.xbias.degen)=$&target rise=last
  meas tran floor min v(xtop.xbias.degen) from=$&t_window to=$&t_stop
  let started = ($core_final gt 0) * (start gt 0) * (start le t_window) * (floor ge target)
  let start_us = 999
  if start gt 0
    let start_us = (start - t_back) * 1e6
  end

  * Sense gate levels at the end of the hold-off, against those settled
  * after the fresh ramp of the first run
  let t_release = t_back + holdoff
  meas tran vb_n_release find v(xtop.xsense_n.vb) at=$&t_release
  meas tran vb_p_release find v(xtop.xsense_p.vb) at=$&t_release
  if $case = 1
    meas tran vb_n_final avg v(xtop.xsense_n.vb) from=$&t_tail to=$&t_stop
    meas tran vb_p_final avg v(xtop.xsense_p.vb) from=$&t_tail to=$&t_stop
    set vb_n_final = "$&vb_n_final"
    set vb_p_final = "$&vb_p_final"
  end
  let vb_n_error_mv = abs(vb_n_release - $vb_n_final) * 1000
  let vb_p_error_mv = abs(vb_p_release - $vb_p_final) * 1000
  let settled_ok = (vb_n_error_mv le 1) * (vb_p_error_mv le 1) * started

  echo "{$name}_start_us = $&start_us"
  echo "{$name}_started = $&started"
  echo "{$name}_vb_n_error_mv = $&vb_n_error_mv"
  echo "{$name}_vb_p_error_mv = $&vb_p_error_mv"
  echo "{$name}_settled = $&settled_ok"
end
.endc

.end
