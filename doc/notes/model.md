# Real-number model and its parameters

`model/ovf_model.sv` is the analog part as equations, in front of the controller's RTL. Each
conv bench measures its parameters with short block benches at its own corner, at the conv runs'
solver settings, and then converts its own fields on the model in Icarus
(`benches/model_blocks.py`, `oveflux/model.py`). The bench prints the parameters as
`model_<name>`, the fit residuals as `model_fit_<name>`, the model's codes as `model_code_<field>`
and `model_err_pct`, the largest difference between the model's and the transistors' calibrated
fields at +-0.3 and +-0.75 FS, each calibrated by its own two-point lines.

## Equations and where each parameter comes from

| stage | equation | parameters | block bench |
|---|---|---|---|
| sensor and amplifier | v = G (S B + Vos) | `gain_r0`, `gain_r1` (G), `sens_v_per_mt` (S = 10 mV/mT), `vos_v` (0, or a mismatch sample) | `dc10`, `dc1`: operating points of sensor, bias, amplifier, transconductor and core at 11 fields up to 1.2 FS, both ranges |
| transconductor and mirrors | x = k1 v + k3 v^3, held at the cubic's turning point and at +-x_max | `gm_k1`, `gm_k3`, `gm_xmax` | the split from the two ramps' slopes in the five ramp races (`front*`), against the amplifier output at each; x_max from the transconductor's currents at 5 FS |
| ramps | I_A = I_r (1 + x), I_B = I_r (1 - x), slope s = I / C | `ramp_ia_a`, `ramp_ib_a` (4 times half the tail at zero field), `ramp_ca_f`, `ramp_cb_f` (I_r over each ramp's slope at zero field) | `front*`: each ramp's slope between 0.3 and 0.6 V |
| comparators | t = C Vref / I + d0 + d1 / s after RAMP_RST falls | `vref_v`, `comp_d0a_s`, `comp_d0b_s`, `comp_d1_v` | `front*`: CA and CB crossings at five fields (-1 to 1 FS) against the model's own slope at each field; d1 and d0b - d0a fitted to the skew t_B - t_A, d0a the mean of side A's rest |
| pulse former | w = abs(t_A - t_B) + pedestal, SIGN = (t_A < t_B) | `ped_s` | `front*`: PULSE_N's width less the comparators' skew, mean of five fields |
| loop | n = ceil(A(w)), A(w) = passes ahead of the loop's end for a pulse w wide, straight lines between knots (w_j, a_j); the shrink per pass at width u is 1 / A'(u); one pass every loop delay; latched when w >= w_latch | `loop_knots`, `loop_wJJ_s`, `loop_aJJ`, `loop_s`, `w_latch_s` | `loop_long`: the pulse former, loop and counter fed comparator edges 1.1 FS apart; pass k of the N counted has a_k = N - k - 1/2 passes ahead, the end lying half a pass below the last counted pass; 32 knots over the passes down to the pedestal; `loop_dead0`, `loop_dead1`: the smallest pulse and half a pass more, counted to the end, which move the end only when the half pass misfits them (`model_fit_end_offset_passes`); `loop_latch*`: a bisection for the widest pulse that still shrinks |
| counter and controller | 3-bit ripple counter, then the RTL's upper counter, saturation at 511 and sign | none | the RTL itself |

The loop's dead zone is not sharp. Below about 5.5 ns at tt the shrink per pass rises from
32 ps to several nanoseconds within ten passes, and the pulse collapses. A pulse that enters
the loop w wide follows the long run from the pass where that run was w wide, so its count is
the long run's passes from there to the end; the tail's shape drops out, and only the end's
place matters. The first pass shrinks less than the rest (25 against 30 ps at tt, as the pulse
enters from PULSE_N), so pass 1 is a knot of its own. `model_fit_table_resid_passes` is the
straight lines' largest miss over the passes in use, `model_fit_dead_count_err` the largest
count miss of the three runs.

## Solver settings

The block benches run at the conv runs' tolerances (reltol 3e-5, KLU, device bypass) and with
trtol 1, which the conv decks get from their XSPICE elements. A loop run with an XSPICE probe
added, or with a largest step of 0.1 ns, counted exactly as without (60 passes from the smallest
pulse at tt), so the loop's count does not depend on those settings at this tolerance.

## False operating points at ss_cold

The first block benches took their operating point with the enable high. At ss_cold some fields
converged to a false state (PG of the VREF/R loop low, 0.78 mA in each half of the
transconductor): the zero-field ramp race and three of the 26 DC points of the sign-off run of
commit fc26fe7, after dynamic gmin stepping failed. The zero-field race then read a comparator
trip before the ramps' release, the fits stopped, and both conv benches printed no
`model_err_pct` at ss_cold. The conv decks never met this, because their operating point is taken
with EN_A low. The block benches now do the same: the enable rises 10 ns into the run, the blocks
settle for 8 us, and the DC figures come from a transient that holds each field for 2 us and
reads it at the end of its step. The loop runs start their bias block the same way.

## Agreement (first attempt)

Design runs of conv10 on commit 43b9b5f (`signoff sim signoff/oveflux.toml conv10 --corner
tt,ss_cold`), core extracted, codes of the transistors and of the model:

| field (FS) | -1 | -0.75 | -0.5 | -0.3 | -0.05 | +0.05 | +0.3 | +0.5 | +0.75 | +1 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, transistors | -205 | -168 | -131 | -102 | -67 | 67 | 102 | 132 | 168 | 205 |
| tt, model | -204 | -167 | -130 | -102 | -67 | 67 | 102 | 130 | 167 | 204 |
| ss_cold, transistors | -194 | -163 | -133 | -109 | -79 | 79 | 109 | 133 | 163 | 194 |
| ss_cold, model | -193 | -161 | -131 | -107 | -78 | 78 | 108 | 131 | 162 | 193 |

`model_err_pct` is 1.63 at tt and 1.12 at ss_cold, against the limit of 1 % FS. The model's
counts sit one or two below the transistors' over most of the range, and the difference at a
calibration field (+0.5 FS at tt: 130 against 132) is what the two-point line turns into the
error at +-0.3 FS. The dead-zone runs fitted with no count error at tt and one at ss_cold, so the
remaining difference lies in the passes between the long run's entry and the dead zone, where the
quadratic law smooths a shrink that wobbles by about +-1.5 ps with the counter's state. Not yet
tried: the law as a table of the long run's own passes, and dead-zone runs that enter at each
calibration field's width. The model's block benches took 12.1 and 13.3 CPU minutes beside the
conversions' 63 and 66.

## Agreement (second attempt)

The first attempt's counts sat one or two below the transistors' because the quadratic law,
fitted over 190 passes, drifts by a fraction of a pass over the 60 to 200 passes a conversion
makes, and the pulse widths at the calibration fields lay up to 6 ps (0.2 pass) off, mostly an
offset of 2.3 ps between the comparators at zero field that the fit over both sides' absolute
times lost in the slopes' measurement noise.

The second attempt takes the loop as the table of the long run's own passes and fits the
comparators to the skew. Re-extracted from the stored block-bench logs of the design runs of
43b9b5f (no new ngspice run), the model's pulse widths lie within 3 ps of the conversions' at
every field, the table misses its passes by at most 0.022 pass at tt and 0.018 at ss_cold, and
the dead-zone runs fit with no offset:

| corner | codes that differ | `model_err_pct` | first attempt |
|---|---|---|---|
| tt | -0.5 FS: model -132, transistors -131 | 0.953 | 1.63 |
| ss_cold | none | 0.0 | 1.12 |

At tt the transistors' -0.5 FS pulse lies 1 ps inside a pass boundary (131.47 passes ahead on
the long run's table), below the 1 to 2 ps by which the block benches' pulses and the
conversions' differ; one count at a calibration field costs 0.95 % FS. The margin to the 1 % limit
therefore rests on which side of a pass boundary each calibration field falls.

Design runs of commit 4a3d54c with this model (`signoff sim signoff/oveflux.toml conv10 --corner
ff_hot`, and `conv1 --corner tt`), block benches and conversions in the same bench:

| bench, corner | transistors (+-1, 0.75, 0.5, 0.3, 0.05 FS) | codes that differ | `model_err_pct` | table miss | end offset | CPU (conv + model) |
|---|---|---|---|---|---|---|
| conv10, ff_hot | +-200, 161, 123, 93, 56/57 | -0.05 FS: model -57, transistors -56 | 0.0 | 0.036 pass | -0.064 pass | 59.9 + 11.5 min |
| conv1, tt | +-204, 167/168, 131, 102, 67 | -0.75 FS: model -168, transistors -167 | 0.685 | 0.020 pass | +0.319 pass | 65.9 + 12.0 min |

Both lie within the 1 % limit; neither differing code is at a calibration field. conv10 at
ff_hot printed no `power_mw`, because the power run is conv10's at tt only.

## Sign-off run of e572808

`.ci/run` in a clean clone measured `model_err_pct` at every corner (block benches and
conversions in the same conv bench, core extracted). Every figure lies within the 1 % FS limit,
so `model_agree_10mT` and `model_agree_1mT` left `signoff/pending`.

| bench, corner | codes that differ (model, transistors) | `model_err_pct` | table miss | end offset |
|---|---|---|---|---|
| conv10, tt | -0.5 FS: -132, -131 | 0.953 | 0.022 pass | 0 |
| conv10, ss_cold | none | 0.0 | 0.018 pass | +0.046 pass |
| conv10, ff_hot | -0.05 FS: -57, -56 | 0.0 | 0.036 pass | -0.064 pass |
| conv1, tt | -0.75 FS: -168, -167 | 0.685 | 0.020 pass | +0.319 pass |
| conv1, ss_cold | none | 0.0 | 0.018 pass | -0.040 pass |
| conv1, ff_hot | +-1 FS: +-199, +-200; +-0.75 FS: +-160, +-161; +-0.5 FS: +-122, +-123; +0.05 FS: 56, 57 | 0.649 | 0.036 pass | 0 |

At ff_hot on +-1 mT the model reads one count low at both calibration fields of each sign, and
the lines absorb most of it. The block benches took 19.1 to 22.1 core-minutes a conv bench in
this run, against 11.5 to 13.3 in design runs with fewer runs sharing the machine.
