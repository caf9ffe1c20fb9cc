# Controller through the OpenROAD flow

`benches/flow.py` takes `rtl/ovf_ctrl.sv` through the kit's stock OpenROAD flow (`$FLOW_HOME`,
platform sky130hd) and prints the route violations and the worst setup and hold slack at a slow and
a fast corner. Run it with `make flow`, or as the command bench `flow` of the sign-off. It uses two
threads and about 2 CPU minutes.

## What the script does

1. It copies `flow/config.mk`, `flow/constraint.sdc`, `flow/sta.tcl` and the RTL into a run folder
   (`$SIGNOFF_DIR/flow` under the sign-off, otherwise a new `/tmp/ovf_flow_*`). Nothing is written
   into the repository.
2. It runs `make -C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=... NUM_CORES=2 finish`. Synthesis reads
   the SystemVerilog with `read_slang` (`SYNTH_HDL_FRONTEND = slang`), which defines `SYNTHESIS`,
   so the simulation-only start state is left out.
3. It reads the violation count of detailed routing from `5_route_drc.rpt` and from the last
   `DRT-0199` line of `5_2_route.log`. The two must agree, so an empty report counts as zero
   only when the router said so.
4. It loads `6_final.odb` and `6_final.spef` (OpenRCX, the platform's rules) in one `openroad`
   session for each corner, with that corner's Liberty alone and the project's SDC, and reads
   `worst_slack -max` and `-min`. `check_setup` must print nothing and every driver must be
   fully annotated.

Any failed step, missing report or unreadable figure ends the script with exit 1 and no figure.

| Figure | Meaning |
|---|---|
| `route_violations` | violations left by detailed routing |
| `setup_slack_ns`, `hold_slack_ns` | the smaller of the two corners, 5 % derate |
| `setup_slack_slow_ns`, `setup_slack_fast_ns` | setup slack at each corner |
| `hold_slack_slow_ns`, `hold_slack_fast_ns` | hold slack at each corner |
| `cpu_min`, `wall_min` | CPU of the tools and wall time of the whole script |

The corners are the Liberty views nearest to the project's corners:

| Flow corner | Liberty | Project corner |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_n40C_1v60` | ss_cold (1.62 V, -40 °C) |
| fast | `sky130_fd_sc_hd__ff_100C_1v95` | ff_hot (1.98 V, 85 °C) |

The flow repairs both corners at once (`CORNERS = slow fast`) with a hold margin of 0.2 ns.
The core is placed at 30 % utilisation.

## Constraints

| Item | Value | Reason |
|---|---|---|
| CLK | 10 ns | covers the 1 MHz product clock with margin |
| CNT_CLK on Q2 | 40 ns, upper counter on the falling edge | 8 loop passes at least |
| Uncertainty | 0.2 ns setup, 0.05 ns hold | |
| Inputs | buf_2 driver, 0 to 2 ns after CLK | kit buffers from the analog side |
| Outputs | 5 fF, 0 to 2 ns after CLK | kit buffers to the analog side |
| Derate | 0.95 early, 1.05 late | |

The exceptions follow the RTL's own crossings:

- CNT_CLK to CLK (upper counter, overflow and Q2 into COUNT) and CLK to CNT_CLK (CNT_CLR into
  the upper counter's clear) are quasi-static: the values are read at cycle 18, a full cycle
  after TDC_EN fell, and CNT_CLR moves at cycles 0 and 1 while the loop is at rest. Each keeps a
  10 ns bound (`set_max_delay -ignore_clock_latency`) and has no hold check.
- EN and RANGE pass two-flop synchronisers, and LOOP_ACT has a cycle to settle before it is
  used. Their hold and removal checks are false paths. The input delay keeps a setup bound.
- Q2 is also data (bit 2 of the count). The SDC stops CNT_CLK at the gates that Q2 feeds
  (`set_sense -stop_propagation`), so those gates are timed as data.

Q0, Q1 and SIGN keep their setup and hold checks.

## Results

Run through `signoff sim` (scratch configuration with only this bench, `--corner tt`) on the
working tree above commit 91390c7, with OpenROAD 26Q2 and Yosys 0.69:

| Figure | Slow | Fast | Bench |
|---|---|---|---|
| route_violations | | | 0 |
| setup_slack_ns | 3.649 | 6.621 | 3.649 |
| hold_slack_ns | 0.888 | 0.259 | 0.259 |

The layout has 270 instances (36 flip-flops, 72 tap cells, 7 hold buffers) on a die of about
6,200 µm². CPU was 2.15 minutes and wall time 1.7 minutes. The worst setup path runs from Q0
(2 ns input delay) through the negation into COUNT[7]. The worst hold path is COUNT[8] back into its own input at
the fast corner.

## Failures met

- **Clock trees on data nets.** Q2 feeds both the upper counter's clock pins and the count's
  data gates. The tree builder followed CNT_CLK through those gates and built trees on two data
  nets, and it ignored the SDC's `set_sense`. Fix: `CTS_ARGS` names the clock ports alone
  (`-clk_nets "CLK Q2"`), with the flow's default options.
- **Hold buffers on EN.** With hold checks on the synchroniser inputs, the flow put 2.6 ns of
  delay cells on EN to meet a removal check at its first flop. Fix: the hold false path from
  EN, RANGE and LOOP_ACT.
- **Thin hold at the fast corner.** With a margin of 0.1 ns the fast corner ended at 0.03 ns
  (SIGN into COUNT[9]). The flow's hold repair stops short of its margin. Fix: a margin of
  0.2 ns. Together with the EN false path, the fast corner's hold slack is now 0.26 ns.
- `make lvs` of the flow fails as installed, and the script does not call it.
