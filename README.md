# Oveflux

Oveflux is a magnetic-field-to-digital converter IP on SKY130 1.8 V devices. A split-drain
MAGFET (a bench model: 10 mV/mT differential behind 2 kOhm a side) feeds a fully differential
amplifier (gain 1 or 10 by RANGE); a source-degenerated transconductor splits its tail into
I +- di; twin wide-swing cascode mirrors charge two MIM ramps; two comparators against VREF
turn the ramps' race into a pulse; and a cyclic pulse-shrinking loop counts it. It gives a signed
count of about 200 at +-10 mT or +-1 mT full scale, at 20 kS/s, from 1.62 to 1.98 V and -40 to
85 C. The technique is that of "Magnetic-field-to-digital converter using PWM and TDC techniques"
(Kuo, Chen and Liu), sections 2.2 to 2.4; its calibration (section 3) becomes one two-point line
for each sign here. A static input TRIM[4:0] sets the loop's shrink per pass (about 2.1 ps a
code, 32 ps at the mid code 16 at tt): your host finds the code first with
`oveflux.calibrate.trim_for_full_scale`, which searches for the code whose full-scale count is
nearest 205, and then takes the four calibration codes.

```
 sensor (bench)      ovf_amp              ovf_gm              ovf_core: ovf_ramp (K = 4, 4 x 0.25 pF a side)
 10 mV/mT, 2k/side -> FD 2-stage, CMFB -> I +- di (I 10 uA) -> RAMPA, RAMPB --> ovf_comp x 2 vs VREF branches
                      gain 1 | 10                                                    | CA, CB
 COUNT[9:0], VALID <- ovf_ctrl (SV, d_cosim) <- ovf_tdc_count (Q0-Q2) <- ovf_tdc_loop <- ovf_pulse (pedestal,
                      ^ SIGN, LOOP_ACT                                  (mirrored,      sign arbiter)
 ovf_bias: beta multiplier + start-up + EN; VREF/R loop -> transconductor tail, ramp cascode bias,
           loop trim DAC (TRIM[4:0])
```

The blocks are hand-written SPICE under `ip/` (one subcircuit a file, ports in `doc/blocks.md`). The
core (ramp pair and both comparators) is drawn by one gdstk script, `layout/core.py` (`make layout`,
picture in `doc/core_layout.png`), and the conv benches simulate its extracted netlist (the offset
rows stay on the schematic, as the specification asks). The blocks are sized from the gm/ID and
inverter-delay tables that `oveflux/tables.py` builds from ngspice sweeps (`make tables`). The
controller is synthesisable SystemVerilog (`rtl/ovf_ctrl.sv`) that runs inside ngspice through
d_cosim and Icarus, with a transistor-level sky130_fd_sc_hd buffer at every crossing
(`ip/ctrl_cosim.sp`).

## Results

The figures below come from one whole `.ci/run` of commit b3c7dec in a clean clone with an empty
HOME (4540 s on 8 cores, 586 core-minutes of CPU for the whole machine). Its verdicts were SIGNOFF
PASS for the drawn core (`signoff/oveflux_core.toml`: Magic and KLayout DRC, LVS, extraction,
`core_offset`, the planted layout fault caught) and SIGNOFF OPEN for the converter. The conv benches
simulate the core (ramp pair and both comparators) from its extracted netlist and every other block
from its schematic, so the conv rows stand on the extracted core. The other rows are on the
schematic. The conv runs count at reltol 3e-5 with the KLU solver, hold TRIM at the mid code 16,
and codes are signed counts. Every binding row that was measured was met. The stretch noise row
and the three trim rows missed, and what is missing is in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| full_scale_10mT_typ (conv10.fs_code) | 180-220 | 209, 208 | judged at tt only | judged at tt only |
| full_scale_1mT_typ (conv1.fs_code) | 180-220 | 202, 202 | judged at tt only | judged at tt only |
| function_10mT / function_1mT | 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| span_10mT / span_1mT | <= 255 | 209 / 202 | 196 / 186 | 200 / 197 |
| cal_error_10mT_typ | <= 1 % FS | 0.66 | | |
| cal_error_10mT / cal_error_1mT | <= 2 % FS | 0.66 / 0.34 | 0.63 / 0.51 | 0.77 / 0.66 |
| offset_10mT (mean +- 3 sigma, 30 samples, schematic) | +-1.5 mT | -1.04 .. 1.19 | -1.15 .. 1.32 | not judged |
| offset_1mT (schematic) | +-0.6 mT | -0.23 .. 0.27 | -0.25 .. 0.29 | not judged |
| pm_diff_gain1 / gain10 (schematic) | >= 55 deg | 77.4 / 85.2 | 81.3 / 86.0 | 75.4 / 85.2 |
| pm_cmfb_gain1 / gain10 (schematic) | >= 55 deg | 77.5 / 76.1 | 82.2 / 81.4 | 73.2 / 70.9 |
| ref_startup at 1.62 / 1.98 V (schematic) | <= 10 us | 1.15 / 1.00 | 1.45 / 1.25 | 0.97 / 0.88 |
| power (whole frame at +10 mT) | <= 0.8 mW | 0.485 | | |
| model_agree_10mT / _1mT | <= 1 % FS | pending: the model is not built | | |
| noise_1mT (stretch, .noise estimate of the whole chain, schematic) | <= 16 uT | 61.9 | 75.2 | 53.3 |
| drift (stretch) | <= 10 % | not built | | |
| pm_bias_loop (project row, schematic) | >= 55 deg | 72.5 | 73.8 | 71.4 |
| overrange_1mT (project row, +-5 mT) | 511 | 511, 511 | | |
| trim_dw_mid (project row, 10 samples, loop alone, schematic) | > 0 ps | -543 .. 369, 7 below | -958 .. 685, 7 below | not judged |
| trim_spread (sigma / mean at the mid code) | <= 0.15 | 2.21 | 1.93 | not judged |
| trim_window (after the trim search) | +-5 % | 1 of 10 inside | 1 of 10 inside | not judged |
| logic_*, flow_* | | pending: not built | | |

The drawn comparators are slower than the schematic's (2.0 ns against 1.5 ns at tt), and their
delay difference between the fast and the slow ramp lengthens the pulse, so the extracted core
reads about 5 counts more at full scale than the schematic core.

The loop's shrink per pass now comes from the trim (`doc/notes/tdc-trim.md`). At the mid code it
is 32 ps at tt and moves over the corners as the first cut's did, so the counts stay in their
windows; calibrated error at ff_hot fell from 1.40 to 0.77 % FS on the 10 mT range against the
previous run (commit f5ac249). The trim works on a nominal die, but not over mismatch. The trim
bench (`trim`, the loop alone with 10 fixed-seed samples) shows the delay stages spreading the
shrink per pass over about 25 times the trim's range of -2 to 64 ps, so most dies would still
read saturation at every field. The stages that hold the spread were measured and cost two to
three times the CPU a pass (`doc/notes/tdc-mismatch.md`).

The noise estimate misses its stretch limit: the loop's delay stages carry about 90 %
of it as flicker noise (`doc/notes/noise-estimate.md`). The planted fault `bias_no_startup` (the
start-up injector left out) was caught by ref_startup in the same run.

Fields above about 1.4 full scale latch the loop, so they read as saturated (511) instead of
counting (`doc/notes/tdc-settling.md`). Three loops whose stages follow poly R times MIM C were
built and measured alone, and none holds twice full scale at a CPU the conv benches can afford
(`doc/notes/tdc-span.md`). That is the key `span_2fs` in `signoff/pending`; no row shows it yet.

The CI run took 4540 s on 8 cores and 586 core-minutes. The conv benches used 543 of them (their
`cpu_min` figures, 84-97 core-minutes a bench and corner with 24 runs sharing the machine) and the
trim bench 19. That is nearly three times the 200 core-minutes that a 2-core CI machine can finish
in 2 hours. The conv benches took 45 more core-minutes than in the previous run. The loop now
has the trim's devices and a 10 % longer loop delay; how much each of them costs was not
measured.
Nearly all of that time is spent evaluating every transistor of the converter at every time
point while the loop counts. The profile and what was tried are in `doc/notes/conv-runs.md`.

## Commands

Two commands run the project. Each installs what it uses first (`setup.sh`, also `make setup`:
the apt packages and pytest and gdstk from PyPI); the kit under `$PDK_ROOT` and `signoff` must
be on the machine already.

- `make run`: the main job. The converter on transistors at tt converts a field sweep
  (+-0.05, 0.3, 0.5, 0.75 and 1 of full scale) on both ranges, four ngspice runs at a time, and
  prints each field's code, the full-scale codes, the calibrated error and the power. It takes
  about half an hour on 8 cores.
- `make check`: the tests, as `.ci/run` calls them: pytest on the project's own measurement code
  (`tests/`), then `signoff run signoff/oveflux.toml`, whole, and the list of open items.

`signoff` is a tool that the project needs (it is installed on the machine, not in this
repository): it runs the benches at the specification's corners and holds each figure to the
locked limits. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, each with its reason. That is
where this cut stands.

Design benches that CI does not run are listed in `benches/design.toml`; run one with
`signoff sim benches/design.toml BENCH --corner tt` (for example `en_start`, the EN start-up of
the whole converter, about 14 CPU minutes, or `tdc_trim`, the loop's trim law at codes 0, 16 and
31, about 45 CPU seconds).

Other targets: `make tables`, `make rtl` (the controller's Icarus image), `make -C rtl tb` (the
RTL self-check), `make -C rtl stat` (cell count: 149 cells of sky130_fd_sc_hd).

## Repository

`ip/` circuits, `rtl/` controller, `oveflux/` Python (tables, calibration and trim search, the
conv runs, the loop-alone trim runs),
`benches/` ngspice decks and the conv command bench, `tb/` the RTL self-check, `signoff/` the
configuration, the locked limits' copy and the open items, `tests/` pytest, `cases/`, `faults/`,
`doc/` block ports, review table (`doc/design_review.rst`) and design notes (`doc/notes/`).
