# Oveflux

Oveflux is a magnetic-field-to-digital converter IP on SKY130 1.8 V devices. A split-drain
MAGFET (a bench model: 10 mV/mT differential behind 2 kOhm a side) feeds a fully differential
amplifier (gain 1 or 10 by RANGE); a source-degenerated transconductor splits its tail into
I +- di; twin wide-swing cascode mirrors charge two MIM ramps; two comparators against VREF
turn the ramps' race into a pulse; and a cyclic pulse-shrinking loop counts it. It gives a signed
count of about 200 at +-10 mT or +-1 mT full scale, at 20 kS/s, from 1.62 to 1.98 V and -40 to
85 C. The technique is that of "Magnetic-field-to-digital converter using PWM and TDC techniques"
(Kuo, Chen and Liu), sections 2.2 to 2.4; its calibration (section 3) becomes one two-point line
for each sign here.

```
 sensor (bench)      ovf_amp              ovf_gm              ovf_core: ovf_ramp (K = 4, 4 x 0.27 pF a side)
 10 mV/mT, 2k/side -> FD 2-stage, CMFB -> I +- di (I 10 uA) -> RAMPA, RAMPB --> ovf_comp x 2 vs VREF branches
                      gain 1 | 10                                                    | CA, CB
 COUNT[9:0], VALID <- ovf_ctrl (SV, d_cosim) <- ovf_tdc_count (Q0-Q2) <- ovf_tdc_loop <- ovf_pulse (pedestal,
                      ^ SIGN, LOOP_ACT                                  (mirrored,      sign arbiter)
 ovf_bias: beta multiplier + start-up + EN; VREF/R loop -> transconductor tail, ramp cascode bias
```

The blocks are hand-written SPICE under `ip/` (one subcircuit a file, ports in
`doc/blocks.md`), sized from the gm/ID and inverter-delay tables that `oveflux/tables.py` builds
from ngspice sweeps (`make tables`). The controller is synthesisable SystemVerilog
(`rtl/ovf_ctrl.sv`) that runs inside ngspice through d_cosim and Icarus, with a transistor-level
sky130_fd_sc_hd buffer at every crossing (`ip/ctrl_cosim.sp`).

## Results

All figures are from the schematic (no layout is drawn yet), from one `signoff run
signoff/oveflux.toml` of commit 3e5e663 in a clean clone (`.ci/run`, 68 minutes on 8 cores, conv
runs at reltol 1e-4 with the sparse solver). In that run four conv runs at tt (conv10 at -1 and
-0.75 FS, conv1 at -1 and -0.5 FS) were killed by the kernel for memory (every node was kept);
since then each conv deck keeps only the nodes it measures (doc/notes/conv-runs.md), and those rows show "-" here. The
missing tt fields were then run alone on the same circuit (`signoff sim` of a design
configuration, `benches/conv.py --fields`): conv10 at -1 and -0.75 FS gave -204 and -165, and
conv1 at +-1 FS gave +-202; the tt figures marked "design run" combine them with the sign-off
run's fields (conv1 at -0.5 FS at tt is not run). Codes are signed counts.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| full_scale_10mT_typ (conv10.fs_code) | 180-220 | 204, 204 (design run) | (173, 173) | (206, 206) | judged at tt only |
| full_scale_1mT_typ (conv1.fs_code) | 180-220 | +202, -202 (design run) | (168, 168) | (205, 205) | judged at tt only |
| function_10mT | 1 | 1 (design run) | 1 | 1 | |
| function_1mT | 1 | 8 of 10 fields in order and sign; - | 1 | 1 | |
| span_10mT / span_1mT | <= 255 | 204 / 202 | 173 / 168 | 206 / 205 | |
| cal_error_10mT_typ | <= 1 % FS | 0.13 (design run) | | | |
| cal_error_10mT / _1mT | <= 2 % FS | 0.13 (design run) / - | 0.51 / 0.70 | 1.16 / 1.40 | schematic stands for the extracted core |
| offset_10mT (mean +- 3 sigma, 30 samples) | +-1.5 mT | -5.3 .. 6.5 | -6.6 .. 8.1 | | not met (pending) |
| offset_1mT | +-0.6 mT | -0.58 .. 0.69 | -0.71 .. 0.86 | | not met (pending) |
| pm_diff_gain1 / gain10 | >= 55 deg | 77.4 / 85.2 | 81.3 / 86.0 | 75.4 / 85.2 | met |
| pm_cmfb_gain1 / gain10 | >= 55 deg | 77.5 / 76.1 | 82.2 / 81.4 | 73.2 / 70.9 | met |
| ref_startup at 1.62 / 1.98 V | <= 10 us | 1.14 / 1.00 | 1.44 / 1.24 | 0.96 / 0.88 | met |
| power (conv10.power_mw, whole frame at +10 mT) | <= 0.8 mW | 0.426 | (0.310) | (0.588) | met at tt |
| model_agree_10mT / _1mT | <= 1 % FS | - | - | - | model not built (pending) |
| noise_1mT (stretch, .noise estimate) | <= 16 uT | 0.39 | 0.35 | 0.43 | amplifier, resistors and sensor only |
| drift (stretch) | <= 10 % | - | | | not built (pending) |
| pm_bias_loop (project row) | >= 55 deg | 71.9 | 73.3 | 70.6 | met |
| overrange_1mT (project row, +-5 mT) | 511 | 511, 511 | (511, 511) | (511, 511) | met |
| logic_*, flow_* | | - | | | not built (pending) |

Figures in brackets are printed but judged at tt only. The planted fault `bias_no_startup` (the
start-up injector left out) is caught by ref_startup (40 us at tt, 1.62 V). What is not met or not
built stands in `signoff/pending` with its reason; the design review's findings and where each is
shown are in `doc/design_review.rst`; each design failure met is a note in `doc/notes/`.

## Commands

Two commands do all the set-up on a fresh machine (with the kit under `$PDK_ROOT`, ngspice,
Icarus and `signoff` installed):

- `make run`: the main job. The converter on transistors at tt converts a field sweep
  (+-0.05, 0.3, 0.5, 0.75 and 1 of full scale) on both ranges, four ngspice runs at a time, and
  prints each field's code, the full-scale codes, the calibrated error and the power. It takes
  about half an hour on 8 cores.
- `make check`: the tests, as `.ci/run` calls them: pytest on the project's own measurement code
  (`tests/`), then `signoff run signoff/oveflux.toml`, whole, and the list of open items.

`signoff` is a tool that the project needs (it is installed on the machine, not in this
repository): it runs the benches at the specification's corners and holds each figure to the
locked limits. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, each with its reason; that is where
this cut stands.

Other targets: `make tables`, `make rtl` (the controller's Icarus image), `make -C rtl tb` (the
RTL self-check), `make -C rtl stat` (cell count: 149 cells of sky130_fd_sc_hd).

## Repository

`ip/` circuits, `rtl/` controller, `oveflux/` Python (tables, calibration, the conv runs),
`benches/` ngspice decks and the conv command bench, `tb/` the RTL self-check, `signoff/` the
configuration, the locked limits' copy and the open items, `tests/` pytest, `cases/`, `faults/`,
`doc/` block ports, review table (`doc/design_review.rst`) and design notes (`doc/notes/`).
