Oveflux design review table
===========================

Every finding of the design reviews, with its failing case, its severity, the fix (or the reason
for none) and the test or run that shows it. Severity is *high* where the converter would give a
wrong code or miss a limit, *medium* where a figure loses its margin, and *low* where only a
diagnostic or a document is wrong. Figures named "schematic" come from ``signoff sim`` or
``signoff run`` on the schematic netlists, and "extracted core" means the drawn ramp pair and
comparators simulated from their extracted netlist with every other block as a schematic.
Runs named "design bench" are decks under ``benches/`` that are not rows of
``signoff/oveflux.toml``, recorded in the notes under ``doc/notes/``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - O1
     - equal-width P and N shrink 20-45 ps a pass: FS reads 50-110 counts
     - high
     - the time axis follows the measured shrink: the ramp caps set the FS count from it
     - ``benches/tdc.sp`` (31.8 / 52.0 / 23.4 ps at tt / ss_cold / ff_hot, ``doc/notes/tdc-settling.md``);
       rows ``full_scale_10mT_typ``, ``full_scale_1mT_typ`` in CI. Closed.
   * - O2
     - an active-high XOR into a NAND entry: every code 0, or an odd loop that oscillates
     - high
     - active-low pulse into the entry NAND, an even number of inversions, TDC_EN low forces rest
     - ``benches/tdc.sp`` (``rest_ok``, ``en_rest_ok``); rows ``function_10mT``, ``function_1mT``.
       Closed.
   * - O3
     - comparator gate, junctions and slope-dependent delay put FS near 235 counts
     - medium
     - C is the whole ramp-node capacitance; the MIM units are set last from whole-converter runs
     - ``benches/ramp_comp.sp`` and ``benches/comp_ramp.sp`` print the node capacitance and delay;
       FS rows in CI. Closed.
   * - O4
     - one VREF node for both comparators: a kick moves the other's threshold by up to 80 ps
     - medium
     - one RC branch (20 kOhm, 4 pF) for each comparator and one for the CMFB
     - ``benches/ramp_comp.sp`` and ``benches/comp_ramp.sp`` (kick on the other branch, 0.4 ps at
       FS, tt). Closed at FS and tt; 0.05 FS and the other corners not run.
   * - O5
     - quantisation of the test and calibration points stacks to about 1.03 % FS
     - medium
     - FS count at the top of its window; the model's fine sweep finds the worst alignment
     - row ``cal_error_10mT_typ``; the fine sweep waits for the model (pending ``ovf_model``).
   * - L1
     - standard PMOS leaves the mirror diode near 0.3 V at ss_cold: stages in triode
     - high
     - every PMOS diode, load and mirror is lvt; a headroom table for each stack
     - ``benches/headroom.sp`` (design bench, +-2 FS, ss_cold), ``doc/notes/ramp-headroom.md``;
       function rows at ss_cold. Closed at ss_cold; the ramp's input cascode sits 37 mV into triode
       at ff_hot (a gain term common to both sides).
   * - L2
     - 0.05 FS is about 67 ps at ff_hot, under the dead zone: code 0, unreliable sign
     - high
     - a pedestal from the loop's own stages; sign from a NAND arbiter with a filter
     - rows ``function_10mT``, ``function_1mT`` at ff_hot. Closed on the schematic.
   * - L3
     - with Wp = Wn the shrink changes sign at sf, 85 C
     - high
     - a P-weak shrink driver; two mirrored loop halves cancel every other skew
     - ``benches/tdc.sp`` at sf and fs, -40 and 85 C (``doc/notes/tdc-shrink-sign.md``), outside CI.
       Closed on the schematic.
   * - L4
     - 511 passes do not fit the window at ss_cold; a 2 FS pulse overlaps itself
     - high
     - counting window of cycles 2-17; loop at least 2.2 FS pulses; FS count at most 250
     - ``benches/tdc_trial.sp``; rows ``span_10mT``, ``span_1mT``. Open in part: see R1.
   * - L5
     - the range switches are off at ss_cold 1.62 V: gain 1 opens
     - high
     - lvt transmission gates, a matched gate in each input arm
     - ``benches/amp_dc.sp`` (R_on 154 Ohm at ss_cold); rows ``pm_*``. Closed on the schematic.
   * - B1
     - 200 fast stages: a conversion takes 45-150 minutes
     - high
     - a loop of few slow stages; one short run a field; run times in each bench header
     - CI's CPU in the README. Open: see R3.
   * - B2
     - bias current 1/(mu R^2) makes FS 145-330 counts over corners
     - high
     - a VREF/R current feeds the transconductor and the ramps, so di/I is a resistor ratio
     - rows ``span_10mT``, ``span_1mT`` at every corner (173-206 counts in the first cut). Closed.
   * - B3
     - one code of model difference at 0.5 FS is 1.2 % FS after calibration
     - medium
     - FS count at the top of its window; the model takes its figures from same-corner benches
     - rows ``model_agree_10mT``, ``model_agree_1mT``: 0.953, 0.0 and 0.0 % FS (+-10 mT) and
       0.685, 0.0 and 0.649 % FS (+-1 mT) at tt, ss_cold and ff_hot in the sign-off run of
       e572808. Closed; the margin is one count at a calibration field (``doc/notes/model.md``).
   * - B4
     - transconductor sinks in weak inversion: 3.1 mT of offset at 3 sigma
     - high
     - amplifier output CM near 1.0 V; sinks of 144 um^2 at gm/ID near 6
     - rows ``offset_10mT``, ``offset_1mT`` at tt and ss_cold: met (see R2). Sinks now 400 um^2.
       Closed.
   * - B5
     - the comparators kick each other through the shared node
     - medium
     - as O4
     - as O4.

Review of the plan, second round
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - 1
     - a field above about twice FS latches the loop and reads near zero
     - high
     - LOOP_ACT to the controller, sampled at cycle 17: saturation to +-511
     - project row ``overrange_1mT`` (conv1 at +-5 FS, tt); ``tb/ovf_ctrl_tb.sv``. Fixed.
   * - 2
     - the VREF/R current loop has no stability or start-up check
     - medium
     - project row on its phase margin; start-up takes the later of the two currents
     - project row ``pm_bias_loop`` (57.0 / 58.0 / 55.8 deg at tt / ss_cold / ff_hot, schematic,
       double injection, sign-off run of a3fcfbc); row ``ref_startup``. Fixed at the three corners,
       open at one crossing (X3).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - R1
     - the loop spans 1.4 FS: pulses of 13.23 ns latch at tt; ff_hot FS sits on the loop's bend
     - high
     - the loop's delay tracks the ramp; +-2 FS counts at every corner
     - Open after three attempts (pending ``span_2fs``, ``doc/notes/tdc-span.md``, loop alone,
       schematic): an RC-timed loop missed 2 FS at tt; a loop of transition-timed stages counted
       pulses to 0.70 of its delay at tt at about twelve times the CPU a pass; three ramp stages a
       half missed 2 FS by 2.0-2.6 ns at every corner at about seven times the CPU. None was
       adopted. The full-scale pulse was shortened by 5 % for ff_hot (D2). The span row comes with
       the loop that meets it.
   * - R2
     - offset four times the limit; the ramp mirror units explain it, not the comparators
     - high
     - an offset budget by device; larger mirror units; a comparator without lvt PMOS loads
     - rows ``offset_10mT``, ``offset_1mT`` at tt and ss_cold, 30 samples (``benches/offset.sp``);
       budget by device in ``doc/notes/offset-budget.md`` (``benches/offset_sens.py``). Design runs,
       schematic: sign-off run of commit f5ac249 (with the longer degeneration of D2),
       -1.19..1.07 mT at tt and -1.30..1.18 mT at ss_cold on the 10 mT range, -0.30..0.29 mT at
       ss_cold on the 1 mT range. Fixed.
   * - R3
     - CI about 500 core-minutes: a 2-core machine needs about 4 hours
     - high
     - 200 core-minutes in all: the CPU a pass, over-range fields at tt only
     - CI's CPU, printed by ``.ci/run`` and recorded in the README; each conv field's CPU
       (``cpu_*`` figures). Open: the sign-off run of commit f5ac249 took 522 core-minutes, 498 of
       them in the conv benches; the profile shows the time in device evaluation while the loop
       counts (``doc/notes/conv-runs.md``).
   * - R4
     - the noise figure holds the amplifier and sensor only
     - medium
     - an estimate of the whole chain from .noise, each part printed
     - stretch row ``noise_1mT`` (``benches/noise.sp``, every part printed,
       ``doc/notes/noise-estimate.md``): 61.9 / 75.2 / 53.3 uT at tt / ss_cold / ff_hot in the
       sign-off run of f5ac249, against 16. Fixed as an estimate. The figure misses the stretch
       limit: the loop's flicker noise dominates, and it is open with the loop's device sizes
       (``doc/notes/tdc-mismatch.md``).
   * - R5
     - the conv decks' pulse width measured a start glitch, not the pulse
     - low
     - the pulse is measured after the ramps' release; one EN start-up run
     - ``oveflux/conv.py`` (``pulse_ns`` after cycle 2); ``benches/en_start.sp``, one run at tt
       and one at ff_hot (``doc/notes/en-start.md``): one PULSE_N fall in each counting window,
       none outside. Fixed.
   * - R6
     - netlists open with port and theory headers and cite the plan's review ids
     - low
     - a title line, label comments, sizing reasons beside devices; ports in ``doc/blocks.md``
     - reading: every netlist in ``ip/`` opens with its title; ports are in ``doc/blocks.md``.
       Fixed.

Review of the plan's revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - V1
     - neither more stages nor a smaller shrink holds 2 FS at ff_hot
     - high
     - loop stages starved from the VREF/R current; the fewest stages that fit every corner
     - as R1. Open.
   * - V2
     - quantisation budgeted against 205 counts, not the field's share of 134-154
     - medium
     - small pedestal share; FS count near the top of its window
     - ``cal_error_10mT_typ``; the model's sweep. Open.
   * - V3
     - the offset budget was sized at tt; ss_cold adds 25 % and a 0.3 sigma mean
     - high
     - mean plus 3 sigma at most 12.5 % FS at ss_cold; larger mirror units
     - rows ``offset_*`` at ss_cold: 1.18 mT (3 sigma about the mean, 11.8 % FS). Closed.
   * - V4
     - 66 conv runs at 241-295 s each miss 160 core-minutes
     - high
     - over-range fields at tt only; the CPU a pass cut; the fewest stages
     - CI's CPU. Open in part: over-range fields and the power frame at tt only, KLU and bypass;
       reltol 3e-5 (V5) costs 1.4 times 1e-4, and no loop with fewer time points a pass was found
       (``doc/notes/conv-runs.md``, ``doc/notes/tdc-span.md``).
   * - V5
     - the conv runs count at reltol 1e-4 while the loop's figures come from 1e-5
     - medium
     - the conv tolerance chosen from the count error against 1e-5 at every corner
     - the count-error table in ``doc/notes/conv-runs.md``: +-0.3, +-0.5 and +-1 FS at tt, ss_cold
       and ff_hot, 1e-4 and 3e-5 against 1e-5 (committed loop). 1e-4 read up to 4 counts low and
       moved the calibrated error by 1.1 % FS at ff_hot; 3e-5 reads at most 2 low, so the conv runs
       use it. Fixed for this loop; a new loop needs the table again.

Found while fixing the first cut
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - M1
     - with the kit's mismatch the loop's shrink per pass changes sign (6 of 9 samples at tt)
     - high
     - open: delay devices large enough, or a shrink large enough, that random skew cannot reverse
       it
     - loop alone, 10 samples at tt (design bench, ``doc/notes/tdc-mismatch.md``). Open, as R7
       (pending ``trim_*``): the stages of the span's attempts 2 and 3 kept dW positive over 8
       samples (12-49 ps, sigma 11.5 ps, and 22-58 ps, sigma 12.1 ps) and were not adopted for
       their span and CPU.
   * - M2
     - the offset bench at the default tolerance read device sensitivities up to 5 times wrong
     - medium
     - ``benches/offset.sp`` at reltol 1e-4, within 1 % of 1e-5
     - ``doc/notes/offset-bench-tolerance.md``. Fixed.
   * - X1
     - at ff, 1.62 V, 85 C with res and cap high the full-scale pulse (15.0 ns) latches the loop:
       +-FS read +-511
     - high
     - open: the loop's delay and shrink must follow poly R times MIM C, as the ramp's pulse does
     - conv10 at +-FS at that crossing, design runs on the extracted core
       (``doc/notes/crossings.md``). Open (pending ``crossing_ff_rc_high``): with the longer
       degeneration (D2) the pulse is 14.65 ns and +-FS read +-353, off the count line.
   * - X2
     - at ss, 1.98 V, -40 C with res and cap low full scale counts only 131, so one count is
       1.1 % FS
     - medium
     - as X1: a loop that tracks the ramp keeps the count near its tt value
     - conv10 at +-FS at that crossing, design runs (``doc/notes/crossings.md``): 126 with the
       longer degeneration (D2). Open, no row: the count window is specified at tt.
   * - X3
     - the bias loop's margin, read 13 to 17 deg high by voltage injection alone, is 52.2 deg at
       ss, 1.98 V, -40 C, res and cap low
     - medium
     - double injection, circuit unchanged
     - ``bias_loop`` crossings runs (``doc/notes/crossings.md``). Open (``crossing_ss_rc_low``).
   * - D1
     - the first drawn comparator is 4.1 ns slow against 1.5 ns on the schematic (8-16 fF of
       wiring on each slow inner net), and the converter on the extracted core reads 1.18 % FS
       calibrated error at tt
     - high
     - a compact comparator layout with short inner nets
     - delay probe of the core and conv10 at tt on the extracted core (``doc/notes/core-layout.md``):
       the compact comparator is 2.01 ns against 1.49 ns, and the converter reads 0.60 % FS at tt
       (design run, reltol 3e-5). Fixed; the rows ``cal_error_*`` cover it in CI.
   * - D2
     - on the extracted core the full-scale pulse reaches the loop's curved top at ff_hot, and
       ``cal_error_10mT`` reads 2.37 % FS there (sign-off run of dfc26ff)
     - high
     - degeneration 2 x 41.2 um instead of 2 x 38.7 um: di/I 0.097 at full scale, a pulse about
       5 % shorter (``doc/notes/cal-error-ff.md``)
     - rows ``cal_error_*`` on the extracted core, sign-off run of f5ac249: 1.40 (10 mT) and
       1.55 % FS (1 mT) at ff_hot, 0.38 and 0.66 at tt; with the trimmed loop (sign-off run of
       b3c7dec) 0.77 and 0.66 at ff_hot, 0.66 and 0.34 at tt. Fixed.


Review of the corners and the drawn core
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - R7
     - mismatch breaks the loop: the shrink per pass spreads from -50 to +406 ps at tt (10
       samples), and a negative sample reads saturation at every field
     - high
     - the shrink pair's edges timed by poly R into MIM and trimmed by TRIM[4:0] from the
       off-chip calibration (``doc/notes/tdc-trim.md``); stages sized for matching
     - CI bench ``trim`` (loop alone, 10 fixed seeds at tt and ss_cold) with the project rows
       ``trim_dw_mid``, ``trim_spread`` and ``trim_window``. Open (pending): the trim moves the
       shrink by 2.1 ps a code over -2 to 64 ps, but the first cut's delay stages spread it by
       about 25 times that (sign-off run of b3c7dec: mid-code shrink from -543 to +369 ps at tt,
       sigma over mean 2.21 and 1.93 at tt and ss_cold, 1 of 10 samples trimmed into +-5 % at
       each). Three attempts at the stages are recorded in
       ``doc/notes/tdc-mismatch.md``: large inverters hold a third of the spread at twice the CPU
       a pass; stages whose edges share one ramp hold it (2.4 ps a stage) at two and a half to
       three times the CPU a pass; neither fits CI's CPU budget.
   * - R8
     - the README's two commands do not set up a fresh machine: ``make check`` stops without
       pytest, ``make run`` and ``make layout`` without gdstk
     - medium
     - ``setup.sh`` installs the apt and PyPI packages that the targets use; ``make setup`` runs
       it, and ``run``, ``test`` (so ``check``) and ``layout`` depend on it; ``.ci/run`` calls it
     - ``make setup`` in a clone with an empty HOME and a Python without pytest or gdstk (a fresh
       virtual environment): both installed; ``.ci/run`` in a clean clone. In a fresh clone of
       commit fc26fe7 with an empty HOME, ``make test`` ran ``setup.sh`` and 178 tests passed, and
       ``make run`` was stopped inside ``setup.sh``, because the sign-off run used the
       machine. In a fresh clone of commit e572808 with an empty HOME, ``make run`` ran through
       (30 min on 8 cores, 202 core-minutes; the same codes and figures as the sign-off run), and
       ``.ci/run``, which calls ``setup.sh`` and ``make check``, passed in another clean clone with
       an empty HOME. On this machine every package was already installed, so ``setup.sh`` had
       nothing to fetch in either. Fixed.
   * - R9
     - the loop's mismatch deck is in no folder
     - medium
     - the deck is the trim search bench
     - ``benches/trim.py`` with its runs in ``benches/trim_run.py`` and its measurement in
       ``oveflux/trim.py`` (tests in ``tests/test_trim.py``), bench ``trim`` in
       ``signoff/oveflux.toml``. Fixed.
   * - R10
     - CI needs 522 core-minutes, 4.4 hours on a 2-core machine against 2
     - high
     - a loop with fewer edges a pass; new benches within their own budget
     - CI's CPU line in the README; each bench's ``cpu_min``. Open, for the loop issue: ``.ci/run``
       of commit e572808 took 7115 s on 8 cores and 930 core-minutes, with about 36 ngspice
       runs sharing 8 cores. Commit 5842eb5 runs at most one a core (``benches/spice_run.py``),
       and its ``.ci/run`` took 5421 s and 671 core-minutes with the same figures: the conv
       benches 593 (86 in the model's block benches), drift 28, trim 19, flow 2.4. That is within
       the 100 minutes on 8 cores, but far over the 40 core-minutes that this change was given
       and the 200 of CI. The only stage
       found that holds the mismatch costs more CPU a pass, not less (R7).
   * - R11
     - at ff, 1.62 V, 85 C with res and cap high, +-FS read +-353
     - high
     - the shrink follows R x C through the trim; the loop's span is the rest
     - ``make crossings`` (not rerun in this change). Open (pending ``crossing_ff_rc_high``):
       at the mid code the shrink moves over corners as the first cut's did, and the pulse still
       enters near the loop's top at that crossing.
   * - R12
     - the noise estimate is 61.9 uT at tt against the stretch row's 16 uT, 90 % of it the
       loop's flicker noise
     - medium
     - larger loop devices, with R7
     - stretch row ``noise_1mT``: 61.9 / 75.2 / 53.3 uT at tt / ss_cold / ff_hot in the sign-off
       run of b3c7dec. Open: the delay stages are unchanged, and the estimate does not yet include
       the trim's RC edges (``doc/notes/noise-estimate.md``).

Review of the revision after the corners
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - W1
     - a die with slow shrink overflows even an 11-bit count (+2 FS at 963 counts)
     - high
     - the trim brings every sample within +-5 % of nominal
     - row ``trim_window``. Open with R7: most samples stay outside the trim's range.
   * - W2
     - a die with fast shrink misses the calibrated-error rows (1.09 % FS of quantisation at
       +1 sigma)
     - high
     - the trim is the plan, not a fallback
     - row ``trim_window``. The model is built (``model/ovf_model.sv``) and takes the shrink
       per pass as a parameter, but its sweep over 0.6 to 1.6 of the nominal shrink is not run
       yet. Open with R7.
   * - W3
     - +-5 % flatness of the shrink is 3.6 times the loop's nonlinearity budget
     - medium
     - the loop's own bow within 0.1 % FS; the model takes the shrink against width
     - trim law and width sweep in ``doc/notes/tdc-trim.md`` (design runs): at tt the shrink
       stays within 2 % from 6.5 to 10 ns. The model takes the shrink against width from the
       loop's long run at each corner (``doc/notes/model.md``), and ``make transfer`` records the
       calibrated error at 1 % FS steps on the model. ``make transfer`` on the sign-off run of
       e572808 (``doc/notes/model-records.md``): within 0.81 % FS at tt and 0.74 % FS at ss_cold
       on +-10 mT, and within 1.17 % FS at 0.3 FS and above at every corner on both ranges. At
       ff_hot the loop's count bends near its end and the error reaches -2.14 % FS (+-10 mT) and
       -2.44 % FS (+-1 mT) below 0.11 FS. Open for the loop issue: the loop's own bow after the
       two-point lines is not yet within 0.1 % FS.
   * - W4
     - the span rows and the CPU ceiling break CI
     - high
     - CPU a pass at most 1.0 s; +-2 FS at tt in conv10, at ss_cold and ff_hot from a short
       bench
     - Open: the +-2 FS rows are not built (pending ``span_2fs``), and the CPU a pass is the first
       cut's (R10).
   * - W5
     - a trim search on transistors in every conv bench is costly and reads the field
     - medium
     - the trim is a code held by the host, found off-chip at its +FS field; the conv benches
       hold the mid code
     - ``oveflux.calibrate.search_trim`` and ``trim_for_full_scale`` with their tests
       (``tests/test_calibrate.py``); ``benches/conv_bench.inc`` holds TRIM at 16. Fixed.
