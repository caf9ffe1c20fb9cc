# Crossings: every block beyond the sign-off corners

CI holds the rows at tt, ss_cold and ff_hot. The specification's ranges also allow the crossings
below, where process, supply, temperature and the passives pull in different directions. Each
block's shortest bench was run once at every crossing that bears on it. Every block works at every
crossing, but the bias loop's phase margin falls under the project's 55 deg row at ss_cold_rc_low.
What breaks is the converter's count range, which depends on how the ramp and the loop
move apart: at ff devices with high poly resistance and MIM capacitance, full scale comes out over
the 255-count span.

## Crossings

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| sf_cold, sf_hot | sf | 1.8 V | -40 C, 85 C | typical |
| fs_cold, fs_hot | fs | 1.8 V | -40 C, 85 C | typical |
| ff_hot_rc_high | ff | 1.62 V | 85 C | high |
| ss_cold_rc_low | ss | 1.98 V | -40 C | low |

They are the `[[corner]]` entries of `benches/crossings.toml`, which includes the locked limits,
so a bench that feeds a row is also judged against that row at each crossing. Run them all with
`make crossings`. It runs `signoff sim benches/crossings.toml BENCH --schematic -j 2 --corner ...`
for each bench in turn (two ngspice runs at a time), then `benches/crossings.py` reads every
run's `run.log` and prints the tables below. The script exits non-zero when a run is missing or
prints a garbled figure. The bench list, the crossings of each bench and the checks behind the
"works" column are kept in one place, the `PLAN` list of that script.

The analog blocks run at the four crossings of supply and passives. The loop, its drive, the
counter and the pulse former also run at sf and fs. The drive and the counter have no passives,
so they skip the two res/cap crossings. The ramp and comparator bench also runs at sf and fs,
because the full-scale estimate needs its pulse at every loop crossing.

| block | bench | why this bench | checks |
|---|---|---|---|
| bias | startup, bias_loop | start-up row (at 1.62 and 1.98 V, from the row's own sweep) and the bias loop's phase margin, 2 s each | t95_us <= 10, pm_bias >= 55 deg |
| amplifier | loopgain, amp_dc | phase-margin rows (1 s) and gain with saturation margins (3 s) | pm >= 55 deg, gain within 5 %, margin >= 0 |
| ramp and comparator | comp_ramp | both comparators on the real ramps, bias and transconductor, full-scale input, 26 s | pulse error within 200 ps (4 % of the full-scale pulse) |
| headroom | headroom | saturation margin of the transconductor and ramp mirrors at 2 FS, one operating point | least margin >= 0 |
| pulse former | tdc_pulse | A-first and B-first widths, pedestal, sign, 200 ns | A/B difference within 10 ps, sign right |
| loop | tdc | loop delay, shrink per pass (dW), dead zone, rest, latch and release, with pulses sized to each crossing's own loop delay, 5-6 CPU minutes | dW > 0, rest, latch and release |
| loop trim | tdc_trim | shrink per pass at trim codes 0, 16 and 31, about 45 CPU seconds | dW at code 16 > 0, mean step > 0 |
| counter | tdc_count | 13 long and 5 short pulses and a clear, 140 ns | counts 5, 0, 5 |

`benches/tdc_fs.sp` is shorter than `tdc.sp` (2 min 14 s at tt), but its input is fixed at
11.0 ns, tt's full scale plus dead zone. At a fast crossing that pulse tests the span rather than
the loop, so `tdc.sp` is used.

## Results

The tables below were made before the loop gained its trim (doc/notes/tdc-trim.md). The shrink
no longer comes from a P-weak driver, so `tdc_drive` was replaced by `tdc_trim`, and the loop,
pulse-former and converter rows were not rerun with the trimmed loop.

Schematic of every block, commit 5c64626, `signoff sim` with `--schematic`, runs of
06:34-07:08 UTC. `make crossings` at 07:10-07:37 UTC gave exactly the same tables. One
uncommitted change was in the work tree while the analog benches ran. ip/ramp.sp had lost its
two 10 fF ramp wire loads (CWA, CWB), so comp_ramp and headroom ran without them. That
shortens the full-scale pulse by about 1 % (estimated from the ramp node's 1 pF, not run).
The other uncommitted edits in ip/ at that time changed comments only. The loop, pulse former,
drive and counter ran on the committed netlists. The bias_loop rows are later: commit d31f4d4,
whose deck measures by double injection, `signoff sim benches/crossings.toml bias_loop
--schematic`, one run at 05:48 UTC on 2026-12-25.

| block | bench | crossing | figures | works | reason |
|---|---|---|---|---|---|
| bias | startup | ss_cold_hv_vdd_1.62 | t95_us 1.439, ib_final_ua 3.547, ir_final_ua 9.24 | yes |  |
| bias | startup | ss_cold_hv_vdd_1.98 | t95_us 1.243, ib_final_ua 3.937, ir_final_ua 9.244 | yes |  |
| bias | startup | ff_hot_lv_vdd_1.62 | t95_us 0.96, ib_final_ua 6.66, ir_final_ua 10.87 | yes |  |
| bias | startup | ff_hot_lv_vdd_1.98 | t95_us 0.88, ib_final_ua 7.104, ir_final_ua 10.88 | yes |  |
| bias | startup | ff_hot_rc_high_vdd_1.62 | t95_us 1.06, ib_final_ua 4.534, ir_final_ua 8.16 | yes |  |
| bias | startup | ff_hot_rc_high_vdd_1.98 | t95_us 0.9282, ib_final_ua 4.853, ir_final_ua 8.162 | yes |  |
| bias | startup | ss_cold_rc_low_vdd_1.62 | t95_us 1.212, ib_final_ua 5.126, ir_final_ua 12.31 | yes |  |
| bias | startup | ss_cold_rc_low_vdd_1.98 | t95_us 1.066, ib_final_ua 5.652, ir_final_ua 12.32 | yes |  |
| bias | bias_loop | ss_cold_hv | pm_bias 56.56, fu_bias_mhz 22.41, t0_bias 456.3 | yes |  |
| bias | bias_loop | ff_hot_lv | pm_bias 56.69, fu_bias_mhz 23.19, t0_bias 285.2 | yes |  |
| bias | bias_loop | ff_hot_rc_high | pm_bias 61.24, fu_bias_mhz 15.69, t0_bias 299.1 | yes |  |
| bias | bias_loop | ss_cold_rc_low | pm_bias 52.18, fu_bias_mhz 32.51, t0_bias 433.6 | no | pm_bias 52.18 under 55 |
| amplifier | loopgain | ss_cold_hv | pm_dm_g1 81.81, pm_dm_g10 86.27, pm_cm_g1 82.17, pm_cm_g10 81.36 | yes |  |
| amplifier | loopgain | ff_hot_lv | pm_dm_g1 75.27, pm_dm_g10 85.17, pm_cm_g1 73.18, pm_cm_g10 70.94 | yes |  |
| amplifier | loopgain | ff_hot_rc_high | pm_dm_g1 79.41, pm_dm_g10 85.88, pm_cm_g1 78.93, pm_cm_g10 77.59 | yes |  |
| amplifier | loopgain | ss_cold_rc_low | pm_dm_g1 76.9, pm_dm_g10 85.42, pm_cm_g1 77.13, pm_cm_g10 75.66 | yes |  |
| amplifier | amp_dc | ss_cold_hv | gain_g1 1.004, gain_g10 10.01, cm_out 1.043, sat_margin_min_mv 90.57 | yes |  |
| amplifier | amp_dc | ff_hot_lv | gain_g1 0.9797, gain_g10 9.743, cm_out 1.039, sat_margin_min_mv 150.7 | yes |  |
| amplifier | amp_dc | ff_hot_rc_high | gain_g1 1.009, gain_g10 10.05, cm_out 1.042, sat_margin_min_mv 137.1 | yes |  |
| amplifier | amp_dc | ss_cold_rc_low | gain_g1 0.9733, gain_g10 9.697, cm_out 1.04, sat_margin_min_mv 101.8 | yes |  |
| ramp and comparator | comp_ramp | ss_cold_hv | dly_a_ps 1617, dly_b_ps 1682, pulse_ns 5.822, pulse_err_ps 65.5, icomp_rest_ua 21.96 | yes |  |
| ramp and comparator | comp_ramp | ff_hot_lv | dly_a_ps 1268, dly_b_ps 1312, pulse_ns 3.765, pulse_err_ps 44.3, icomp_rest_ua 37.42 | yes |  |
| ramp and comparator | comp_ramp | sf_cold | dly_a_ps 1540, dly_b_ps 1585, pulse_ns 4.657, pulse_err_ps 44.6, icomp_rest_ua 23.49 | yes |  |
| ramp and comparator | comp_ramp | sf_hot | dly_a_ps 1519, dly_b_ps 1573, pulse_ns 4.829, pulse_err_ps 53.8, icomp_rest_ua 31.57 | yes |  |
| ramp and comparator | comp_ramp | fs_cold | dly_a_ps 1411, dly_b_ps 1470, pulse_ns 4.681, pulse_err_ps 59.3, icomp_rest_ua 24.45 | yes |  |
| ramp and comparator | comp_ramp | fs_hot | dly_a_ps 1434, dly_b_ps 1481, pulse_ns 4.829, pulse_err_ps 47.7, icomp_rest_ua 32.91 | yes |  |
| ramp and comparator | comp_ramp | ff_hot_rc_high | dly_a_ps 1695, dly_b_ps 1747, pulse_ns 6.319, pulse_err_ps 52.7, icomp_rest_ua 25.62 | yes |  |
| ramp and comparator | comp_ramp | ss_cold_rc_low | dly_a_ps 1228, dly_b_ps 1261, pulse_ns 3.439, pulse_err_ps 33.2, icomp_rest_ua 31.35 | yes |  |
| headroom | headroom | ss_cold_hv | min_margin_mv 92.49, mirror_out_mv 98.38, casc_out_mv 717, pair_mv 500.4 | yes |  |
| headroom | headroom | ff_hot_lv | min_margin_mv 26.12, mirror_out_mv 93.92, casc_out_mv 168.1, pair_mv 278.5 | yes |  |
| headroom | headroom | ff_hot_rc_high | min_margin_mv 34.72, mirror_out_mv 94.74, casc_out_mv 216.6, pair_mv 319 | yes |  |
| headroom | headroom | ss_cold_rc_low | min_margin_mv 97.21, mirror_out_mv 101.9, casc_out_mv 681.5, pair_mv 472.1 | yes |  |
| pulse former | tdc_pulse | ss_cold_hv | width_a_ps 6958, ab_diff_ps -0.552, delta_ps 6462, delta0_ps 6514, sign_a 1, sign_b 2.279e-09 | yes |  |
| pulse former | tdc_pulse | ff_hot_lv | width_a_ps 6328, ab_diff_ps -0.374, delta_ps 5831, delta0_ps 5888, sign_a 1, sign_b 2.81e-05 | yes |  |
| pulse former | tdc_pulse | sf_cold | width_a_ps 6484, ab_diff_ps -0.539, delta_ps 5988, delta0_ps 6041, sign_a 1, sign_b 1.023e-09 | yes |  |
| pulse former | tdc_pulse | sf_hot | width_a_ps 7573, ab_diff_ps -0.535, delta_ps 7076, delta0_ps 7134, sign_a 1, sign_b 1.368e-06 | yes |  |
| pulse former | tdc_pulse | fs_cold | width_a_ps 5523, ab_diff_ps -0.562, delta_ps 5026, delta0_ps 5076, sign_a 1, sign_b 7.803e-09 | yes |  |
| pulse former | tdc_pulse | fs_hot | width_a_ps 7050, ab_diff_ps -0.676, delta_ps 6553, delta0_ps 6613, sign_a 1, sign_b 1.862e-05 | yes |  |
| pulse former | tdc_pulse | ff_hot_rc_high | width_a_ps 8013, ab_diff_ps -0.67, delta_ps 7517, delta0_ps 7574, sign_a 1, sign_b 2.81e-05 | yes |  |
| pulse former | tdc_pulse | ss_cold_rc_low | width_a_ps 5491, ab_diff_ps -0.54, delta_ps 4995, delta0_ps 5047, sign_a 1, sign_b 1.966e-09 | yes |  |
| loop | tdc | ss_cold_hv | loop_ns 18.17, dw_ps 36.35, dead_ps 4723, nl_counts -0.002751, rest_ok 1, latched_act 1, en_rest_ok 1 | yes |  |
| loop | tdc | ff_hot_lv | loop_ns 16.52, dw_ps 28.42, dead_ps 4472, nl_counts -0.4977, rest_ok 1, latched_act 1, en_rest_ok 1 | yes |  |
| loop | tdc | sf_cold | loop_ns 16.66, dw_ps 30.63, dead_ps 4475, nl_counts -0.5018, rest_ok 1, latched_act 1, en_rest_ok 1 | yes |  |
| loop | tdc | sf_hot | loop_ns 19.91, dw_ps 28.7, dead_ps 5577, nl_counts 0.5009, rest_ok 1, latched_act 1, en_rest_ok 1 | yes |  |
| loop | tdc | fs_cold | loop_ns 14.47, dw_ps 34.05, dead_ps 3429, nl_counts -0.002056, rest_ok 1, latched_act 1, en_rest_ok 1 | yes |  |
| loop | tdc | fs_hot | loop_ns 18.84, dw_ps 38.16, dead_ps 5022, nl_counts -0.5003, rest_ok 1, latched_act 1, en_rest_ok 1 | yes |  |
| loop | tdc | ff_hot_rc_high | loop_ns 21.32, dw_ps 26.45, dead_ps 6022, nl_counts -0.5013, rest_ok 1, latched_act 1, en_rest_ok 1 | yes |  |
| loop | tdc | ss_cold_rc_low | loop_ns 14.06, dw_ps 37.49, dead_ps 3517, nl_counts -0.001601, rest_ok 1, latched_act 1, en_rest_ok 1 | yes |  |
| loop drive | tdc_drive | ss_cold_hv | idn_ua 418.8, idp_ua 108.5, pd_over_pu 3.858 | yes |  |
| loop drive | tdc_drive | ff_hot_lv | idn_ua 301, idp_ua 105.5, pd_over_pu 2.853 | yes |  |
| loop drive | tdc_drive | sf_cold | idn_ua 424.9, idp_ua 81.82, pd_over_pu 5.193 | yes |  |
| loop drive | tdc_drive | sf_hot | idn_ua 354.7, idp_ua 100, pd_over_pu 3.546 | yes |  |
| loop drive | tdc_drive | fs_cold | idn_ua 354.1, idp_ua 121.3, pd_over_pu 2.919 | yes |  |
| loop drive | tdc_drive | fs_hot | idn_ua 293.3, idp_ua 131.2, pd_over_pu 2.236 | yes |  |
| counter | tdc_count | ss_cold_hv | q_13 5, q_clr 0, q_5 5, ck_min_ps 203.7 | yes |  |
| counter | tdc_count | ff_hot_lv | q_13 5, q_clr 0, q_5 5, ck_min_ps 215.2 | yes |  |
| counter | tdc_count | sf_cold | q_13 5, q_clr 0, q_5 5, ck_min_ps 200.8 | yes |  |
| counter | tdc_count | sf_hot | q_13 5, q_clr 0, q_5 5, ck_min_ps 207 | yes |  |
| counter | tdc_count | fs_cold | q_13 5, q_clr 0, q_5 5, ck_min_ps 216.3 | yes |  |
| counter | tdc_count | fs_hot | q_13 5, q_clr 0, q_5 5, ck_min_ps 217.7 | yes |  |

Every row that these benches feed is met at every crossing except the bias loop's phase margin,
which is 52.2 deg at ss_cold_rc_low against the project's 55 deg row (pending
`crossing_ss_rc_low`). The lowest figures are that margin, an amplifier phase margin of 70.9 deg
(CMFB, gain 10, ff_hot_lv, the same as ff_hot) and a start-up of 1.44 us (ss_cold_hv at 1.62 V,
which is ss_cold). The least saturation margin in the ramp stack is 26 mV (input cascode,
ff_hot_lv), against 21 mV at ff_hot. The shrink pair keeps a ratio of at least 2.24 (fs_hot), and
the loop shrinks, comes to rest, latches and releases at every crossing, with dW from 26.4 to
38.2 ps. The pedestal stays 1.36 to 1.74 ns above the loop's dead zone, so a zero field counts 39
to 57.

The comparator's delay is 1.52 to 1.75 ns at ss_cold_hv, sf_cold, sf_hot and ff_hot_rc_high, over
its 1.5 ns budget as at ss_cold (1.78 ns). The delay is common to both sides, and the pulse error
that it leaves is 33 to 66 ps, a gain term that the calibration takes.

## Full scale on the loop

The converter benches are too long for this run, so full scale is estimated from the figures
above. A full-scale field enters the loop as S + delta, where S is comp_ramp's pulse at full scale
and delta is the pedestal (tdc_pulse's delta_ps). It counts (S + delta - DZ) / dW passes (DZ, dW
from tdc's count line). A pulse longer than about the loop delay less one dead zone latches the
loop, so the field that latches is (loop - DZ - delta) / S full scales.

| crossing | S (ns) | delta (ns) | dead zone (ns) | dW (ps) | loop (ns) | FS count | field share | zero-field count | latch (FS) | holds | reason |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 5.82 | 6.46 | 4.72 | 36.4 | 18.17 | 208 | 160 | 48 | 1.20 | no | latches at 1.20 FS |
| ff_hot_lv | 3.76 | 5.83 | 4.47 | 28.4 | 16.52 | 180 | 132 | 48 | 1.65 | no | latches at 1.65 FS |
| sf_cold | 4.66 | 5.99 | 4.47 | 30.6 | 16.66 | 201 | 152 | 49 | 1.33 | no | latches at 1.33 FS |
| sf_hot | 4.83 | 7.08 | 5.58 | 28.7 | 19.91 | 220 | 168 | 52 | 1.50 | no | latches at 1.50 FS |
| fs_cold | 4.68 | 5.03 | 3.43 | 34.1 | 14.47 | 184 | 137 | 47 | 1.29 | no | latches at 1.29 FS |
| fs_hot | 4.83 | 6.55 | 5.02 | 38.2 | 18.84 | 167 | 127 | 40 | 1.50 | no | latches at 1.50 FS |
| ff_hot_rc_high | 6.32 | 7.52 | 6.02 | 26.4 | 21.32 | 295 | 239 | 57 | 1.23 | no | full scale 295 counts over 255; latches at 1.23 FS |
| ss_cold_rc_low | 3.44 | 4.99 | 3.52 | 37.5 | 14.06 | 131 | 92 | 39 | 1.61 | no | latches at 1.61 FS |

At the sign-off corners the same estimate, with the loop figures of `tdc-loop-trial.md` (same
loop netlist) and S and delta from this run, reads 5 to 6 % below the codes that the sign-off
run of b4652f9 measured on the whole converter:

| corner | estimate | conv10 fs_code |
|---|---|---|
| tt | 199 | 211 |
| ss_cold | 168 | 177 |
| ff_hot | 200 | 211 |

The count line steepens as the pulse nears the latch (tdc's line is fitted at 0.40-0.56 loop
delays, and full scale lies above that), and the missing ramp wire load accounts for about
1 %. So the estimate is a lower bound for the count, and the latch estimate is about 0.3 ns
early (12.8 ns against 12.98-13.23 ns measured at tt).

## What breaks

**Full scale over the span at ff_hot_rc_high.** About 295 counts by the estimate, and about
310 if the 5-6 % of the sign-off corners holds, against the span rows' 255 (span_10mT, span_1mT,
at every corner). The ramp's full-scale pulse follows poly R times MIM C, which is high here
(S 6.32 ns, 1.33 times tt). The loop's shrink per pass follows fast devices at low supply (dW
26.4 ps, 0.83 times tt). So the field share S/dW rises to 239 counts, against 149 at tt and
112-160 at the sign-off corners. The fix is a loop that tracks the ramp. Starve the delay stages
and the shrink pair from the VREF/R current, so that dW,
dead zone and pedestal scale with R times C like S. The loop's MIM loads already follow C (loop
delay 21.3 ns here against 16.5 ns at ff_hot_lv), but nothing in the loop follows R. A trimmed
ramp capacitor would not help, because it moves every corner alike.

**A coarse count at ss_cold_rc_low.** The mirror case: S is 3.44 ns (0.73 times tt) and dW
37.5 ps, so full scale counts about 131, with a field share of 92 counts. No row sets the count
here (the 180-220 window is at tt), but one count is then 1.1 % of full scale. The worst
alignment of quantisation (1.4 counts) then takes 1.5 % FS of the 2 % that the calibrated-error
rows allow at every corner. The fix is the same, since a loop that tracks R times C keeps the
field share near its tt value of about 150.

**Twice full scale latches at every crossing.** This is the open item `span_2fs`. The lowest
estimate is 1.20 FS at ss_cold_hv, a little below ff_hot's 1.23 FS. There the high R and C
lengthen S while the high supply shortens the loop (18.2 ns against 25.7 ns at ss_cold).
ff_hot_rc_high gives 1.23 FS. With the estimate's 0.3 ns allowed for, ss_cold_hv holds about
1.25 FS, a small margin over full scale plus untrimmed offset (1.15 FS). A loop that tracks
the ramp fixes the spread over crossings, and the span itself still needs the longer loop that
`tdc-span.md` records.

## Rows not run at the crossings

The function, span and calibrated-error rows come from the conv benches, which this run leaves
out, so the estimate stands in for them. When the new loop and pulse former are in, rerun
`make crossings`, and run conv10 at plus and minus full scale at ff_hot_rc_high and
ss_cold_rc_low (four fields) to confirm the two count cases above on the whole converter.

## Run time

`make crossings` took 50 CPU minutes, 26 minutes on two cores (signoff's own time included).
The loop bench is most of it, 44-48 CPU minutes for eight crossings over two runs, 5-6 minutes
each. The other benches take about 7 CPU minutes together, comp_ramp about 34 s a crossing.

## Converter runs at the two passive crossings

conv10 at plus and minus full scale on the whole converter with the drawn core extracted (the
first cut of `layout/core.py`, commit db7dd22), reltol 1e-4 with KLU and bypass, design runs
(`benches/conv.py --fields 1,-1`) at 07:42-07:55 UTC:

| crossing | code at +FS, -FS | pulse into the loop | CPU a field |
|---|---|---|---|
| ff_hot_rc_high | +511, -511 (saturated) | 15.0 ns | 2 min |
| ss_cold_rc_low | +131, -131 | 8.4 ns | 4 min |

At ff_hot_rc_high full scale does not count at all: the pulse latches the loop, and the
controller saturates the code. The estimate above put the latch at 1.23 FS. The extracted core
lengthens the pulse (its comparators are slower and its ramp nodes carry more wiring than the
schematic's estimate), which moves the latch below full scale. This case is listed in
`signoff/pending` (`crossing_ff_rc_high`) until the loop tracks the ramp. ss_cold_rc_low counts
131, exactly the estimate.

After the transconductor's degeneration grew from 2 x 38.7 to 2 x 41.2 um (commit 2f8c332,
`doc/notes/cal-error-ff.md`), the same two crossings were run again with the circuits of commit 87af5fd (extracted core, reltol
3e-5 with KLU and bypass, design runs at 18:10-18:30 UTC):

| crossing | code at +FS, -FS | pulse into the loop | CPU a field |
|---|---|---|---|
| ff_hot_rc_high | +353, -353 | 14.65 ns | 17 min |
| ss_cold_rc_low | +126, -126 | 8.24 ns | 8 min |

At ff_hot_rc_high the loop no longer latches, but the pulse enters so near its top that the shrink
per pass nearly vanishes, and full scale reads 353 counts instead of about 210. The case stays in
`signoff/pending` until the loop tracks the ramp.
