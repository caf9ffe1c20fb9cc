# Loop-only trial (before the rest is built on the loop)

The rule: run the pulse-shrinking loop with its counter at slow-cold with a pulse of twice full
scale, and record the shrink per pass (dW), the loop delay, the dead zone and the simulation time;
change the loop first if the loop delay is under 2.2 full-scale pulses or a full-scale conversion
takes much more than 3 minutes to simulate at tt.

## Time axis

Full scale on the time axis follows the loop: FS = 205 dW at tt. benches/tdc.sp at tt measures
dW = 31.8 ps (count slope over pulses of 7.05, 8.43 and 9.81 ns: 81, 124, 168 passes), so
FS_tt = 6.52 ns. The full-scale pulse is taken as 1.2 FS_tt at ss_cold (7.82 ns) and 0.85 FS_tt
at ff_hot (5.54 ns), following the ramp's R*C.

## The trial (benches/tdc_trial.sp, ss_cold: ss, 1.62 V, -40 C)

Loop and counter, loaded as in the converter, input 2 x 7.82 ns (15.78 ns measured at PULSE_N):

| figure | value |
|---|---|
| passes counted | 186 (counter agrees modulo 8; loop at rest afterwards) |
| loop delay | 25.69 ns |
| dW, passes 3-23 / 60-80 | 52.1 / 53.8 ps |
| dead zone (width less count x dW) | 5.77 ns |
| loop delay / input | 1.63, i.e. loop = 3.3 full-scale pulses at ss_cold (>= 2.2) |
| run time | 2 min 50 s (12 us simulated, one thread, reltol 1e-5) |

Loop delay against 2.2 full-scale pulses at the other corners (benches/tdc.sp): tt 17.28 ns
against 14.3 (2.65x); ff_hot 12.44 ns against 12.2 (2.25x, the tightest).

Simulation time at tt for a full-scale conversion's passes (benches/tdc_fs.sp: 11.13 ns input,
210 passes, 4 us simulated): 2 min 14 s for loop and counter alone; benches/tdc.sp (about
500 passes and a latch, several runs) takes 5 min 8 s at tt. The whole converter will take
longer (the rest of the circuit is in the matrix for every step). The pass count needs reltol
1e-5: at 1e-4 a 77-pass count came out 4 low, at 3e-5 2 low; 1e-5 and 1e-6 agree.

## Corners (benches/tdc.sp)

| corner | loop delay | dW | dead zone |
|---|---|---|---|
| tt | 17.28 ns | 31.8 ps | 4.48 ns |
| ss_cold | 25.69 ns | 52.0 ps | 6.09 ns |
| ff_hot (ff, 1.98 V, 85 C) | 12.44 ns | 23.4 ps | 3.45 ns |
| sf, 1.8 V, 85 C | 19.91 ns | 28.7 ps | 5.58 ns |
| sf, 1.8 V, -40 C | 16.66 ns | 30.6 ps | 4.47 ns |
| fs, 1.8 V, 85 C | 18.84 ns | 38.2 ps | 5.02 ns |
| fs, 1.8 V, -40 C | 14.47 ns | 34.0 ps | 3.43 ns |

dW > 0 everywhere (23-52 ps). At every corner the loop is at rest after each pulse, a pulse of
five full scales latches it (LOOP_ACT = VDD three loop delays after PULSE_N has returned), and
TDC_EN low brings it back to rest within two loop delays. The shrink driver's pull-down/pull-up
ratio (benches/tdc_drive.sp, VDS = VDD/2) is 3.2 tt, 4.5 ss_cold, 2.8 ff_hot, 3.4-3.7 sf 85 C,
4.8-6.0 sf -40 C, 2.19-2.26 fs 85 C, 2.9-3.0 fs -40 C (1.62-1.98 V): at least 2 everywhere. In
this kit's files fs is the corner where the pfet is strong against the nfet (the pfet's current
at VDS = VDD/2 is 131 uA at fs 85 C against 100 uA at sf 85 C).

## What the trial changed

1. The first loops were one chain (entry NAND, enable NAND, shrink pair, 20 uniform inverters of
   L = 1.0-1.5 um). With the shrink driver made balanced they still shrank or stretched pulses by
   -57 to +113 ps a pass over sf/fs at -40 and 85 C: the shrink's sign was not held (design review
   L3). The loop is now two mirrored halves, which cancels those terms to -3.4 to -0.4 ps
   (doc/notes/tdc-shrink-sign.md).
2. The self-loaded long-channel stages settled too slowly: the shrink per pass rose for pulses
   under about 7 stage delays. The delay stages are now short inverters into MIM loads
   (doc/notes/tdc-settling.md).
3. Not fixed: with 14 delay stages the dead zone (4.5 ns at tt) and the latch threshold (13.1 ns
   at tt) leave no room for twice full scale plus a pedestal; 2.2 FS by the rule above holds, but
   a pedestal of 1.36 dead zones makes twice full scale latch. About 40 stages (about 110
   transistors) would fix it; measured once outside the netlist: doc/notes/tdc-settling.md.

## The loop benches

`benches/loop_fixture.inc` gives every loop deck the bias block that feeds the loop's IR and the
TRIM pins through 1 kOhm. Its parameters b0..b4 are the TRIM bits, at the mid code 16 unless the
deck alters them.

**tdc** runs the loop and the first three counter stages, loaded as in the converter. PULSE_N
comes from a kit inverter (sky130_fd_sc_hd__inv_2) fed by a 100 ps-edged source through 1 kOhm,
with the 10 fF wire of ip/analog.sp. TDC_EN and CNT_CLR come from kit buffers, as from the
controller. CNT carries the counter and 5 fF of wire, and Q0-Q2 and LOOP_ACT each drive a kit
buffer (the controller's input crossing). One deck makes five transients:

1. An 8 ns pulse gives the loop delay (CNT fall to fall) and a first shrink estimate.
2. Runs 2-4 send pulses of 0.40, 0.48 and 0.56 loop delays, where the shrink per pass is flat,
   and count each to the end. dw_ps is the count slope (least squares over the measured PULSE_N
   widths), dead_ps the width at which the fitted line gives a zero count, and nl_counts the
   middle count's distance from the line of the outer two. After each pulse dies, the loop must
   be at rest (CNT and FB high, LOOP_ACT low) and the counter must hold the count modulo 8. The
   count is the number of CNT falling edges, corrected to the counter's own three bits where a
   last, marginal pass reached one and not the other. runt_fix counts the runs that needed it
   (0 or 1 of the 3 in the runs so far).
3. Run 5 sends a pulse of 5 x 205 dW, five full scales on the time axis that follows dW.
   LOOP_ACT must be high three loop delays after PULSE_N has returned (latched_act =
   LOOP_ACT/VDD). TDC_EN then falls, and two loop delays later the loop must be at rest
   (en_rest_ok).

Its figures are loop_ns, dw_ps, dead_ps, fs_ns, count_1..3, width_1..3_ps, nl_counts, rest_ok,
runt_fix, latched_act and en_rest_ok.

**tdc_trial** is the trial above, with the same loads and drivers as tdc. The full-scale pulse
at ss_cold is 1.2 FS_tt, so the deck sends 2 x 1.2 x 6.52 = 15.6 ns. It prints width_ps, count,
loop_ns, dw_early_ps (passes 3-23), dw_late_ps (passes 60-80), dead_ps (the width less count x
dw_late), loop_over_pulse (the loop delay over the input width, at least 1.1 for a 2 FS pulse,
that is a loop of at least 2.2 FS), rest_ok and q_ok (the counter agrees with the CNT edges
modulo 8).

**tdc_fs** sends one full-scale conversion's worth of passes at tt (about 205) to measure the run
time. Its input is 205 dW plus the dead zone at tt (dW 31.8 ps and a dead zone of 4.48 ns from
tdc): 11.0 ns. It has the loads, drivers and figures of tdc_trial.
