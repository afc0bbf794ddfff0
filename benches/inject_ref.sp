Injector reference bench: start-up and loop gain
* ----------------------------------------------------------------------------
* inject_ref.sp  Start-up and loop stability of the injector reference
* ----------------------------------------------------------------------------

.param fast_edge   = 100p
.param slow_edge   = 5u
.param supply_ramp = 20u

* ----------------------------------------------------------------------------
* Enable edges
* ----------------------------------------------------------------------------

* fast enable at 5 us, slow enable from 25 us, on a settled supply
Vsupply  supply_src 0  PWL(0 0 1u {vdd})
Rsupply  supply_src vdd 10
Csupply  vdd 0 10p
Ven      en_src 0  PWL(0 0 5u 0 {5u+fast_edge} {vdd} 20u {vdd} {20u+fast_edge} 0
+                      25u 0 {25u+slow_edge} {vdd})
Ren      en_src en 1k

Xedge    vdd 0 en ref_edge gate_edge gate_edge bias_edge inject_ref
* reservoir that the N injector hangs on the level
XCload   ref_edge 0  sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* ----------------------------------------------------------------------------
* Supply ramp with the enable high
* ----------------------------------------------------------------------------

Vslow    slow_src 0  PWL(0 0 {supply_ramp} {vdd})
Rslow    slow_src vdd_slow 10
Cslow    vdd_slow 0 10p
Renslow  vdd_slow en_slow 1k

Xramp    vdd_slow 0 en_slow ref_ramp gate_ramp gate_ramp bias_ramp inject_ref

* ----------------------------------------------------------------------------
* Loop opened at the amplifier output
* ----------------------------------------------------------------------------

* Tian's method. Vprobe in series and Iprobe into the amplifier side give the
* loop gain with both port impedances in place.
Vdc      vdd_dc 0 {vdd}
Xloop    vdd_dc 0 vdd_dc ref_loop amp_loop gate_loop bias_loop inject_ref
Vprobe   gate_loop amp_loop  dc 0 ac 0
Iprobe   0 amp_loop  dc 0 ac 0

* known answer: gm times 50 kohm, one pole at 200 kHz, so 34 dB, a 10 MHz
* crossing and 90 degrees of margin
Gknown   drive_known 0 sense_known 0 1m
Rknown   drive_known 0 100k
Rload    sense_known 0 100k
Cknown   drive_known 0 15.915p
Vknown   sense_known drive_known  dc 0 ac 0
Iknown   0 drive_known  dc 0 ac 0

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(ref_edge) v(ref_ramp) v(vdd_slow) v(en) v(amp_loop) v(gate_loop) v(drive_known) v(sense_known) i(vprobe) i(vknown)
tran 5n 50u 0 20n
rusage time

let ran = 1

* levels, each enable and the supply ramp
let level_fast = -1
let level_slow = -1
let level_ramp = -1
let level_off  = -1
meas tran level_fast find v(ref_edge) at=19.9u
meas tran level_slow find v(ref_edge) at=49.9u
meas tran level_ramp find v(ref_ramp) at=49.9u
meas tran level_off  find v(ref_edge) at=24.9u
if level_fast < 0 | level_slow < 0 | level_ramp < 0 | level_off < -1
  let ran = 0
end

* settling to 0.5 % of the final level after the fast edge
let band_low  = 0.995 * level_fast
let settle_at = -1
meas tran settle_at when v(ref_edge)=$&band_low rise=1 from=5u
if settle_at < 0
  let ran = 0
end
let ref_settle_us = (settle_at - 5u) * 1e6

* reference started: within 2 % of the fast-edge level in each case
let started_fast = (level_fast gt 1.0) * (level_fast lt 1.4)
let started_slow = (abs(level_slow / level_fast - 1) lt 0.02)
let started_ramp = (abs(level_ramp / level_fast - 1) lt 0.02)
let ref_started  = started_fast * started_slow * started_ramp
let ref_off_mv   = level_off * 1e3
let ref_fast_mv  = level_fast * 1e3

* loop gain, Tian's method: voltage then current injection
alter vprobe acmag = 1
alter iprobe acmag = 0
alter vknown acmag = 1
alter iknown acmag = 0
ac dec 20 10 1g
let voltage_loop = -v(amp_loop)/v(gate_loop)
let voltage_known = -v(drive_known)/v(sense_known)

alter vprobe acmag = 0
alter iprobe acmag = 1
alter vknown acmag = 0
alter iknown acmag = 1
ac dec 20 10 1g
let into_gate  = -i(vprobe)
let into_known = -i(vknown)
let current_loop  = (1 - into_gate) / into_gate
let current_known = (1 - into_known) / into_known
let tv_loop  = ac1.voltage_loop
let tv_known = ac1.voltage_known
let loop  = (tv_loop*current_loop - 1) / (tv_loop + current_loop + 2)
let known = (tv_known*current_known - 1) / (tv_known + current_known + 2)
let loop_db   = db(loop)
let loop_deg  = 180/pi*cph(loop)
let known_db  = db(known)
let known_deg = 180/pi*cph(known)
let ac_ran = 1
let unity = -1
let unity_known = -1
meas ac unity       when loop_db=0  fall=1
meas ac unity_known when known_db=0 fall=1
meas ac dc_gain_db  find loop_db at=10
meas ac known_dc_db find known_db at=10
if unity < 0 | unity_known < 0
  let ac_ran = 0
end
meas ac phase_at_unity       find loop_deg  at=$&unity
meas ac known_phase_at_unity find known_deg at=$&unity_known
let ref_pm_deg     = 180 + phase_at_unity
let known_pm_deg   = 180 + known_phase_at_unity
let ref_ugf_mhz    = unity / 1e6
let known_ugf_mhz  = unity_known / 1e6

setplot tran1
let ran            = ran * ac2.ac_ran
let dc_gain_db     = ac2.dc_gain_db
let ref_ugf_mhz    = ac2.ref_ugf_mhz
let ref_pm_deg     = ac2.ref_pm_deg
let known_dc_db    = ac2.known_dc_db
let known_ugf_mhz  = ac2.known_ugf_mhz
let known_pm_deg   = ac2.known_pm_deg

if ran = 1
  echo "ref_fast_mv = $&ref_fast_mv"
  echo "ref_off_mv = $&ref_off_mv"
  echo "ref_settle_us = $&ref_settle_us"
  echo "ref_started = $&ref_started"
  echo "ref_loop_dc_db = $&dc_gain_db"
  echo "ref_ugf_mhz = $&ref_ugf_mhz"
  echo "ref_pm_deg = $&ref_pm_deg"
  echo "known_loop_dc_db = $&known_dc_db"
  echo "known_ugf_mhz = $&known_ugf_mhz"
  echo "known_pm_deg = $&known_pm_deg"
else
  echo "inject_ref bench: a measurement failed, no figures printed"
end
.endc

.end
