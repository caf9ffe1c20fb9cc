# Controller RTL (rtl/ovf_ctrl.sv)

The controller runs a frame of 50 CLK cycles (CLK = 1 MHz, 20 kS/s). CNT_CLR and RAMP_RST are
high at cycle 0, the ramps are released at cycle 2, TDC_EN falls at cycle 17, and COUNT and
VALID are latched at cycle 18. The header of `rtl/ovf_ctrl.sv` gives the whole schedule and the
ports. The choices made in the RTL are:

- **Reset.** EN is the only reset, and there is no power-on reset input. EN low clears every flop at
  once (asynchronous assertion). The release passes a two-flop synchroniser, whose output is
  EN_A. The reset state is the frame's cycle 0 (CNT_CLR and RAMP_RST high, TDC_EN low), so the
  counters are cleared and the ramps held while the analog side is off.
- **Outputs.** Every output is a flop, decoded from the next cycle number, so no control to the
  analog side can glitch (a CNT_CLR glitch would clear a count).
- **Upper counter.** It is a 6-bit synchronous counter in the CNT_CLK (= Q2) domain, on its
  falling edge, with an asynchronous clear by CNT_CLR. A sticky overflow is set at the wrap past
  63, and the counter then holds. This is one clock domain for timing: the flow needs a clock on
  Q2 (period at least 8 loop passes, 40 ns or more). The lower counter clears while CNT_CLR is
  high, and any Q2 fall in that time meets a counter held clear.
- **Crossings into CLK.** Q0..Q2, SIGN, the upper counter and the overflow are read at cycle
  18. That is one full cycle after TDC_EN fell, with the loop at rest, so they are
  quasi-static; the flow must declare these paths as such. LOOP_ACT is sampled at the edge that
  drops TDC_EN (cycle 17) and used at cycle 18. That gives one cycle to resolve metastability.
  EN and RANGE each have a two-flop synchroniser.
- **RANGE.** RANGE_A takes the synchronised RANGE at each frame start. A frame whose RANGE_A
  changed gives no VALID. The first frame after EN runs with RANGE_A = 0, and the pin is taken
  at the second frame start. Both frames give no VALID.

Cell count: `make -C rtl stat` (Yosys 0.69, `synth`, then `dfflibmap` and `abc` on
`sky130_fd_sc_hd__tt_025C_1v80.lib`) gives 149 cells, of which 36 are flip-flops. The generic
`synth -top ovf_ctrl; stat` gives 143, and `read_slang` gives 139. The budget is 300. `abc` picked one
`lpflow_inputiso1p_1`. The OpenROAD flow's own don't-use list decides that there.

Self-check: `make -C rtl tb` (Icarus 13, `tb/ovf_ctrl_tb.sv`) prints failures = 0,
unknown_outputs = 0. It covers ten frames: no VALID in the two frames after EN; +202, -202, 0,
+205 (Q2 high at the end), +511; 530 passes (wrap, saturates to -511); LOOP_ACT at cycle 17 (-511);
the RANGE change frame without VALID, and the frame after it; EN low gives COUNT 0, VALID 0 and EN_A 0.
Planted slips in a copy were each caught: saturation value, settling frames, RANGE suppression,
counting on the rising edge of Q2, and an unknown reset value.
