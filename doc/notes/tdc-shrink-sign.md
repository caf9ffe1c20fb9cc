# Pulse-shrinking loop: the shrink changed sign over sf/fs (design review L3)

The mirrored halves below are still the loop's structure. The designed shrink itself no longer
comes from DP's P-weakness but from the trim current on half A's RC fall (tdc-trim.md).

## Failure

The first loops were one NAND-closed chain, as in the paper ("Magnetic-field-to-digital converter
using PWM and TDC techniques", section 2.3, Fig. 5): entry NAND, enable NAND, a P-weak driver into
the 2x inverter, then 20 uniform long-channel inverters (nfet 0.42/1.2, pfet_01v8_lvt 1.1/1.2).
With the shrink driver replaced by a balanced inverter (no designed shrink at all), the loop still
changed a 4 ns pulse by a large amount a pass, and the amount followed the corner
(tt 25, sf -40 C 113, fs -40 C -12, sf 85 C 73, fs 85 C -57, ss_cold 55, ff_hot 14 ps; positive
is shrink). Every designed shrink of 12-40 ps was swamped: fs at 85 C stretched pulses, so every
field would have saturated there.

## Cause

Inside a uniform chain, each inverter's rise/fall skew is cancelled by the next one (the pulse
polarity alternates), but the chain's skew is large and swings with the corner: +-180 ps a stage at
sf -40 C, +-240 ps at fs 85 C, against 9 ps at tt (the long-channel stages are about 0.6 ns). Where
the chain meets the fast gates of the loop (the NANDs read its slow edges at their own threshold; the
first chain stage gets fast edges from the 2x inverter; the last stage drives a lighter load) a part
of that skew is left unpaired, and that part is tens of ps. Loading FB like a chain node halved the
spread but left 70 ps; no choice of NAND or inverter sizes brought it under 35 ps.

## Fix

The loop is built as two identical halves in series, each "NAND, NAND, driver, 2x inverter, 7
delay stages", with half B's NANDs tied to VDD on their second input. The pulse enters half B with
the opposite polarity, and a gate's width change (trailing-edge delay minus leading-edge delay)
changes sign with the polarity, so every skew of half A is cancelled by its twin in half B at
every corner. The only difference between the halves is the driver: DP in half A is P-weak
(pull-down/pull-up 2.2-5.2 over the corners, benches/tdc_drive.sp), DN in half B is balanced with
the same gate area. Loads must match too: a first version had DP twice DN's gate area and the CNT
tap on N2 only, and the shrink fell to zero at -40 C (NAND2's skew times the load difference); with
equal gate areas, a copy of the CNT tap's first inverter on N2B and a small MIM on A7 for the
LOOP_ACT tap on FB, the residual with two balanced drivers is -3.4 to -0.4 ps over tt, ss_cold,
ff_hot and sf/fs at -40 and 85 C (pulses of 0.42 loop delays).

The designed shrink (DP against DN) is then 23.4-52.0 ps over those corners (count slope,
benches/tdc.sp). It grows with gate delay (52 ps at ss_cold, 23 at ff_hot), which keeps the
full-scale count inside the span at both ends: with the field part of full scale scaled by the
ramp's R*C (1.2x, 0.85x) and the pedestal and dead zone as measured, about 170 counts at ss_cold
and 219 at ff_hot for 205 at tt (estimate from the measured figures, not a converter run).

Cost: 8 transistors for half B's two NANDs and driver pair, out of the 60.
