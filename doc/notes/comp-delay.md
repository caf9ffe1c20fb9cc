# Comparator: delay 3.1 ns against a 1.5 ns budget

**Seen (first cut).** `benches/ramp_comp.sp` (schematic, transconductor + ramp pair + both
comparators with the bias, +100 mV at the transconductor): the comparator's output rose 3.1 ns
(tt), 3.7 ns (ss_cold) and 2.7 ns (ff_hot) after its ramp passed VREF, against the 1.5 ns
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

**Sizes of the present comparator (ip/comp.sp).** Every NMOS mirror is a width ratio of the IB
diode (W=8 L=4, W/L 2, 0.625 uA/um, gm/ID 16 from gmid_nfet_01v8_lvt_L2.0) at L=4. Its 32 um^2
keep the diode's own Vth error, which moves every current of one comparator against the other's,
near 1 % of current (6 ps of delay).

| device | size | point | why |
|---|---|---|---|
| preamplifier tail | 2.6 units | 13.3 uA at tt, 9.2 uA at ss_cold's 3.55 uA IB | tail at 0.25 V (tt) and 0.2 V (ss_cold) with VREF at 0.8 V |
| input pair | 12/1 | 0.54 uA/um, gm/ID 19 (tt) and 23 (ss_cold), gm about 125 uS (gmid_nfet_01v8_lvt_L1.0) | sigma(dVth) = 5.46 mV um x sqrt(2/12) = 2.2 mV |
| cascodes | 2/0.15 | 3.3 uA/um, gm/ID 20, fT 16 GHz | keep the pair's drain and Miller capacitance off the resistor nodes; D1/D2 near 0.53 V |
| bleeds | 0.06 unit (0.3 uA) | - | hold the cascode sources at their level while the ramp is low |
| loads | res_high_po_0p35 l=55, about 51 kOhm | X at 1.46 V balanced (tt) | gain gm x R about 6; 19 um^2 each, 0.5 % (1 sigma) gives 0.2 mV at the input |
| cascode gate | 0.2 unit (1 uA) into PX, mirrored into two stacked NMOS diodes; PX, PY W=1 L=4 (1 uA/um, gm/ID 9) | VCN about 1.2 V (tt), 1.3 V (ss_cold) | tracks the NMOS VGS as the pair's tail does; a PMOS-referenced VCN left the pair in triode at ss_cold |
| OTA | tail 1.6 units (8.2 uA); pair W=1 L=0.5 (4 uA/um, gm/ID 14, fT 3.6 GHz); mirror W=1 L=0.5 (gm/ID 7) | O rests at VDD and falls as the ramp passes VREF | the preamplifier's +-0.7 V swing switches it fully; small devices keep O and YA near 5 fF, and their 7.7 and 15 mV Vth errors reach the input divided by the preamplifier's gain (about 1 mV each) |
| common source | PC a copy of PB; sink 0.12 unit (0.6 uA) | systematic offset -1.7 mV (tt), -1.1 (ss_cold), -6.4 (ff_hot) | PC carries T2/2 when O reaches the OTA's balance, so Y trips just before it; a weaker sink or a stronger PC trips earlier, with O still in PB's triode region, and the offset then grows at ff_hot (PC's low Vth); the sink also holds Y low against PC's leakage at ff_hot |
| first inverter | lvt NMOS W=1 against a 0.42 um PMOS | trip near 0.45 V | Y need not rise to mid-supply |
| output inverter | 2/1 | 57 ps 10-90 % rise into the pulse former's gate and 5 fF (tt) | - |

The pair's gate raises the ramp node's capacitance from 1.03 to 1.15 pF (benches/ramp_comp.sp,
cnode_pf at tt), and the full-scale slope falls from 40.7 to 37 mV/ns. Its channel charge, drawn
through the drain as the gate ramps, costs about 0.24 ns of delay. The comparator has no
hysteresis and takes 28.7 uA at tt, 29.3 uA with OUT high (benches/comp_ramp.sp).

Each comparator has its own 20 kOhm / 4 pF VREF branch in ovf_analog, and the CMFB has a third.
A comparator's kick of about 10 fC moves its own branch 2.5 mV and reaches the others filtered.

**The comparator benches.**

- **comp_mc** measures the offset and delay of both comparators on the real bias block, for
  mismatch runs (`signoff sim ... --samples 30`). Each comparator sees its own ramp (a 40 mV/ns
  source through 1 kOhm into 1 pF, about the full-scale ramp at tt) and its own VREF branch. It
  prints each comparator's DC offset (the trip point of a slow DC sweep less 0.8 V), its delay
  past the ramp's VREF crossing, the part of that delay not explained by the offset
  (dyn = dly - vos/slope), and the differences between the two comparators. A sample takes about
  4 minutes at tt on one thread, most of it in the two fine DC sweeps. 30 samples took 59 minutes
  with -j 2.
- **comp_ramp** puts the comparator pair on the real ramp pair, transconductor and bias, at a set
  differential input (vdiff = 0.1 is full scale). The ramp and the two comparators are placed
  one by one, as in ovf_core, so that each comparator's supply and bias currents can be read. It
  prints each comparator's delay past its ramp's VREF crossing, the ramps' slopes there, the
  pulse at the comparator outputs and its error against the ramps' own crossing difference, the
  kick on each comparator's VREF branch, and the currents. It takes about 26 s a corner.
- **ramp_comp** runs the transconductor, the ramp pair and both comparators through ovf_core with
  the bias, with the transconductor's inputs driven from the bench at the amplifier's output CM
  of 1.0 V. It prints di/I, the supply current at rest, each side's crossing time after the reset
  release, the pulse (tB - tA), the ramp node's whole capacitance from its slope (K = 4) with
  the T0 it gives, and each comparator's delay past its ramp crossing. It also measures how far
  comparator A's trip moves comparator B's threshold: B's VREF branch at B's crossing, less A's
  own branch at A's crossing (vrb_kick_uv), and that as a shift of B's crossing time at B's
  slope (kick_ps). Each comparator's own input moves its branch as its ramp arrives, the same on
  both sides, so what A's trip adds on B's branch is the difference of the two.
