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

**Fix (open).** Not done in this cut. The shrink must exceed the loop's random skew by a wide
margin at every corner: larger delay devices (sigma falls with the square root of the area, and
so does their flicker noise, which dominates the noise estimate in noise-estimate.md), fewer
stages, or a larger designed shrink with a longer ramp time to keep about 200 counts. The fix
needs a mismatch run of the loop as a project row, which comes with it.

**Attempt 2 (tdc-span.md).** Transition-timed stages, whose two edges pass the same ramp and
detector, cut a stage's random skew from about 15 ps to 2.2 ps. Over 8 mismatch samples of that
loop at tt, dW stayed positive (12.2 to 49.1 ps, sigma 11.5 ps, nominal 30.8 ps); the fast gates
kept from the committed loop (XA at the shrink node most of all) now dominate. It was not adopted
because a pass costs about twelve times the CPU, so the committed loop still has the problem.
