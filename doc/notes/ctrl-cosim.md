# Controller in ngspice: d_cosim with Icarus

`rtl/ovf_ctrl.sv` runs inside ngspice 45 as an XSPICE `d_cosim` instance (`simulation="ivlng"`,
Icarus image `build/rtl/ovf_ctrl.vvp` from `make -C rtl`). `ip/ctrl_cosim.sp` wraps it as
`ovf_ctrl_x`:

    .subckt ovf_ctrl_x VDD VSS CLK EN RANGE Q0 Q1 Q2 SIGN LOOP_ACT
    + EN_A RANGE_A RAMP_RST TDC_EN CNT_CLR COUNT0 ... COUNT9 VALID

Every pin passes a transistor-level `sky130_fd_sc_hd__buf_2`: pin, buffer, `adc_bridge` on the
way in; `dac_bridge`, buffer, pin on the way out. Bridge and RTL delays are set: adc 1 ps (the
buffer carries the real delay), dac edges 100 ps, d_cosim output delay 100 ps.

## How a deck uses it

- The deck defines the RTL's model in one line, with the image under `$ROOT`:
  `.model ovf_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ovf_ctrl.vvp"] delay=100p`.
  signoff links that file into the run folder (`cosim0 -> .../build/rtl/ovf_ctrl.vvp`) and
  rewrites the path to `./cosim0`. It does this for a deck's text only, not inside a cell's
  schematic file (see the failure below).
- Kit cells need neither an `.include` nor `[spice] include`: signoff copies every
  `sky130_fd_sc_hd__*` subcircuit that a cell or the deck names into the run's `cells.spice`.
  A deck's own `.include` of the kit's `sky130_fd_sc_hd.spice` is dropped. `[spice] include` of that file
  also works, but only adds a second copy (ngspice warns "redefinition ... ignored").
- Port order in d_cosim (ngspice's Icarus shim): the module's inputs in declaration order, then
  its outputs; within a vector the MSB comes first, so the wrapper lists `d_c9 ... d_c0`. The
  decoded codes +202 and -202 of `benches/ctrl_demo.sp` check this order (both are asymmetric
  bit patterns).

## Can the upper counter miss a falling edge of Q2?

The upper counter is clocked by Q2 (CNT_CLK) through buffer, `adc_bridge` and d_cosim. The
bridge compares its input at every accepted analog time point and queues an event there.
d_cosim replays queued inputs in order when the step is accepted, and truncates the step if
its queue (128) fills. So an edge is missed only if a whole level of Q2 lies between two
accepted time points. A full-swing edge from a kit cell forces steps of a few ps, so that does
not happen. Runs at tt, one frame each, with a 25-pulse burst on Q2 (final count 202):
period 10 ns (0.2 ns edges, `ctrl_demo`), 4 ns, 2 ns and 1 ns (0.05 ns edges): 202 every
time. The loop's Q2 period is 8 passes, at least 40 ns, so the margin is at least 40x. What
remains is a runt (a level that never crosses VDD/2 at an accepted point), which a real flop
would miss as well. The bridge has a single threshold (in_low = in_high = VDD/2). A band
between them would give 1 -> X -> 0, and Verilog takes that as two falling edges. No first
counter stages in transistors are needed for the simulation. The analog tdc_count's three
stages remain the fast part.

## Run times (signoff sim, one thread)

`ctrl_demo`, 224 us, five frames: 62 s at tt, 50 s at ss_cold, 66 s at ff_hot, each printing
count_f2 = 202, count_f3 = -202, count_f4 = -511, valid_pulses = 3, first_valid_us = 122.5,
valid_seen = 1.

## Failures met

- **$ROOT in a cell file.** The d_cosim model line was first inside the subcircuit, with
  `$ROOT/build/rtl/ovf_ctrl.vvp`. Cause: signoff replaces `$ROOT` only in the deck. ngspice read
  the literal `$root/...` path ("Unable to open input file"), and d_cosim then found 0 ports
  ("mismatched XSPICE/co-simulator input counts: 8/0"). Fix: the wrapper names the model
  `ovf_ctrl_vvp`, and each deck defines it with the `$ROOT` path.
- **`>` in a `.control` expression.** `let code = code + w*(lv > vth)` was read as an output
  redirect (it wrote a file named `vth)`). Fix: use `gt`, `eq` in `.control` expressions.
- **Icarus 13 `$isunknown`.** `$isunknown({a, c})` on a concatenation returned 1 for fully known
  values (a 1-bit and a 10-bit operand). Fix: the bench tests `(^{...}) === 1'bx`. The reduction
  XOR is x when any bit is x or z.
- **Reset seen from the first clock edge.** The VPI sets EN to 0 before the processes start, so
  in simulation no negedge of EN is seen at time 0. The RTL's outputs are unknown until the
  first rising CLK edge with EN low. In ngspice they show as 0 V until then (0.5 us in the
  demo). In silicon the clear is asynchronous. A bench that tests reset holds EN low over at
  least one CLK edge.

## The ctrl_demo bench

`benches/ctrl_demo.sp` runs the controller RTL behind kit cells for five frames. Build the image
with `make -C rtl`, then run `signoff sim` on a configuration that lists
`ovf_ctrl_x = ip/ctrl_cosim.sp`, with `--corner tt`. Kit buffers, driven from sources through
50 Ohm, stand in for the analog side: a burst of 25 pulses on Q2 a frame (100 MHz, 0.2 ns edges,
Q2 low at the end), Q1 = 1 and Q0 = 0, so the magnitude is 25 x 8 + 2 = 202 when no falling edge
of Q2 is missed. CLK rises at 0.5 us + k us. EN rises at 3.2 us and is released two edges later
(4.5 us), so cycle k of frame n starts at 4.5 + 50n + k us. Frames 0 and 1 give no VALID.

| frame | latch | inputs | expected |
|---|---|---|---|
| 2 | 122.5 us | SIGN = 1 | count_f2 = 202 |
| 3 | 172.5 us | SIGN = 0 | count_f3 = -202 |
| 4 | 222.5 us | SIGN = 0, LOOP_ACT high | count_f4 = -511 (over range) |

The bench also prints valid_pulses (3), valid_early_v (the highest VALID before frame 2, about
0 V), first_valid_us (122.5) and valid_seen = 1. COUNT is decoded from the ten output levels
0.5 us after each VALID rise.
