# Oveflux

Oveflux is a magnetic-field-to-digital converter IP on SKY130 1.8 V devices. A split-drain
MAGFET (a bench model: 10 mV/mT differential behind 2 kOhm a side) feeds a fully differential
amplifier (gain 1 or 10 by RANGE). A source-degenerated transconductor splits its tail into
I +- di, twin wide-swing cascode mirrors charge two MIM ramps, two comparators against VREF turn
the ramps' race into a pulse, and a cyclic pulse-shrinking loop counts it. The technique is that
of "Magnetic-field-to-digital converter using PWM and TDC techniques" (Kuo, Chen and Liu),
sections 2.2 to 2.4; its calibration (section 3) becomes one two-point line for each sign here.
The datasheet is `doc/datasheet.md`.

- Two ranges by pin, +-10 mT and +-1 mT, about 200 counts at full scale, 20 kS/s.
- 1.62 to 1.98 V, -40 to 85 C.
- A 5-bit input TRIM[4:0] sets the loop's shrink per pass; your host finds it first with
  `oveflux.calibrate.trim_for_full_scale` and then takes the four calibration codes.
- Hand-written SPICE blocks under `ip/`, sized from gm/ID and inverter-delay tables that
  `oveflux/tables.py` builds from ngspice sweeps (`make tables`). The core (ramp pair and both
  comparators) is drawn by `layout/core.py` (`make layout`) and simulated from its extracted
  netlist. The controller is synthesisable SystemVerilog (`rtl/ovf_ctrl.sv`) that runs inside
  ngspice through d_cosim and Icarus, and goes through the kit's stock OpenROAD flow.
- A real-number SystemVerilog model (`model/ovf_model.sv`) takes its parameters from block
  benches at the same corner as the transistor runs that it is compared with.

## Status

The last whole sign-off run is `.ci/run` of commit a3fcfbc in a clean clone with an empty HOME:
5784 s on 8 cores and 741 core-minutes of CPU for the whole machine, SIGNOFF PASS for the drawn
core and SIGNOFF OPEN for the converter. Its bias-loop bench measures by double injection, and
the pm_bias_loop figures below come from it. Every other row's worst figure and range in that run
are those of `.ci/run` of commit e572808 (7115 s, 930 core-minutes), which gives the other
results. `.ci/run` of commit 5842eb5, which runs at most one ngspice a core, gave the same figures
as e572808 in 5421 s and 671 core-minutes. Every row of the specification is built and met at
its corners except the trim search bench's three rows (`trim_dw_mid`, `trim_spread`,
`trim_window`), which stay in `signoff/pending` after three recorded attempts, and the stretch row
`noise_1mT`. The span to twice full scale and the passive crossing ff, 1.62 V, 85 C with res and
cap high are listed there too, and belong to the loop over mismatch as the trim rows do. The list
also holds the bias loop's phase margin at ss, 1.98 V, -40 C with res and cap low (52.2 deg
against the project's 55 deg row, `doc/notes/crossings.md`).

## Results

Figures of the sign-off run of commit e572808. The conv runs simulate the core from its extracted
netlist, count at reltol 3e-5 with the KLU solver, hold TRIM at the mid code 16, and convert after
eight idle cycles in which the blocks settle. Codes are signed counts.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| full_scale_10mT_typ / full_scale_1mT_typ | 180-220 | 205 / 204 | judged at tt only | judged at tt only |
| span_10mT / span_1mT | <= 255 | 205 / 204 | 194 / 193 | 200 / 200 |
| function_10mT / function_1mT | 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| cal_error_10mT_typ | <= 1 % FS | 0.548 | judged at tt only | judged at tt only |
| cal_error_10mT / cal_error_1mT | <= 2 % FS | 0.548 / 0.343 | 0.410 / 0.410 | 0.520 / 0.520 |
| model_agree_10mT / model_agree_1mT | <= 1 % FS | 0.953 / 0.685 | 0.0 / 0.0 | 0.0 / 0.649 |
| overrange_1mT (+-5 FS) | 511 | 511, 511 | | |
| power (whole frame at +10 mT) | <= 0.8 mW | 0.487 | | |
| offset_10mT (mean +- 3 sigma, 30 samples, schematic) | +-1.5 mT | -1.27 .. 1.00 | -1.42 .. 1.14 | not judged |
| offset_1mT (schematic) | +-0.6 mT | -0.256 .. 0.250 | -0.282 .. 0.275 | not judged |
| pm_diff_gain1 / gain10 (schematic) | >= 55 deg | 77.4 / 85.2 | 81.3 / 86.0 | 75.4 / 85.2 |
| pm_cmfb_gain1 / gain10 (schematic) | >= 55 deg | 77.5 / 76.1 | 82.2 / 81.4 | 73.2 / 70.9 |
| ref_startup at 1.62 / 1.98 V (schematic) | <= 10 us | 1.15 / 1.00 | 1.45 / 1.25 | 0.96 / 0.88 |
| noise_1mT (stretch, .noise estimate, schematic) | <= 16 uT | 61.9 | 75.2 | 53.3 |
| drift (stretch, model) | <= 10 % | 4.11 | | |
| pm_bias_loop (project row, schematic, sign-off run of a3fcfbc) | >= 55 deg | 57.0 | 58.0 | 55.8 |
| split_fs (project row, schematic, core extracted) | 0.09-0.11 | 0.0967 | 0.0980 | 0.0957 |
| standby (project row, core extracted) | <= 0.1 uA | 0.035 | | |
| trim_dw_mid (project row, 10 samples, loop alone) | > 0 ps | -544 .. 368 | -958 .. 684 | not judged |
| trim_spread (sigma / mean at the mid code) | <= 0.15 | 2.19 | 1.91 | not judged |
| trim_window (after the trim search) | +-5 % | 1 of 10 inside | 1 of 10 inside | not judged |
| logic_bench / logic_reset (RTL and model) | 0 | 0 / 0 | | |
| flow_routed / flow_setup / flow_hold | 0 / >= 0 / >= 0 ns | 0 / 3.65 / 0.259 | | |

The model's second loop law, the table of the long run's own passes, agrees with the
transistors within the limit at every corner (`doc/notes/model.md`); the margin is one count at a
calibration field, which costs 0.95 % FS. On the model's transfer curve in 1 % FS steps
(`make transfer`, `doc/notes/model-records.md`) the calibrated error stays within 1.17 % FS at
0.3 FS and above at every corner, and reaches -2.44 % FS below 0.11 FS at ff_hot, where the loop's
count bends near its end. Over the offset bench's 30 front-end samples (`make mismatch`) it stays
within 1.56 % FS at the test fields. The drift bench reads 4.11 % (144 to 152 counts per FS from
-40 to 85 C), and the transistors at 85 C moved by +1.3 % and +2.6 % (`doc/notes/drift.md`).

The controller's bench around the model runs 53 checks (frames and VALID, sign, both ranges,
saturation on LOOP_ACT and on the upper counter's overflow, EN falling mid-frame, a RANGE change)
with no failure, and its reset test finds no unknown output. The stock OpenROAD flow routes it
with no violation, with a worst slack of 3.65 ns (setup) and 0.259 ns (hold) at the slow and fast
corners with a 5 % derate (`doc/notes/ctrl-flow.md`). The planted faults
`gm_half_degeneration`, `ctrl_upper_rising` and `bias_no_startup` were caught in that run, and
`core_mim_top_via` in the core's.

CI's CPU is far over its budget. In `.ci/run` of commit 5842eb5 (5421 s on 8 cores, 671
core-minutes for the whole machine) the six conv benches took 593 core-minutes (86 of them in the
model's block benches), the drift bench 28, the trim bench 19, the flow 2.4 and the logic bench
under 0.01. Before that commit every bench's runs went at once, about 36 ngspice processes on
8 cores, and the same run took 7115 s and 930 core-minutes with the same figures
(`doc/notes/conv-runs.md`). A 2-core machine would still need about five and a half hours
against the two that it has, and the loop's passes are nearly all of it. The loop that fixes the
mismatch is also the one that must cut the CPU a pass.

## Commands

Two commands run the project. Each installs what it uses first (`setup.sh`, also `make setup`:
the apt packages, and pytest, gdstk, numpy and matplotlib from PyPI). The kit under `$PDK_ROOT`
and `signoff` must be on the machine already.

- `make run`: the main job. The converter on transistors at tt converts a field sweep
  (+-0.05, 0.3, 0.5, 0.75 and 1 of full scale) on both ranges, four ngspice runs at a time, with
  the model's block benches beside them, and prints each field's code, the full-scale codes, the
  calibrated error, the model's codes and its agreement, and the power.
- `make check`: the tests, as `.ci/run` calls them: pytest on the project's own measurement code
  (`tests/`), then `signoff run` on the drawn core (`signoff/oveflux_core.toml`) and on the
  converter (`signoff/oveflux.toml`), whole, and the list of open items.

`signoff` is a tool that the project needs (it is installed on the machine, not in this
repository): it runs the benches at the specification's corners and holds each figure to the
locked limits. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, each with its reason.

Other targets:

| target | what it does |
|---|---|
| `make transfer` | the model's transfer curve in 1 % FS steps on both ranges at the three corners, from the parameters that the last sign-off run's conv benches wrote (`build/records/`) |
| `make mismatch` | the model over the offset bench's 30 front-end samples at tt and ss_cold |
| `make logic` | the controller's bench around the model and its reset test (Icarus) |
| `make flow` | the controller through the kit's stock OpenROAD flow, slow and fast corners |
| `make crossings` | each block's shortest bench at the crossings beyond the sign-off corners |
| `make tables`, `make rtl`, `make layout` | sizing tables, the controller's Icarus image, the core's GDS |

Design benches that CI does not run are in `benches/design.toml`
(`signoff sim benches/design.toml BENCH --corner tt`), and the drift check on transistors at
85 C is `benches/drift_check.toml`.

## Repository

| folder | contents |
|---|---|
| `ip/` | the analog blocks, one subcircuit a file, and the controller's co-simulation wrapper |
| `rtl/` | the controller (`ovf_ctrl.sv`) and the Makefile of its Icarus image |
| `model/` | the real-number model, its conversion runner and the model records (`records.py`) |
| `tb/` | the controller's benches: around the model, the reset test, the RTL self-check |
| `flow/` | the OpenROAD flow's design configuration, constraints and timing script |
| `benches/` | ngspice decks, the command benches (conv, model blocks, trim, drift, logic, flow) and design configurations |
| `layout/` | the core's layout script and its picture |
| `oveflux/` | product Python: calibration and trim search, model runner and parameter fits, conversion figures, tables |
| `signoff/` | sign-off configurations, the locked limits' copy and `pending` |
| `tests/` | pytest, with `cases/` (inputs written here) and `faults/` (planted faults) |
| `doc/` | datasheet, plots and their script, block ports, review table (`design_review.rst`), design notes (`notes/`) |
