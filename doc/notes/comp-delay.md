# Comparator: delay 3.1 ns against a 1.5 ns budget

**Seen (first cut).** `benches/ramp_comp.sp` (schematic, transconductor + ramp pair + both
comparators with the bias, +100 mV at the transconductor): the comparator's output rose 3.1 ns
(tt), 3.7 ns (ss_cold) and 2.7 ns (ff_hot) after its ramp passed VREF, against the plan's 1.5 ns
budget at the full-scale slope (about 40 mV/ns).

**Cause.** The second stage. While the ramp sits far below VREF, the first stage's output X2
rested at the tail node, and the trip point was X2 = X1 (about 1.05 V at tt). The second stage's
PMOS gate carried its Miller capacitance times the stage's gain, so X2's last few hundred mV came
slowly, and Y then fell with only the 10 uA sink. Tried: a clamp holding X2 one VTH below X1
(3.05 ns), and a 20 uA second stage with a larger PMOS (3.58 ns). Neither was kept.

**Second cut (ip/comp.sp now).** Resistor-loaded cascoded preamplifier (gain about 6) -> five-
transistor OTA switched fully by it -> PMOS common source that copies the OTA's mirror, so it
trips at the OTA's balance -> two inverters; bias mirrors at L=4 (see the file). 28.7 uA at tt.
`benches/comp_ramp.sp` (the real bias, transconductor and ramps; comparators instantiated one
by one so their currents read), delay past each ramp's VREF crossing:

| corner | IB from ovf_bias | slope A / B at FS (mV/ns) | delay A / B at FS (ns) | delay A / B at 0.05 FS (ns) | current rest / high (uA) |
|---|---|---|---|---|---|
| tt | 5.1 uA | 37 / 30 | 1.46 / 1.52 | 1.49 / 1.49 | 28.7 / 29.3 |
| ss_cold | 3.55 uA | 30 / 25 | 1.79 / 1.86 | 1.82 / 1.82 | 19.6 / 20.1 |
| ff_hot | 7.1 uA | 46 / 38 | 1.21 / 1.26 | 1.23 / 1.23 | 40.2 / 40.9 |

Pulse error
(comparator pulse less the ramps' own crossing difference): +60 ps at full scale (1.2% of the
4.95 ns pulse, tt), +2.9 ps at 0.05 FS (1.2% of 0.24 ns): a gain term, linear in the field.
Systematic offset (DC trip point less VREF, common to both comparators; `benches/comp_mc.sp`
without mismatch): -1.1 mV (ss_cold), -6.4 (ff_hot); at tt the 30-sample mean is -1.3 / -2.0 mV.
At exactly 40 mV/ns (comp_mc) the delay is 1.46 ns at tt and 1.77 ns at ss_cold.
No hysteresis; kick on the own VREF branch 0.4 mV before the crossing, 2.7 mV peak after it (tt; 0.3 / 2.2
at ss_cold, 0.6 / 3.3 at ff_hot). Output rise 10-90% 57 ps into a gate and 5 fF (tt).

**Still missed, and why.** 1.5 ns holds at ff_hot and, for the faster ramp, at tt; not at
ss_cold. Three causes, none of them a stage left slow:
- the bias block gives this port 3.55 uA at ss_cold (5.1 at tt, 7.1 at ff_hot), so every
  current here is 30% lower there, and the ramp is slower (25-30 mV/ns);
- the input pair is 12 um^2 a device for offset (`comp-offset-budget.md`): its channel charge
  costs about 0.24 ns, and its gate lowers the ramp slope;
- an honest trip. Faster-looking cuts (1.2 ns at ss_cold) tripped before the OTA's balance,
  with O still in its mirror's triode region: a systematic offset of -9 to -34 mV that grew at
  ff_hot, which the delay past VREF hides. A cut is now judged with its DC trip point at every
  corner beside its delay.
The one-stage symmetric OTA, the fastest found (1.42 ns at ss_cold with a 2 um^2 pair), has
15 mV of offset (1 sigma). Current is budgeted at tt (the power limit's corner); at ff_hot it
follows IB to 40 uA.

**Delay mismatch.** `benches/comp_mc.sp`, 30 samples at tt, both comparators on the real bias:
the part of the delay difference not explained by the offsets is 27 ps (1 sigma), 81 ps at
3 sigma, against 42 ps for a pair (30 ps each). With an ideal 5 uA bias the comparator alone
gives 8.8 ps (1 sigma, device-by-device sensitivity at 40 mV/ns); the rest is the bias block's
IB_CMPA/IB_CMPB mismatch: the delay moves 6.7 ps per 1% of IB.
