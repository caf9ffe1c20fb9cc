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
`docs/blocks.md`), sized from the gm/ID and inverter-delay tables that `oveflux/tables.py` builds
from ngspice sweeps (`make tables`). The controller is synthesisable SystemVerilog
(`rtl/ovf_ctrl.sv`) that runs inside ngspice through d_cosim and Icarus, with a transistor-level
sky130_fd_sc_hd buffer at every crossing (`ip/ctrl_cosim.sp`).

## Results

RESULTS_TABLE

## Commands

Two commands do all the set-up on a fresh machine (with the kit under `$PDK_ROOT`, ngspice,
Icarus and `signoff` installed):

- `make run`: the main job. The converter on transistors at tt converts a field sweep
  (+-0.05, 0.3, 0.5, 0.75 and 1 of full scale) on both ranges, four ngspice runs at a time, and
  prints each field's code, the full-scale codes, the calibrated error and the power. It takes
  about 20 minutes on 8 cores.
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
`docs/` block ports, review table (`docs/review.md`) and design notes (`docs/notes/`).
