# Offset bench: crossing times need reltol 1e-4

**Seen.** The per-device sensitivities of `benches/offset.sp` (1 mV in series with one gate,
zero field, 10 mT range, tt) did not add up at the default tolerance. One ramp-mirror output
unit gave 328 uT/mV and the diode that drives all four gave 404, where the diode must weigh
exactly four units. The transconductor pair gave 21 uT/mV, where an input-referred 1 mV must
give 100 uT on this range. The two input devices of one comparator gave -6 and +24 uT/mV
instead of equal and opposite values.

**Cause.** At ngspice's default reltol (1e-3) the time step on a 25 ns ramp leaves errors of
tens of picoseconds in each comparator's crossing time. With two identical sides the errors
cancel (the nominal run gives exactly 0 ps), but once one side differs they no longer do. The
offset figure is a crossing-time difference of the same order (1 mT is about 500 ps), so every
mismatch sample carried a numerical error beside its real offset.

**Fix.** The deck now sets `.options reltol=1e-4`. The sensitivities then agree within 1 % with
reltol 1e-5 (diode -546 / -545 uT/mV, unit 142 / 143, pair -104 / -104, comparator inputs
-63 and +62 / -63 and +63), and the diode weighs 3.85 units. The bench takes 10.3 s of CPU a
sample at tt (30 samples, `--samples 30 -j 2`), against 9.9 s at the default tolerance on the
first cut's mirrors. Use the same tolerance
in any deck that measures a time difference between the two sides.

## The bench

`benches/offset.sp` runs the front end through the comparators, the pulse former and its sign
arbiter with mismatch, one sample a run. Every block is the converter's own (ovf_analog), with
the loop held at rest (TDC_EN low) and the counter cleared. RAMP_RST comes from the bench with
100 ps edges through 50 Ohm. The bench applies zero and half-scale field on each range. The
offset is the field at which the signed time difference of the two comparators' crossings
(tB - tA, positive when ramp A is faster) passes zero, taken from the line through the two
fields:

    offset = -dt(0) x B_half / (dt(half) - dt(0))

A sample takes 10.6 s of CPU at tt (30 samples, 317 s).
