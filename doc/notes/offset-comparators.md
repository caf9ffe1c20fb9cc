# Offset: the comparators' mismatch is ten times the budget

**Seen.** `benches/offset.sp` in the sign-off run of this cut (schematic, 30 fixed-seed mismatch
samples, `signoff run signoff/oveflux.toml`): the field at which the signed time difference of the
two comparators' crossings passes zero has a mean of 0.58 mT and a sigma of 1.96 mT on the 10 mT
range at tt (mean +- 3 sigma -5.3 to 6.5 mT against +-1.5), and 0.74 / 2.44 mT at ss_cold. On the
1 mT range: mean 0.058, sigma 0.21 mT at tt (-0.58 to 0.69 mT against +-0.6); 0.074 / 0.26 mT at
ss_cold.

**Cause.** The offset scales as 1/gain between the ranges (19.6 mV against 2.1 mV referred to the
sensor), so it sits after the amplifier. Referred to the ramps it is about 0.9 ns of pulse, 36 mV
of comparator threshold at the full-scale slope: the first cut's comparators (`ip/comp.sp`: an
nfet_01v8_lvt pair of 6/0.5 um, PMOS loads of 2/0.35 um and a second stage whose trip point
follows its PMOS against the load) carry several mV of threshold mismatch each, and their delay
mismatch adds to it. The transconductor (pair 20 um^2, sinks 144 um^2) and the ramp mirrors
(20 um^2 units) are budgeted at 0.4 and 0.2 mT together.

**Fix (next cut).** A comparator with a resistor-loaded, cascoded preamplifier ahead of its gain
stage (pair 12/1 um, no PMOS in the preamplifier) was sized outside this cut: in a design bench
at tt (30 samples) its two comparators' offset difference was 12.5 mV at 3 sigma, about 0.7 mT
on the 10 mT range, and its delay 1.5 ns. Its pair adds about 0.12 pF to each ramp node, which
moves the full-scale count, so it is not in this cut: it needs the ramp capacitors resized and a
whole-converter run first. This first cut is attempt 1 of 3 on these rows.

**Second cut.** Measured device by device (`doc/notes/offset-budget.md`), the first cut's offset
came mostly from the ramp mirrors: the mirror diode alone gave 1.7 mT (1 sigma) on the 10 mT
range at tt and its four output units 0.9 mT, against 0.8 mT for the first cut's comparator
loads and 0.2 mT for each comparator of the second cut. The cause above was inferred from the
ratio between the ranges, which only places the offset after the amplifier.
