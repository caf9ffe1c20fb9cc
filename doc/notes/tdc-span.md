# Loop span: RC-timed stages (attempt 1 of 3, not adopted)

The first cut's 14-stage loop latches above about 1.4 FS (tdc-settling.md). This attempt kept the
mirrored halves and replaced the delay stages. It was measured and then left out of the netlist,
because it does not fit twice full scale either and costs three times the CPU a pass. The
netlist that was measured is not kept in `ip/`. This note records its design and figures.

## Design

Each half held 5 RC stages: a driver, 40 kOhm of res_high_po into a 5 x 5 um MIM, a detector
inverter, and series clamps that tie the RC node to its rail once the detector has switched, so
that every edge starts from the rail. The pedestal was two such stages with 53 kOhm. The stage
delay then follows poly R times MIM C, as the ramp's full-scale pulse does, with no bias line.
The loop had 110 transistors (60 before) and the pulse former 50 (46 before).

Current-starved stages fed from the VREF/R current were tried first and failed. Their gate
lines moved 20 mV with the pulse pattern, and the loop settled at a width where the pulse no
longer shrank.

## Measured

Loop alone at reltol 1e-5, one pulse of 0.76 loop delays counted to its end (design benches,
schematic). The pedestal delta comes from `benches/tdc_pulse.sp`, and the ramp's full-scale
pulse ratio S(corner)/S(tt) from `benches/comp_ramp.sp` at vdiff = 0.1.

| corner | loop | dW | line zero | bottom of line | top measured | ripple | delta | S ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 21.53 ns | 35.1 ps | 4.04 ns | 4.3 ns | >= 16.5 ns | +-1.9 counts | 5.24 ns | 1 |
| ss_cold | 32.35 | 47.7 | 7.08 | 7.4 | >= 24.8 | +-2.3 | 7.41 | 1.232 |
| ff_hot | 16.39 | 29.4 | 2.93 | 3.0 | >= 12.6 | +-3.7 | 4.02 | 0.782 |
| ff 1.62 V 85 C | 17.50 | 37.1 | 2.63 | 2.7 | >= 13.5 | +-2.2 | 4.51 | 0.788 |
| fs 1.8 V -40 C | 21.52 | 33.0 | 3.29 | 3.6 | >= 16.5 | +-0.9 | 5.50 | 0.994 |

A pass took about 2.0 s of CPU at tt, against 0.64-0.69 s for the first-cut loop in the same
bench. Fed through the transconductor, core and pulse former at tt, the pulse entering the loop
was 5.24 ns at zero field, 10.16 ns at full scale and 15.48 ns at twice full scale (about 174
counts at full scale).

## Why it was not adopted

- Twice full scale missed delta + 2S <= 0.9 of the line's top at tt (15.48 ns against 14.9 ns).
  To fit, S_FS must stay under about 4.6 ns, which gives about 166 counts, below the 180-220
  window. A count near 210 needs S_FS of about 6.2 ns and a 2 FS pulse of about 18 ns.
- The loop tracked the ramp poorly at ss_cold (1.50 times tt against 1.23 for the ramp), and the
  pedestal sat only 0.05 ns above the line's bottom there (a zero-field count of about 7).
- The count line rippled by up to 3.7 counts with a period of one stage delay. The ripple stayed
  with a 1 mOhm supply, so the supply is not its cause.
- The shrink per pass was not set by the P-weak driver (35-38 ps for pfet widths of 3.0-4.2 um).
- Mismatch changes the sign of the shrink, in this loop and in the first cut's
  (tdc-mismatch.md). That decides the next attempt more than the span does.

# Attempt 2: transition-timed stages (not adopted)

Attempt 2 attacked span and mismatch together. A plain inverter stage times its rising output
with one device and its falling output with another, and the next stage's threshold meets the two
edges on opposite slopes, so each stage adds its own random skew. Here both edges of a stage go
through the same parts. This loop was measured at tt and then left out of `ip/`, because a pass
costs about twelve times the CPU of the committed loop.

## Design

Each stage took complementary rails IN and INB and gave OUT and OUTB:

- an XNOR of the rails with the stage's own outputs pulls X low while a transition is pending
- X low connects VDD through a pfet and 44 um of res_high_po_0p35 to a 6 x 6 um MIM, and X high
  resets it, so every edge starts its ramp from VSS
- a trip detector (inverter, then NAND with TDC_EN, then inverter) gives T and TB
- two clocked inverters write OUTB = NOT IN and OUT = NOT INB while T is high, held by a weak
  cross-coupled keeper

Both output rails switch together, so the rail that triggers the next stage always rises through
a pfet stack gated by TB, whichever way the signal moved. TDC_EN low holds T high and makes the
stages transparent, because without it the operating point settles in a half-switched state that
the transient never leaves. Each half held four stages (30 transistors each) after the committed
loop's NANDs, shrink pair and XA/XB, about 280 transistors in all.

## Measured

Design benches, schematic, tt, reltol 1e-5 unless noted.

| figure | committed loop | attempt 2 |
|---|---|---|
| random skew a stage (sigma, 7 samples) | about 15 ps (from tdc-mismatch.md) | 2.2 ps |
| stage delay | 1.2 ns | 2.8 ns |
| loop delay | 17.3 ns | 24.4 ns |
| shrink per pass dW | 31.8 ps | 29.7 / 30.8 / 33.7 / 34.0 ps at 4.1 / 9.1 / 14.1 / 17.1 ns |
| dW over 8 mismatch samples (9 ns pulse) | -155 to +93 ps | 12.2 to 49.1 ps, sigma 11.5 ps |
| longest pulse tried that counts | 13.0 ns (0.75 of the loop) | 17.1 ns (0.70 of the loop, not the limit) |
| time points a pass (loop alone, reltol 1e-4) | 235 | 1007 |
| CPU a pass (loop alone, reltol 1e-4) | about 0.27 s | about 3.2 s |

The stages' own share of the mismatch is about 6 ps over eight stages; the rest comes from the
fast gates kept from the committed loop, mainly XA, whose threshold meets the shrink node's slow
rising edge. The shrink per pass grew by 13 % across the pulse range, with the cause not found.

## Why it was not adopted

A stage makes about eleven switching nodes for every edge (X, the ramp and its reset, three
detector nodes, the latch rails), against one for an inverter stage, and the loop has four times
the transistors. In the whole converter, where the other blocks already cost most of each time
point, that would make a pass about three times dearer, and the conv benches already exceed the
CI budget. The next attempt should keep the both-edges-through-one-ramp idea with four stages and
fewer switching nodes a stage, a larger XA for the shrink node, and either a counting window that
holds a 33 ns loop or a shorter full-scale pulse.

# Attempt 3: ramp stages keyed by one rail (not adopted)

Attempt 3 kept attempt 2's rule that both edges of a stage pass the same reset ramp and cut the
loop to three stages a half with fewer switching nodes. It was measured at the three corners and
then left out of `ip/`. Its mismatch spread is that of attempt 2, but its shrink per pass rises
with the pulse width, it does not track the ramp, and a pass costs about seven times the CPU of
the committed loop.

## Design

Each half keeps the committed entry NAND, enable NAND and DP (or DN), with a larger XA (nfet 1.26,
pfet 2.52, L = 0.15, three times the gate area) and an inverter for the complement rail, followed
by three ramp stages (up, down, up). An up stage works as follows:

- The CMOS XOR of the input and output rails is split around the ramp. Its pull-up drives the top
  of 58 um of res_high_po_0p35 (about 53 kOhm) into a 7 x 7 um MIM only while OUT differs from IN,
  and its pull-down clamps the MIM to VSS once they agree. There is no separate X node.
- A NOR of the ramp and ENB, then two inverters, give T and TB. ENB high makes the stage
  transparent at the operating point.
- Two clocked inverters write OUTB = NOT IN and OUT = NOT INB, held by a weak keeper (L = 1 um).

A down stage is the mirror image (ramp from VDD, NAND with TDC_EN). Up stages are keyed by the
falling input rail and down stages by the rising one, so the two kinds alternate. A stage is
about 5 ns at tt. It has 28 transistors, and the loop has 208 transistors, 6 resistors and
6 MIMs (the committed loop has 60 and 15 MIMs, attempt 2 about 280).

## Measured

Loop alone, schematic, benches in `dev/loop3/` (`dev/loop3.toml`). The shrink per pass dW is
taken over passes 2-6 of pulses set as fractions of the loop delay L (benches `sweep`,
`sweep_ss` and `sweep_ff`, deck `loop_sweep.sp`, reltol 1e-5). The dead zone is the zero of the
count line, from a pulse of 0.3 L counted to its end with the dW at the bottom of the range.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop delay L | 30.05 ns | 42.35 ns (1.41 of tt) | 22.76 ns (0.757) |
| ramp's full-scale ratio, for comparison | 1 | 1.23 | 0.78-0.85 |
| dead zone | 7.4 ns | 11.0 ns (1.49) | 5.5 ns (0.74) |
| dW at 0.25 L | 79.8 ps (7.63 ns) | pulse dies | 30.5 ps (5.81 ns) |
| dW at 0.3 L | 35.9 ps (9.16 ns) | 74.3 ps (12.89 ns) | 21.0 ps (6.96 ns) |
| dW at 0.35 L | 40.8 | 70.3 | 24.9 |
| dW at 0.4 L | 40.9 | 65.3 | 26.3 |
| dW at 0.5 L | 43.4 | 71.6 | 30.7 |
| dW at 0.6 L | 45.5 | 77.9 | 35.0 |
| dW at 0.66 L | 48.0 | 76.0 | 37.1 |
| dW at 0.7 L | 50.2 (21.17 ns) | 67.5 (29.83 ns) | 40.3 (16.05 ns) |
| at 0.74 L | 26.7, past the top | pulse grows 203 ps a pass | 33.8, past the top |
| at 0.77 L | latches | latches | latches |

At tt, dW stays within 5 % of its middle value only from about 0.35 to 0.5 L (10.7 to 15.2 ns).
With the dW at 0.5 L (43.4 ps at tt), the full-scale share is 154 x 43.4 ps = 6.7 ns at tt,
8.2 ns at ss_cold and 5.4 ns at ff_hot, and the pedestal of 1.4 dead zones is 10.4, 15.4 and
7.6 ns. Twice full scale then enters at 23.8, 31.9 and 18.3 ns, which is 2.0 to 2.6 ns above the
top that still counts smoothly (0.7 L) at every corner. The shrink follows the transistors (the
P-weakness of DP), not R x C, so the full-scale count would fall to about 115 at ss_cold and
rise to about 174 at ff_hot. A conversion of 210 passes takes 8.9 us at ss_cold, inside the
15 us window.

Mismatch (bench `mc`, deck `loop_mc.sp`, tt, `--samples 8`, a 9 ns pulse, dW over passes 2-9,
reltol 3e-5) gave 46.6, 58.1, 23.2, 33.2, 21.8, 39.7, 35.9 and 30.4 ps, a sigma of 12.1 ps
against about 36 ps without mismatch. No sample changed sign, and the smallest kept 21.8 ps.

Cost in the harness of `benches/tdc.sp` (kit inverter on PULSE_N, kit buffers, the counter), a
9 ns pulse for 400 ns, decks `loop_pass.sp`, `loop_pass_r4.sp` and, for the committed loop under
a renamed copy, `ref_pass.sp` and `ref_pass_r4.sp`:

| figure | committed loop | attempt 3 |
|---|---|---|
| time points a pass, reltol 1e-4 | 159 | 481 |
| time points a pass, reltol 3e-5 | 253 | 768 |
| CPU a pass, reltol 1e-4 | 0.42 s | 2.94 s |
| CPU a pass, reltol 3e-5 | 0.50 s | 3.49 s |
| Newton iterations a time point, reltol 1e-4 | 3.95 | 6.09 |

The target of no more time points a pass than the committed loop is missed by a factor of 3.

One up stage driving a down stage and an up load from ideal complementary inputs (bench `gap`,
deck `stage_gap.sp`, tt, reltol 1e-5, the samples under a renamed copy of the same stages)
gives each stage's share. The keyed skew is the delay to
the rail that keys the next stage on the trailing edge, less that on the leading edge.

| figure (10 ns pulse) | up stage | down stage |
|---|---|---|
| delay | 4.86 ns | 5.17 ns |
| keyed skew, nominal | 9.8 ps | 8.8 ps |
| keyed skew, 8 mismatch samples | 2.1 to 12.8 ps (sigma 3.6 ps) | -1.7 to 14.8 ps (sigma 5.9 ps) |
| keyed skew, 10 to 26 ns pulses | 9.8 to 9.3 ps | 8.8 to 6.4 ps |

The loop's four up and two down stages add up to about 11 ps in quadrature, close to the loop's
12.1 ps. A lone stage's skew changes by no more than 2.4 ps over the pulse range, so most of the
loop's rise of dW with width comes from elsewhere in the loop, and that was not traced.

## Failures on the way

- Four stages a half (R 44 um, 6 x 6 um MIM) gave a 25.4 ns loop and 45 ps a pass at tt, but
  361 time points and 2.3 s of CPU a pass at reltol 1e-4. Three longer stages replaced them.
- The first three-stage loop wrote only one rail through the clocked stack and let the
  cross-coupled keeper pull the other, and its detectors had no EN input. It ran at tt (332 points
  and 1.36 s a pass at reltol 1e-4), but at ss_cold the pulse grew by 2.44 ns every pass at every
  width, and at ff_hot it never circulated (LOOP_ACT high from the first pass). Writing both rails
  with clocked inverters over a weak keeper, and restoring the EN input, fixed both corners. The
  two changes were made together, so which one fixed which corner is not known.
- With T and TB taken from the detector gate and one inverter, the loop's mismatch sigma was
  31.6 ps (8 samples from 1.1 to 95.4 ps, two of them near zero) and a stage's keyed skew sigma
  was 9.2 ps (up) and 17.1 ps (down). The write stacks were then driven by the detector's own
  output, which moves only as fast as the ramp crosses its threshold, so their devices' offsets
  became skew. A second inverter cut the stage figures to 3.6 and 5.9 ps and the loop's to
  12.1 ps, for 12 transistors and 10 % more time points.
- dW rises with the pulse width in every version (about 1 ps a ns at tt, 2 ps a ns at ff_hot).
  A 1 mOhm supply gave the same dW within the scatter of reltol 3e-5 (about 3 ps), and so did
  stages without the EN lines. A stronger keeper (nfet 0.42/0.15, pfet 0.84/0.15) gave 36.3, 40.3
  and 45.2 ps at 9.3, 13.9 and 18.4 ns, so the keeper is not the cause either. Reltol 1e-5
  against 3e-5 only changes the scatter. Attempt 2 showed the same rise (13 %).

## Why it was not adopted

- dW is not flat to 5 % over the range the converter needs at any corner, and twice full scale
  with its pedestal does not fit under the top of the loop.
- dW follows the transistors (1.65 times tt at ss_cold, 0.71 at ff_hot), not the ramp's R x C,
  so the full-scale count would move by -25 % and +13 % across the corners.
- A pass costs three times the time points and about seven times the CPU of the committed loop.

The mismatch is now as good as attempt 2's with fewer stages, so a next attempt can keep this
stage. It should find the width dependence in the loop around the stages (entry NAND, DP, XA and
the complement inverter against the pulse's gap), and should take the shrink from R x C (for
example a small resistor step between the two halves' ramps) rather than from DP's P-weakness, so
that dW tracks the ramp.
