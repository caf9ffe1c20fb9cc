* Controller in Icarus through d_cosim
* Every signal into or out of an analog block passes a transistor-level sky130_fd_sc_hd__buf_2,
* so no XSPICE bridge reads or drives an analog node. The deck that includes this file defines the
* d_cosim model ovf_ctrl_vvp.
.subckt ovf_ctrl_x VDD VSS CLK EN RANGE Q0 Q1 Q2 SIGN LOOP_ACT
+ EN_A RANGE_A RAMP_RST TDC_EN CNT_CLR
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 VALID

* ---- inputs: pin -> kit buffer -> adc bridge ----
xi_clk  CLK      VSS VSS VDD VDD b_clk  sky130_fd_sc_hd__buf_2
xi_en   EN       VSS VSS VDD VDD b_en   sky130_fd_sc_hd__buf_2
xi_rng  RANGE    VSS VSS VDD VDD b_rng  sky130_fd_sc_hd__buf_2
xi_q0   Q0       VSS VSS VDD VDD b_q0   sky130_fd_sc_hd__buf_2
xi_q1   Q1       VSS VSS VDD VDD b_q1   sky130_fd_sc_hd__buf_2
xi_q2   Q2       VSS VSS VDD VDD b_q2   sky130_fd_sc_hd__buf_2
xi_sign SIGN     VSS VSS VDD VDD b_sign sky130_fd_sc_hd__buf_2
xi_loop LOOP_ACT VSS VSS VDD VDD b_loop sky130_fd_sc_hd__buf_2
* the synthesised logic's input pin and a short wire (about 20 um) behind each buffer
cb_clk  b_clk  VSS 2f
cb_en   b_en   VSS 2f
cb_rng  b_rng  VSS 2f
cb_q0   b_q0   VSS 2f
cb_q1   b_q1   VSS 2f
cb_q2   b_q2   VSS 2f
cb_sign b_sign VSS 2f
cb_loop b_loop VSS 2f
* single threshold at mid-supply: no UNKNOWN band, so a slow edge can never give 1->X->0,
* which Verilog would take as two falling edges of Q2
abr_in [b_clk b_en b_rng b_q0 b_q1 b_q2 b_sign b_loop]
+      [d_clk d_en d_rng d_q0 d_q1 d_q2 d_sign d_loop] ctrl_adc
* (delays 1 ps: the buffer before it carries the real delay)
.model ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* ---- the RTL: ports in declaration order, inputs then outputs; a vector's MSB comes first ----
actrl [d_clk d_en d_rng d_q0 d_q1 d_q2 d_sign d_loop]
+     [d_en_a d_rng_a d_rrst d_tdc_en d_cclr d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid]
+     ovf_ctrl_vvp
* The model ovf_ctrl_vvp is defined by the deck, one line, because signoff links the Icarus image
* into each run folder only for a $ROOT path written in the deck itself (not in a cell file):
*   .model ovf_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ovf_ctrl.vvp"]
*   + delay=100p
* delay = output delay of the RTL (its flops have none); queue_size default 128 inputs a step.

* ---- outputs ----
* The controls pass a kit buffer into the analog blocks. COUNT and VALID drive no analog node:
* the bridge drives those pins directly, which cut the device-load time of a conversion.
abr_out [d_en_a d_rng_a d_rrst d_tdc_en d_cclr]
+       [a_en_a a_rng_a a_rrst a_tdc_en a_cclr] ctrl_dac
abr_cnt [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_valid]
+       [COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 VALID] ctrl_dac
* 100 ps edges, as a flop's output; an unknown bit shows as mid-supply
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
xo_en_a  a_en_a  VSS VSS VDD VDD EN_A     sky130_fd_sc_hd__buf_2
xo_rng_a a_rng_a VSS VSS VDD VDD RANGE_A  sky130_fd_sc_hd__buf_2
xo_rrst  a_rrst  VSS VSS VDD VDD RAMP_RST sky130_fd_sc_hd__buf_2
xo_tdc   a_tdc_en VSS VSS VDD VDD TDC_EN  sky130_fd_sc_hd__buf_2
xo_cclr  a_cclr  VSS VSS VDD VDD CNT_CLR  sky130_fd_sc_hd__buf_2
.ends ovf_ctrl_x
