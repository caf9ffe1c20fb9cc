# Oveflux review table

Each finding of the design reviews of the plan, with the bench, run or test that shows it closed,
or its pending row. "Schematic" figures come from `signoff sim` or `signoff run` on the
schematic netlists; nothing here is extracted layout (no layout exists yet). Runs named
"design bench" are decks under `benches/` that are not rows of `signoff/oveflux.toml`; they were
run with `signoff sim` on a design configuration and are recorded in the notes named.

## First review (`design-review.md` of the plan)

| id | finding | shown by | status |
|---|---|---|---|
| O1 | shrink per pass far above 12 ps | `benches/tdc.sp` (dW, loop delay, dead zone at tt, ss_cold, ff_hot; `docs/notes/tdc-settling.md`: 31.8 / 52.0 / 23.4 ps); the ramp caps follow the measured dW (`ip/ramp.sp`); rows `full_scale_10mT_typ`, `full_scale_1mT_typ` | closed by the time axis following dW; the FS rows are judged in CI |
| O2 | active-high XOR into a NAND entry | `ip/pulse.sp` gives an active-low pulse; `ip/tdc_loop.sp` has an even number of inversions and TDC_EN forces rest; `benches/tdc.sp` checks rest after each pulse (`rest_ok`, `en_rest_ok`); rows `function_10mT`, `function_1mT` | closed on the schematic |
| O3 | FS count chain not budgeted as a whole | `benches/ramp_comp.sp` prints the whole ramp-node C (`cnode_pf`, 1.04 pF at tt) and the comparator delay; the caps were set last from the whole converter's FS count (`ip/ramp.sp`) | closed; FS rows judged in CI |
| O4 | comparators share one VREF node | three RC branches in `ip/analog.sp`; `benches/ramp_comp.sp` prints what A's trip moves B's threshold (`vrb_kick_uv` 13.7 uV, `kick_ps` 0.4 ps at FS, tt, schematic) | closed at FS, tt; 0.05 FS and other corners not run |
| O5 | quantisation under-budgeted in calibrated error | row `cal_error_10mT_typ` (conv10 at tt); the model's fine sweep | row judged in CI (its first run lost two tt fields to memory: README); the fine sweep waits for the model (`ovf_model` pending) |
| L1 | standard PMOS has no headroom at ss_cold | every PMOS diode, load and mirror is pfet_01v8_lvt; `benches/headroom.sp` (design bench, schematic, +-2 FS): least margin 80 mV at ss_cold; `docs/notes/ramp-headroom.md`, `docs/notes/amp-design.md`, `docs/notes/bias-vref-loop-headroom.md` | open in part: the ramp's input cascode is 37 mV into triode at ff_hot (a common gain term) |
| L2 | smallest pulse dies at ff_hot | pedestal in `ip/pulse.sp` from the loop's own stages; sign from a NAND arbiter with a filter; rows `function_10mT` and `function_1mT` at ff_hot | judged in CI |
| L3 | shrink changes sign at sf, 85 C | mirrored loop in `ip/tdc_loop.sp` (skews cancel between the halves); `benches/tdc.sp` at sf and fs, -40 and 85 C (`docs/notes/tdc-shrink-sign.md`) | closed outside CI on the schematic |
| L4 | counting window and loop too short at ss_cold | window cycles 2-17 (`rtl/ovf_ctrl.sv`); `benches/tdc_trial.sp` at ss_cold with a 2 FS pulse (`docs/notes/tdc-loop-trial.md`); rows `span_10mT`, `span_1mT` at every corner | open in part: the 14-stage loop latches above about 1.4 FS (`docs/notes/tdc-settling.md`), which the controller reads as saturation |
| L5 | RANGE switches cannot close at ss_cold | lvt transmission gates in `ip/amp.sp`; `benches/amp_dc.sp` (R_on 154 Ohm worst at ss_cold, gains 1.004 / 9.95); rows `pm_*` | closed on the schematic |
| B1 | converter cannot be simulated in CI as planned | 60-transistor loop; each field its own short run; run times in each bench header and in `oveflux/conv.py`; CI's time in the README | open: one field takes 1-5 minutes of CPU at reltol 1e-4; the first whole sign-off run took 68 minutes on 8 cores against the 30-minute aim (`docs/notes/conv-runs.md`) |
| B2 | FS count not held across corners | VREF/R current feeds the transconductor tails and (through IR_TDC) the ramp cascode bias (`ip/bias.sp`); rows `span_*` at every corner | judged in CI |
| B3 | calibration line multiplies quantisation and model differences | rows `model_agree_10mT`, `model_agree_1mT` | pending: the model is not built |
| B4 | transconductor tail sinks dominate offset | sinks of 144 um^2 at gm/ID near 6 (`ip/gm.sp`); rows `offset_10mT`, `offset_1mT` at tt and ss_cold, 30 samples | open: both rows missed, the comparators dominate (`docs/notes/offset-comparators.md`; pending rows) |
| B5 | comparators kick each other | as O4 | as O4 |

## Second review of the plan (cases)

| case | finding | what was done | status |
|---|---|---|---|
| 1 | a field above about twice full scale latches the loop and reads near zero | `ip/tdc_loop.sp` brings LOOP_ACT (the loop's feedback, inverted) to the controller, which samples it at cycle 17 and saturates to +-511, as it does on the upper counter's sticky overflow (`rtl/ovf_ctrl.sv`); `benches/tdc.sp` prints `latched_act` at 5 FS; project row `overrange_1mT` (conv1 at +-5 FS, tt, must read 511); `tb/ovf_ctrl_tb.sv` checks LOOP_ACT saturation in the RTL | fixed |
| 2 | the VREF/R current loop has no stability or start-up check | project row `pm_bias_loop` (bench `biasloop`, `benches/bias_loop.sp`, >= 55 deg at every corner: 72 / 73 / 71 deg at tt / ss_cold / ff_hot, schematic); `benches/startup.sp` takes t95 as the later of the beta multiplier's and the VREF/R current's | fixed |
