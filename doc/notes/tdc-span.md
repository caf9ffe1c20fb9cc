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
