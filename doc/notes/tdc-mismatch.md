# Loop: mismatch changes the sign of the shrink per pass

**Seen.** The loop alone with the kit's mismatch (10 fixed-seed samples at tt, an 8 ns pulse,
shrink per pass dW taken over passes 4-24, design bench, schematic). With the first cut's loop
(`ip/tdc_loop.sp`, nominal dW 31.8 ps), dW ranged from -155 to +93 ps, and 6 of the 9 samples that
finished stretched the pulse instead of shrinking it (one sample failed). The RC-stage loop of
tdc-span.md gave -435 to +114 ps, and 3 samples failed. On a die like those samples the pulse
grows every pass and the loop latches, so the converter reads saturation at every field.

**Cause.** The mirrored halves cancel skews that are the same in both halves, but not random
ones. Every stage adds its own difference of rise and fall delay to dW on every pass. For the
first cut's minimum delay devices (nfet 0.42 x 0.5 um, sigma(Vth) 7.3 mV, and lvt pfet 1.0 x 0.5
um, 19.6 mV) that is about 1 % of a 1.2 ns stage delay per stage. Summed in quadrature over 28
stages it is several tens of ps against a designed shrink of about 30 ps.

**Status.** Open after the attempts below (pending `oveflux:spec:trim_*`). The loop now carries
the trim of tdc-trim.md, which moves dW by 2.1 ps a code over 0 to 65 ps, but the delay stages'
spread is about 25 times that range.

## Why the spread is hard to shrink

A stage passes the leading edge of the pulse through one device and the trailing edge through
the other, and the next stage reads the two edges at its threshold from opposite sides. Both
the drive mismatch and the threshold mismatch therefore add to the width change instead of
cancelling. With N stages of delay t and a random skew of s t each, the loop's spread is
s L / sqrt(N) for a loop delay L, and L must hold about 530 to 700 dW (pedestal, twice full scale
and a dead zone), so

    sigma(dW) / dW = s K / sqrt(N),   K = L / dW, about 530 to 700.

Reaching 0.15 with the present 14 stages needs s near 0.1 %, against 3.4 % for the first cut's
stage. For stages that are their own load, s^2 times the stage capacitance is roughly fixed by
the kit (the mismatch area is the gate area), so the spread costs loop power: about 0.6 mW of
switching at 200 passes a conversion for 0.15, which the 0.8 mW power limit cannot take.

## Attempt 4: large standard-Vt inverter stages (not adopted)

Chains of ten inverters, 10 fixed seeds at tt, random skew a stage from the width change between
the second and the ninth output (`dev` design runs, schematic, reltol 3e-5):

| stage | delay | random skew a stage | time points a stage edge |
|---|---|---|---|
| first cut: nfet 0.42/0.5, lvt pfet 1.0/0.5, 67 fF MIM | 1.26 ns | 42.6 ps (3.4 %) | 11.8 |
| nfet 0.84/1.0, pfet 2.5/1.0, 50 fF MIM | 1.78 ns | 25.8 ps (1.4 %) | 13.6 |
| nfet 6/1, pfet 15/1, 72 fF MIM | 0.82 ns | 4.8 ps (0.59 %) | 20.8 |
| nfet 4/1.5, pfet 10/1.5, self-loaded | 1.18 ns | 5.0 ps (0.43 %) | 21.2 |
| nfet 8/1.5, pfet 20/1.5, self-loaded | 1.17 ns | 3.5 ps (0.30 %) | 24.1 |

A mirrored loop of the last stage (five a half, NANDs and drivers of the same size) gave a
spread of 37.6 ps over 10 samples against 115 ps for the first cut's loop in the same harness,
at 516 time points a pass against 237 (2.2 times the CPU). Its dW also moved with the pulse width
(11.7, 2.3, 0.6 and -2.7 ps at 8, 10, 12 and 14 ns with balanced drivers), because self-loaded
long-channel edges settle slowly. It was not adopted: twice the CPU a pass, a spread still above
the trim's range, and a width dependence that the calibration lines would not absorb.

## Attempt 5: stages whose two edges charge one ramp (not adopted)

Each stage follows its input after a ramp delay for both edges. An XNOR of input and output
starts a cascoded current source into a MIM, one detector reads the ramp, and clocked writers
flip the output, which ends the ramp. Both edges then pass the same source, capacitor and
detector, so only the writers and the next XNOR differ between them. This is attempt 3 of
tdc-span.md with a current-source ramp, one switch and one clamp.

- Random skew a stage: 2.4 ps over 10 samples (2.2 ns stages), against 42.6 ps for the first
  cut's inverter. A weak keeper (L = 2) let the outputs drift after a write and made the stage
  delay depend on the pulse width by up to 36 ps; a keeper at L = 0.3 removed that.
- The count does not depend on the solver tolerance, because both edges take the same
  integration error: a ring's dW read -61.60, -61.47 and -61.65 ps at reltol 1e-4, 3e-5 and
  1e-5 (-25.6 ps at 1e-3).
- A ring of four long and two short stages (31 to 35 ns) took 593 to 731 time points a pass at
  reltol 1e-4, loop alone, against 237 for the first cut's loop at 3e-5: two and a half to three
  times the CPU. The points go to the slow ramp crossing the detector's threshold and the writes
  that follow it.
- Writers clocked by the detector's slow output made each stage's delay differ by up to 579 ps
  between the two edges. Alternate stages cancel it, but it needs a sharper clock before the
  ring can be trusted at the corners.

It was not adopted, because the conv benches already need 2.5 times CI's CPU budget and this
stage would more than double it. It is the route that holds the spread.

## Attempt 6: the trim on the first cut's delay stages (adopted, short of the spread)

The loop keeps the first cut's stages and gains the trim of tdc-trim.md. The search bench
(`trim` in `signoff/oveflux.toml`, loop alone, 10 fixed seeds, schematic, sign-off run of commit
b3c7dec) gave:

| figure | tt | ss_cold |
|---|---|---|
| dW without mismatch (a pulse of 0.45 loop delays) | 34.2-34.9 ps | 53.2-57.4 ps |
| dW at the mid code, 10 samples | -543 to +369 ps, 7 below zero | -958 to +685 ps, 7 below zero |
| sigma over mean at the mid code | 2.21 | 1.93 |
| samples within +-5 % after the search | 1 (code 12) | 1 (code 13) |

All the other samples ended at code 0 or 31. The trim works on a
nominal die and gives the calibration its handle, but it cannot bring these stages' spread into
range.
