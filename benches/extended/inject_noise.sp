Injector reference noise: output noise of the enabled level
* ----------------------------------------------------------------------------
* inject_noise.sp  Noise of the injector reference level
* ----------------------------------------------------------------------------

.param q_nominal = 40f
.csparam q_nominal = {q_nominal}

* ----------------------------------------------------------------------------
* Reference with the N injector's reservoir
* ----------------------------------------------------------------------------

Vdc      vdd_dc 0 {vdd} ac 0
Xref     vdd_dc 0 vdd_dc ref gate gate bias inject_ref
XC4a     ref 0  sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4b     ref 0  sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4c     ref 0  sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4d     ref 0  sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4e     ref 0  sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4f     ref 0  sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4g     ref 0  sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09
XC4h     ref 0  sky130_fd_pr__cap_mim_m3_1 W=4.09 L=4.09

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
let ref_level = v(ref)
echo "ref_level_v = $&ref_level"
set ref_level = "$&ref_level"

* The level is sampled once, microseconds after the enable, so the band runs
* from 1 Hz (flicker over a test session) to 10 GHz (past every pole). The
* integral over the reservoir's whole band includes its kT/C.
noise v(ref) vdc dec 20 1 10G
setplot noise2
let ref_noise_uv = onoise_total * 1e6
let charge_noise_fc = onoise_total / $ref_level * const.q_nominal * 1e15
echo "ref_noise_uv_rms = $&ref_noise_uv"
echo "charge_noise_fc_rms = $&charge_noise_fc"

.endc

.end
