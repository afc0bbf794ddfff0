* ---------------------------------------------------------------------------
* trim_harness.sp  Trim search logic with bridges and buffers
* ---------------------------------------------------------------------------

.subckt trim_harness VDD VSS CLOCK_ON RSTN TEST CLEAR LOAD CN3 CN2 CN1 CN0 CP3 CP2 CP1 CP0
+ DET_N DET_P TRIM_N3 TRIM_N2 TRIM_N1 TRIM_N0 TRIM_P3 TRIM_P2 TRIM_P1 TRIM_P0
+ RST_N RST_P BUSY DONE DEFECTIVE_N DEFECTIVE_P

* sensor flags
xflag_n  DET_N VSS VSS VDD VDD det_n_a sky130_fd_sc_hd__buf_2
xflag_p  DET_P VSS VSS VDD VDD det_p_a sky130_fd_sc_hd__buf_2

* logic inputs
ainputs  [RSTN TEST CLEAR LOAD CN3 CN2 CN1
+ CN0 CP3 CP2 CP1 CP0 det_n_a det_p_a]
+ [rstn_d test_d clear_d load_d cn3_d cn2_d cn1_d
+ cn0_d cp3_d cp2_d cp1_d cp0_d det_n_d det_p_d] trim_adc

* 50 MHz system clock while CLOCK_ON is high. It stays digital, because an
* analog clock costs the benches four breakpoints in every period.
aclock   CLOCK_ON clk_d trim_clock

* Pin order is the bit order of the wrapper, most significant first.
alogic   [clk_d rstn_d test_d clear_d load_d cn3_d cn2_d cn1_d
+ cn0_d cp3_d cp2_d cp1_d cp0_d det_n_d det_p_d]
+ [trim_n3_d trim_n2_d trim_n1_d trim_n0_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d
+ rst_n_d rst_p_d busy_d done_d defective_n_d defective_p_d] trim_logic

* codes and latch resets
atoip    [trim_n3_d trim_n2_d trim_n1_d trim_n0_d trim_p3_d
+ trim_p2_d trim_p1_d trim_p0_d rst_n_d rst_p_d]
+ [trim_n3_a trim_n2_a trim_n1_a trim_n0_a trim_p3_a
+ trim_p2_a trim_p1_a trim_p0_a rst_n_a rst_p_a] trim_dac
xtrim_n3  trim_n3_a VSS VSS VDD VDD TRIM_N3  sky130_fd_sc_hd__buf_2
xtrim_n2  trim_n2_a VSS VSS VDD VDD TRIM_N2  sky130_fd_sc_hd__buf_2
xtrim_n1  trim_n1_a VSS VSS VDD VDD TRIM_N1  sky130_fd_sc_hd__buf_2
xtrim_n0  trim_n0_a VSS VSS VDD VDD TRIM_N0  sky130_fd_sc_hd__buf_2
xtrim_p3  trim_p3_a VSS VSS VDD VDD TRIM_P3  sky130_fd_sc_hd__buf_2
xtrim_p2  trim_p2_a VSS VSS VDD VDD TRIM_P2  sky130_fd_sc_hd__buf_2
xtrim_p1  trim_p1_a VSS VSS VDD VDD TRIM_P1  sky130_fd_sc_hd__buf_2
xtrim_p0  trim_p0_a VSS VSS VDD VDD TRIM_P0  sky130_fd_sc_hd__buf_2
xrst_n    rst_n_a   VSS VSS VDD VDD RST_N    sky130_fd_sc_hd__buf_2
xrst_p    rst_p_a   VSS VSS VDD VDD RST_P    sky130_fd_sc_hd__buf_2

* status
astatus  [busy_d done_d defective_n_d defective_p_d]
+ [BUSY DONE DEFECTIVE_N DEFECTIVE_P] trim_dac

* bridge and logic models
.model trim_adc   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p
.model trim_dac   dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
.model trim_clock d_osc cntl_array=[0 0.8 1.0 2.5] freq_array=[1 1 50e6 50e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p
.model trim_logic d_cosim simulation="$ROOT/build/cosim/trim_search_cosim.so"
+ delay=100p

.ends trim_harness
