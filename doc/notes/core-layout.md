# Drawn core (ovf_core)

The core is drawn by one gdstk script, `layout/core.py`, which writes `build/gds/ovf_core.gds`
(top cell `ovf_core`, 296.4 x 261.5 um, 77 498 um^2, each comparator 70.4 x 28.5 um). Every
device is drawn from the kit's layers by small functions in that script. You rebuild and check it with:

    python3 layout/core.py                       # the GDS, and a check for shorts between nets
    signoff run signoff/oveflux_core.toml        # DRC, LVS, extraction, the core bench, the fault
    signoff extract signoff/oveflux_core.toml ovf_core   # the match alone, in seconds
    python3 layout/plot.py                       # doc/core_layout.png from the built GDS

## Floor plan

The ramp pair sits on the core's axis with the MIM array above it and one comparator on each
side. Comparator B is comparator A mirrored about the axis, and every ramp net of side A is the
mirror image of its side B net, so the two ramp routes are equal.

| part | devices | drawn as |
|---|---|---|
| mirror units XMA1-4, XMB1-4 | pfet_01v8_lvt 60/10 | 2 fingers of W=30 L=10 each, rows `D A B A B D` and `D B A B A D` (D: dummy unit, all terminals on VDD) |
| mirror diodes XMA0, XMB0 | pfet_01v8_lvt 120/20 | 4 devices of W=30 L=20 each, rows `D A A B B D` and `D B B A A D` |
| cascodes XCA1, XCB1 / XCA0, XCB0 | pfet_01v8_lvt 80/0.5, 20/0.5 | 4 fingers of W=20 under each ramp's exit / 1 finger |
| bias XPBC, XNB, XNBM | | one finger each |
| reset XSA, XSB | nfet_01v8 2/0.15 | a row of their own between the cascodes and the MIM array |
| ramp capacitors | cap_mim_m3_1 11.25 x 11.25 um | `A B B A` over `B A A B` in a ring of 16 dummies (both plates on VSS) |
| comparator loads XR1, XR2 | res_high_po_0p35 l=55 | straight, the kit's layer set (poly, poly resistor marker 66/13, rpm, psdm, npc, 2 um contact slots) |

All PMOS of the ramp pair share one n-well inside an n-tap ring on VDD, with tap columns between
the devices of a row so that no diffusion is more than 15 um from a tap. The NMOS groups sit in
p-tap rings on VSS, which is the only net on the substrate. The ramp capacitors' bottom plate is
one met3 sheet on VSS. Their top plates are wired on met5, one strip a side in each active row,
and the strips join in columns of equal length at the array's two sides.

Each transistor's source and drain columns run down on met1 to a met2 strap of their net below
the row, and the gates run up to straps above it. A strap ends at its last via or at its net's
met3 trunk. Trunks run vertically across the rows, and met4 joins the blocks (ramps, VDD, VSS).
Ports are labelled on met3 in the top cell.

### Comparator

The comparator is drawn around its slow nets (X1, X2, O, YA, Y, Z). From the bottom of its p-tap
ring:

| row | devices | note |
|---|---|---|
| bias | XNX, XNB, XNT2, XNT1, XNBL2, XM2, XM1, XNBL1 | input pair and bleeds next to the ramp input |
| loads | XR1, XR2 | X ends right under the cascodes' drain columns |
| core NMOS | XI2N, XI1N, XNC, XMB, XMA, XMC1, XMC2, XNY1, XNY2 | drawn upside down: X gates face the resistors, the slow drains face the PMOS |
| PMOS (n-well) | XPX, XPY, XI2P, XI1P, XPC, XPB, XPA | XPB and XPA right above XMB and XMA, the rest packed to their left |

Three things keep the slow nets short:

- A device whose gate and drain nets both belong to the gap between the core NMOS row and the
  PMOS row has its gate contacted below the diffusion, in the 1 um gap beside it, and strapped
  with the drains. Its supply column then goes to a strap on the far side of the row, as do the
  taps of these rows, so that no supply strap runs along the gap. The two cascodes take their
  drains (X1, X2) and sources (D1, D2) to the resistor side the same way.
- Each slow net's pins sit side by side: the next stage's gate contact is in the gap next to the
  drain column that drives it. Straps in these rows are packed (nets whose straps do not overlap
  share a level), 0.28 um wide at a 0.6 um pitch.
- The met3 trunks of the slow nets are 0.3 um wide and only cross the gap between the two rows,
  about 4 um. XNC's and XNY2's sources go straight up into the p-tap ring.

## Results

Run `signoff run signoff/oveflux_core.toml` (report in `build/signoff/oveflux_core/report.json`):
SIGNOFF PASS. DRC finds no violation in the kit's KLayout deck or in Magic's full rules, and LVS
matches 79 devices and 12 ports after the dummies are dropped. The C-only extraction holds
4250 fF of wiring. The planted fault `mim_top_via` (one RAMPA unit without its via3 cuts) is
caught by LVS.

The bench `benches/core_offset.sp` (bench `core`) feeds the mirrors 10 uA x (1 +- 0.005) and the
bias inputs 5 uA each, runs both splits and interpolates the split at which CA and CB rise
together. It takes 0.33 CPU minutes at tt. The schematic column is `signoff sim
signoff/oveflux_core.toml core --corner X --schematic`.

| corner | offset (mT), extracted | offset (mT), schematic | crossing after reset (ns), extracted | schematic |
|---|---|---|---|---|
| tt | -0.0044 | 0 | 25.5 | 23.4 |
| ss_cold | -0.0033 | 0 | 28.3 | 26.2 |
| ff_hot | -0.0056 | 0 | 22.9 | 20.7 |

The row allows +-1.5 mT. The comparator delay is measured with `dev/core_delay.sp` (bench
`cdelay` of `dev/layout2.toml`, the core bench's deck with the ramps probed): the time from
RAMPA reaching VREF (0.8 V) to CA reaching 0.9 V, from `signoff sim dev/layout2.toml cdelay
--corner X`, with `--schematic` for the schematic column.

| corner | comparator delay (ns), extracted | schematic | ramp to 0.8 V after reset (ns), extracted | schematic |
|---|---|---|---|---|
| tt | 2.01 | 1.49 | 23.3 | 21.8 |
| ss_cold | 2.04 | 1.50 | 26.1 | 24.6 |
| ff_hot | 1.94 | 1.44 | 20.8 | 19.2 |

Wiring of comparator A's inner nets in the extracted netlist of the sign-off run (comparator B
is its mirror image and carries the same):

| net | X1 | X2 | O | YA | Y | Z | D1 | D2 | CA |
|---|---|---|---|---|---|---|---|---|---|
| wiring (fF) | 2.8 | 3.3 | 1.7 | 2.0 | 2.3 | 2.6 | 5.8 | 7.2 | 4.5 |

Each ramp net carries 126 fF of wiring (the schematic's estimate was 10 fF), of which 28 fF
couples RAMPA to RAMPB, because a side's met5 strip crosses two plates of the other side in each
row and A and B plates are neighbours in the array. The comparator's extra delay is still its
wiring: without any of it the extracted delay at tt is 1.48 ns, and taking out the wiring of O
alone saves 0.18 ns, that of Y 0.14 ns, that of X1 and X2 together 0.16 ns. What is left is
mostly the drain columns, the gate contacts and the step through the two guard rings between the
core NMOS row and the PMOS row. Note that the converter's full-scale count and its pulse timing
will move with the drawn core, so its own runs must be repeated on this netlist.

## Design failures

**Long comparator nets.** The comparator was first drawn as three rows of the ramp's kind (bias,
NMOS, PMOS, with the resistors below all three), 70 x 66 um. At tt its delay was 4.1 ns on the
extracted core against 1.5 ns on the schematic, and its slow nets carried 8 to 16 fF each (X1 12.7,
X2 14.2, O 7.9, YA 11.2, Y 16.1). Each strap had a level of its own, the straps of a net that was
both a drain and a gate in a row ran across all its vias, every trunk from the NMOS to the PMOS
row crossed both rows and their strap stacks, and Y ran from the bias row to the PMOS row. The
comparator was redrawn as described above, which gave 2.01 ns. Packing the rows and putting the
PMOS above their NMOS partners alone gave 2.70 ns, because the trunks still crossed the PMOS row to
its gates. Gates contacted beside the device gave 2.31 ns, supplies and taps on the far side and
the cascodes' X and D columns towards the resistors 2.19 ns, and the thin straps and trunks, the
tighter strap pitch and the smaller ring gap the rest. An IB trunk placed between the OTA pair and
the Y sink was tried and put back: O gained 0.4 fF from it (2.09 ns).

**Met3 notch.** With 0.3 um trunks, two via2 landings of one trunk 0.2 um apart (a strap and a
ring tie) left a notch that both DRC decks flag as met3 spacing (m3.2). A thin trunk now fills
between landings less than 0.75 um apart.

**Full-width straps.** The first drawing ran every strap across its whole block. At tt the
crossing came 37.9 ns after reset, the comparator delay was 13 ns, each ramp carried 196 fF of
wiring and the comparator's inner nets 30 to 56 fF. The offset was already small (0.18 mT at tt,
0.18 at ss_cold, 0.21 at ff_hot). Each strap now ends at its last via or its trunk, each
comparator trunk is placed next to its vias, the comparator's input rows sit next to the ramp and
the resistors' X ends, the cascodes sit under the MIM exits and the reset switches moved up
beside them. A wider strap pitch (1.2 um) was tried afterwards and gave 4.4 ns of comparator
delay against 4.1 ns, because the rows and trunks grew, so it was not kept.

**Latch-up distance.** Magic reported 58 p-diffusion points more than 15 um from an n-tap (LU.3)
and 14 n-diffusion points from a p-tap (LU.2), because the rings alone were too far from the
30 um mirror devices. Tap columns now go between devices wherever two taps would be more than
28 um apart, and the diodes are drawn as single-finger devices of 20.6 um.

**Resistor contacts.** The outermost mcon of each resistor contact lay outside its met1 (m1.4).
The mcons now sit inside the met1 by the kit's margin.

**Small met3.** A trunk that met a single strap, and the lone via2 pads at the resistors' VDD ends,
were under the 0.24 um^2 minimum area (m3.6). Trunks are now at least 0.6 um long, and the VDD
ends reach their trunk on met2.

**Ramp asymmetry.** With the shorter straps, RAMPB carried 1.2 fF more wiring than RAMPA (offset
+0.0076 mT at tt). Making the two met5 exit columns of the array equal in length left 2.7 fF. The
cause was the cascode row, which gave its straps levels in order of appearance, so RAMPB's strap
sat eight levels below RAMPA's and its drain columns crossed more straps. The A and B nets of that
row now share levels, and the two ramps agree within 0.1 fF (-0.0036 mT at tt).

**Bench.** ngspice does not expand `{vdd/2}` inside `.control`, so the first measures found
nothing. The deck now reads VDD from the run, and after `reset` it reads the first split's results
as `tran1.*`.
