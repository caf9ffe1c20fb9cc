# Drawn core (ovf_core)

The core is drawn by one gdstk script, `layout/core.py`, which writes `build/gds/ovf_core.gds`
(top cell `ovf_core`, 296.4 x 261.5 um, 77 498 um^2). Every device is drawn from the kit's layers
by small functions in that script. You rebuild and check it with:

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

All PMOS share one n-well inside an n-tap ring on VDD, with tap columns between the devices of a
row so that no diffusion is more than 15 um from a tap. The NMOS groups sit in p-tap rings on VSS,
which is the only net on the substrate. The ramp capacitors' bottom plate is one met3 sheet on
VSS. Their top plates are wired on met5, one strip a side in each active row, and the strips join
in columns of equal length at the array's two sides.

Each transistor's source and drain columns run down on met1 to a met2 strap of their net below
the row, and the gates run up to straps above it. A strap ends at its last via or at its net's
met3 trunk. Trunks run vertically across the rows, and met4 joins the blocks (ramps, VDD, VSS).
Ports are labelled on met3 in the top cell.

## Results

Run `signoff run signoff/oveflux_core.toml` (report in `build/signoff/oveflux_core/report.json`):
SIGNOFF PASS. DRC finds no violation in the kit's KLayout deck or in Magic's full rules, and LVS
matches 79 devices and 12 ports after the dummies are dropped. The C-only extraction holds
4530 fF of wiring. The planted fault `mim_top_via` (one RAMPA unit without its via3 cuts) is
caught by LVS.

The bench `benches/core_offset.sp` (bench `core`) feeds the mirrors 10 uA x (1 +- 0.005) and the
bias inputs 5 uA each, runs both splits and interpolates the split at which CA and CB rise
together. It takes 0.33 CPU minutes at tt. The schematic column is `signoff sim
signoff/oveflux_core.toml core --corner X --schematic`.

| corner | offset (mT), extracted | offset (mT), schematic | crossing after reset (ns), extracted | schematic |
|---|---|---|---|---|
| tt | -0.0036 | 0 | 27.5 | 23.4 |
| ss_cold | -0.0026 | 0 | 30.5 | 26.2 |
| ff_hot | -0.0046 | 0 | 24.7 | 20.7 |

The row allows +-1.5 mT. The crossing is later on the layout for two reasons, measured at tt in a
copy of the bench's deck that probes the ramp (extracted against schematic):

| figure at tt | extracted | schematic |
|---|---|---|
| ramp node capacitance from the 0.3-0.6 V slope (pF) | 1.19 | 1.11 |
| ramp to 0.8 V after reset (ns) | 23.3 | 21.8 |
| comparator delay, ramp at 0.8 V to CA at 0.9 V (ns) | 4.1 | 1.5 |

Each ramp net carries 123 fF of wiring (the schematic's estimate was 10 fF), of which 28 fF
couples RAMPA to RAMPB, because a side's met5 strip crosses two plates of the other side in each
row and A and B plates are neighbours in the array. The
comparator's slow nodes (X1, X2, O, YA, Y) carry 8 to 16 fF of wiring each; removing the wiring
of any one of them from the extracted netlist saves 0.6 to 1.0 ns of the delay, and without any
of the comparator's wiring the delay is back at 1.5 ns. Note that the converter's full-scale count and its
pulse timing will move with the drawn core, so its own runs must be repeated on this netlist.

## Design failures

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
