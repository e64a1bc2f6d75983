* ------------------------------------------------------------------------------
* calibration.sp    calibration logic in d_cosim with its bench clock
* ------------------------------------------------------------------------------

* nodes shared with the deck
*   trip, armed, vdd_core               read
*   code4 to code0, mask                driven through 1 kohm each
*   cal_done, cal_fail                  driven through 1 kohm each
* Every other node begins with cal_.

* rst_n rises at tcal_start. A deck's own .param tcal_start or cal_delay placed after this
* include overrides the default, because the last definition wins.

.param tcal_start = 4u
.param cal_delay  = 3n

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

* 10 MHz clock, rising at 0, 100 ns, ...
* The clock is a smooth function of time, read by the input bridge at the
* analog time points, so it sets no breakpoints. A pulse source would cost
* about 30 time steps a cycle, and a d_osc clock makes events that the
* cosimulation cannot take back when a step is rejected ("time reversal").
bcal_clk   cal_clk 0  v = {vdd_core} * 0.5 * (1 + tanh(8 * sin(2 * pi * 10e6 * time)))

* active-low reset, released at tcal_start
vcal_rst   cal_rst_src 0  pwl(0 0 {tcal_start} 0 {tcal_start + 1n} {vdd_core})
rcal_rst   cal_rst_src cal_rst_n  50
ccal_rst   cal_rst_n 0  10f                 $ estimated wire load

ccal_trip  trip 0  5f                       $ estimated wire load and logic input
ccal_armed armed 0  5f                      $ estimated wire load and logic input

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

acal_in    [cal_clk cal_rst_n trip armed] [cal_clk_d cal_rst_d cal_trip_d cal_armed_d]  cal_adc
.model cal_adc adc_bridge in_low={vdd_core / 2} in_high={vdd_core / 2}

* First node of each list is the most significant bit of the vector port.
* ngspice can hang when the .vvp file is missing, so build the logic before any
* run. The outputs read X until the first clock edge in reset, because the
* cosimulation sees no reset edge at time zero.
acal_dut   [cal_clk_d cal_rst_d cal_trip_d cal_armed_d]
+          [cal_code4_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d cal_mask_d cal_done_d cal_fail_d]
+          cal_logic
* delay is the logic's clock-to-output time as the analog side sees it. Longer
* than the largest time step (2 ns, or the deck's own limit, with cal_delay
* set past it), it lets every output change be scheduled directly. With the default 1 ns, an output found later than 1 ns into a step
* makes d_cosim cut the step back, and when the shortened step is cut again
* the logic is asked for a time before its own ("time reversal"). 5 and 10 ns
* stopped the trip bench at ss_cold (design notes 6.8).
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration_cosim.vvp"] delay={cal_delay}

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

acal_out   [cal_code4_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d cal_mask_d cal_done_d cal_fail_d]
+          [cal_code4_u cal_code3_u cal_code2_u cal_code1_u cal_code0_u cal_mask_u cal_done_u cal_fail_u]
+          cal_dac
.model cal_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* Output levels follow the vdd_core node, because the logic runs from that
* supply and must read 0 while it is still down.
bcal_code4 cal_code4_s 0  v = v(cal_code4_u) * v(vdd_core)
bcal_code3 cal_code3_s 0  v = v(cal_code3_u) * v(vdd_core)
bcal_code2 cal_code2_s 0  v = v(cal_code2_u) * v(vdd_core)
bcal_code1 cal_code1_s 0  v = v(cal_code1_u) * v(vdd_core)
bcal_code0 cal_code0_s 0  v = v(cal_code0_u) * v(vdd_core)
bcal_mask  cal_mask_s  0  v = v(cal_mask_u)  * v(vdd_core)
bcal_done  cal_done_s  0  v = v(cal_done_u)  * v(vdd_core)
bcal_fail  cal_fail_s  0  v = v(cal_fail_u)  * v(vdd_core)

rcal_code4 cal_code4_s code4     1k
rcal_code3 cal_code3_s code3     1k
rcal_code2 cal_code2_s code2     1k
rcal_code1 cal_code1_s code1     1k
rcal_code0 cal_code0_s code0     1k
rcal_mask  cal_mask_s  mask      1k
rcal_done  cal_done_s  cal_done  1k
rcal_fail  cal_fail_s  cal_fail  1k
