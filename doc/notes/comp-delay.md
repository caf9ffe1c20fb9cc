# Comparator: delay 3.1 ns against a 1.5 ns budget

**Seen.** `benches/ramp_comp.sp` (schematic, transconductor + ramp pair + both comparators with
the bias, +100 mV at the transconductor): the comparator's output rises 3.1 ns (tt), 3.7 ns
(ss_cold) and 2.7 ns (ff_hot) after its ramp passes VREF, against the plan's 1.5 ns budget at
the full-scale slope (about 40 mV/ns). The pulse at the comparators' outputs is 4.59 ns against
4.42 ns between the ramps' own crossings (tt): the slope-dependent part of the delay adds about 4%,
as design review O3 foresaw; it is a gain term, which the FS count's choice of C absorbs.

**Cause.** The second stage. While the ramp sits far below VREF, the first stage's output X2
rests at the tail node, and the trip point is X2 = X1 (about 1.05 V at tt). The second stage's
PMOS gate carries its Miller capacitance times the stage's gain, so X2's last few hundred mV come
slowly, and Y then falls with only the 10 uA sink. Tried (tt, same bench): a clamp holding X2 one
VTH below X1 (3.05 ns), and a 20 uA second stage with a larger PMOS (3.58 ns, worse: more Miller
capacitance). Neither was kept.

**Status.** Budget missed, no limit depends on it directly: the delay is common to both sides
and its slope-dependent part is a gain term. The next cut should put a low-gain preamplifier with
diode loads ahead of the second stage (small swing at high-impedance nodes) or cascode the first
stage's output. Delay mismatch (budget 30 ps, 3 sigma) is not yet measured.
