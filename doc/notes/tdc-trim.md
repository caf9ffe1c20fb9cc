# Loop: the shrink per pass and its trim

The shrink per pass dW now comes from a current that the host sets with TRIM[4:0], not from the
P-weakness of a driver. You find the code with the off-chip calibration
(`oveflux.calibrate.trim_for_full_scale`: a binary search for the code whose +FS count is nearest
205); the conv benches apply the mid code 16.

## Design

Each half's shrink edge is an RC fall. N2 high opens XDPN, and the shrink node (HA or HB) falls
through 34 kOhm of res_high_po into a 3.5 x 3.5 um MIM and XA's gate; the rise is a fast pfet.
Half A's falling edge is its trailing edge and half B's is its leading edge, so the two falls
cancel and the loop's own residue is -2 to -3 ps a pass. The trim DAC (five groups of 1 to 16
fingers of a 61 nA unit, copies of the 82-finger diode that takes the bias block's 5 uA VREF/R
current) speeds up HA's fall only. Half B carries the same DAC with its switches held off. A
cascode holds the units' drains, and the DAC current is steered into HA only while N2 is high
and A0 has not yet risen, and to VDD otherwise, so the units never leave saturation. XA reads
the fall at about VDD/2.

## Trim law

Design runs of the loop alone with the bias block (schematic, no mismatch, 8 ns pulse, reltol
1e-5, dW over passes 2-12):

| corner | code 0 | 15 | 16 | 17 | 31 | loop delay |
|---|---|---|---|---|---|---|
| tt | -2.4 ps | 29.9 | 32.0 | 34.1 | 63.6 | 19.10 ns |
| ss_cold | -3.3 | 44.1 | 49.2 | 52.1 | 96.5 | 28.49 |
| ff_hot | -3.0 | 22.4 | 23.3 | 25.1 | 47.5 | 13.82 |

A code step is 2.1 ps at tt (6.5 % of the mid code's dW), with no larger step at the MSB. At the
mid code dW is 1.54 and 0.73 times tt's at ss_cold and ff_hot, against 1.23 and 0.8 for the
ramps' R x C. The difference is the supply: the DAC current follows VREF/R, while the fall is
read at about half of VDD (1.62 V at ss_cold, 1.98 V at ff_hot). The first cut's loop sat at
the same place (31.8, 52.0 and 23.4 ps), so the corner counts stay where they were. `benches/tdc_trim.sp` (design bench, tt, a pulse of 0.45 loop delays) gave
-1.9, 33.2 and 64.9 ps at codes 0, 16 and 31.

## Mid code for a settled converter

Once the conv benches converted from a settled first frame (`doc/notes/conv-runs.md`), the mid
code counted 197 at +1 FS at tt instead of 209, below the top of the full-scale window where the
calibration's quantisation costs least. The loop's copy of the VREF/R current (XPLOOP in
`ip/bias.sp`) is now 0.96 of 5 uA, which scales the whole trim law by the same factor:
`benches/tdc_trim.sp` gives -1.9, 31.8 and 62.2 ps at codes 0, 16 and 31 (design run on the
working tree on top of commit 91390c7), 2.07 ps a code. The tables above are from before this
change.

dW at the mid code against the pulse width, same runs:

| corner | widths (ns) | dW (ps) |
|---|---|---|
| tt | 5, 6.5, 8, 10, 11.5 | 42.9, 33.2, 32.0, 33.3, 29.4 |
| ss_cold | 8, 10, 12.5, 15 | 49.2, 47.6, 49.2, 49.2 |
| ff_hot | 4, 5, 6.5, 8 | 30.5, 25.3, 24.2, 23.3 |

At tt dW stays within 2 % from 6.5 to 10 ns. Below about 0.3 loop delays it rises as before
(tdc-settling.md).

## Failures on the way

- **Current-source edges.** A cascoded nfet source for each shrink edge turned off and on every
  pass and kicked its gate line. dW then fell from 129 to 20 ps between 5 and 11 ns pulses. With
  500 pF on the line it was flat, which showed the cause. The RC fall has no bias line.
- **The DAC's channel charge.** With the DAC wired straight to HA, or through a plain switch, its
  long units (L = 6.4) entered triode at rest and their channel charge loaded the next edge. The
  trim then changed dW by 120 to 290 ps at code 16 instead of about 30, and the effect rebuilt
  over tens of ns. The cascode and the steering to VDD fix it.
- **A switch that throttled the trim.** Standard pfet switches between HA and the DAC cut off as
  HA fell toward their threshold, so the trim's effect depended on the corner. The switches are
  lvt pfets.
- **The steering to VDD opened during the fall.** The VDD path was first a pfet gated by HA. It
  opened while HA fell through 1.1 V and pulled HA up through the DAC switches. It now waits for
  A1.
- **XA's threshold.** With XA at 0.42 VDD (nfet 0.84/0.3, pfet 1.68/0.3) it read the slow tail
  of the fall, where a small current moves the crossing most. dW at code 16 was then 1.8 times
  tt's at ss_cold and 2 times at ff_hot. XA now switches at 0.46-0.52 VDD.
- **Wide DAC devices.** Single devices of width 0.42 to 6.72 um made the step at the MSB three
  times the others (narrow-width effect). Fingers of 0.42 um, in the DAC and in its diode, give
  even steps.

## Over mismatch

The trim covers dW from -2 to 64 ps at tt. The delay stages' own spread is far wider (sigma about
150 to 250 ps), so most samples stay out of the trim's reach. That is open (tdc-mismatch.md).

## Netlist details (ip/tdc_loop.sp)

The loop follows "Magnetic-field-to-digital converter using PWM and TDC techniques" (Kuo, Chen
and Liu), section 2.3. Half B repeats half A gate for gate with the opposite pulse polarity, so
every skew common to both halves cancels. The shrink per pass is the trim current that speeds up
HA's RC fall and not HB's.

- Entry NAND: FB on the top of the stack, an nfet 0.84/0.15 pair (two in series act as one 0.42)
  and pfet 0.84/0.15. It is a fast gate (tens of ps), so its own skew is small, and its twin in
  half B cancels what is left (gmid_nfet_01v8_L0.15_tt: 422 uA/um at 1.8 V;
  gmid_pfet_01v8_L0.15_tt: 124 uA/um). The enable NAND has the same sizes, with N1 on top and
  TDC_EN below.
- The DAC units are W 0.42, L 6.4, one of XDD's 82 fingers each, and each group is switched by
  its TRIM bit into TA. XKA is lvt, so TA sits about 0.2 V up. It holds the units' drains still,
  and HA never sees their capacitance, which changes with the code. SA takes its current from HA
  only while N2 is high and A0 has not yet risen, and from VDD while N2 or A1 is low. The units'
  channel charge takes tens of ns to rebuild at 1 uA, and would make the shrink depend on the
  pulse width.
- XA (nfet 0.84, pfet 2.52 at L = 0.15) switches at 0.89 V at tt, 0.46-0.52 VDD at the corners.
- Delay stages: nfet 0.42/0.5 and pfet_01v8_lvt 1.0/0.5, about balanced at 1:2.4
  (gmid L0.5 tt: 196 uA/um N, 80 uA/um P lvt; inv_delay tt L=0.5 0.42/0.84: 222 ps at fan-out 1).
  Each output is loaded by a 5.8 x 5.8 um MIM (67 fF), for about 1.2 ns a stage.
- A7 carries a 0.75 x 0.75 um MIM that stands for FB's LOOP_ACT tap gate (0.126 um^2, about
  1.1 fF).
- The trim reference XDD takes IR, 5 uA of VREF/R from the bias block.
- CNT comes from two inverters on N2. The first is minimum, so the loop node sees about 1 fF, and
  the second is twice as wide to drive the counter's clock input and the wire. The same first
  inverter sits on N2B so that the halves stay twins. LOOP_ACT = NOT FB is a static level while
  the loop is latched (FB held low).

## The trim bench

`benches/tdc_trim.sp` has the loads and drivers of benches/tdc.sp, with the bias and TRIM pins
from benches/loop_fixture.inc. Run 1 (code 16, an 8 ns pulse) gives the loop delay. Runs 2-4
send a pulse of 0.45 loop delays at codes 0, 16 and 31, and the shrink per pass comes from the
widths at N2 on passes 2 and 9. It prints loop_ns, dw_c0_ps, dw_c16_ps, dw_c31_ps and step_ps
(the mean step from code 0 to 31). It takes about 45 CPU seconds at tt.
