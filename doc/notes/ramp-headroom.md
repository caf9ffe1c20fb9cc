# Ramp mirrors: headroom over corners

`benches/headroom.sp` (schematic, `signoff sim ... headroom --schematic`) sets +2 FS at the
transconductor and holds the ramps at 0.9 V. Each figure is the least VDS above VDSAT of either
side, in mV.

| stack | tt | ss_cold (1.62 V) | ff_hot |
|---|---|---|---|
| transconductor pair | 393 | 143 | 636 |
| transconductor sinks | 161 | 160 | 153 |
| mirror diode (XMA0, XMB0) | 96 | 87 | 95 |
| input cascode (XCA0, XCB0) | 255 | 517 | 21 |
| mirror output units | 101 | 80 | 115 |
| output cascode | 440 | 370 | 517 |
| unit gm/ID | 6.7 | 8.6 | 5.6 |
| DP (V) | 1.03 | 0.71 | 1.34 |

## First cut: bias current that did not track

**Seen.** With the cascode bias from the beta-multiplier copy and a W=2 bias diode, the mirror
devices had 59 mV of VDS above VDSAT at tt and 24 mV at ss_cold, and the input cascode was
34 mV into triode at ff_hot.

**Cause.** VCP came from a current (the beta multiplier's) that does not track the mirrors'
current (the VREF/R law's): 3.5 uA against 9.2 uA at ss_cold, 7.1 against 10.9 at ff_hot.

**Fix.** VCP takes the VREF/R-law copy (IR_TDC).

## Large units for offset: standard PMOS does not fit

**Seen.** For the offset rows the units were first made pfet_01v8 W=32 L=6 (192 um^2, 2.4 times
better matched for their area than the lvt device). At tt the diode needed 1.29 V of |VGS|, DP
sat at 0.51 V and the transconductor pair was 95 mV into triode. At 1.62 V and ss_cold it
cannot work.

**Fix.** The units are pfet_01v8_lvt W=60 L=10 (600 um^2) and the diodes W=120 L=20.

## Large units: VDSAT at ff_hot

**Seen.** At gm/ID 5.6 (ff_hot) the new units need 0.31 V of VDSAT. With the first cut's narrow
bias diode (now W=1 L=2) the units kept 190 mV or more, but the input cascode was 117 mV into
triode at ff_hot, since its VDS is the diode's |VGS| less the diode's own VDS.

**Fix.** The bias diode is W=2 L=2, which raises VCP and shares the margin: units 80 mV or more,
input cascode 21 mV at ff_hot (W=1.6 gave 112 and -22 mV). The input cascode in triode only
moves the diode's VDS against the outputs', a ratio error common to both sides, small with
L=10 units.

## Present sizes (ip/ramp.sp)

The crossing time is T0 = C_node x VREF/(K x I) with K = 4. C_node (MIM, comparator gate,
junctions and wire) is set from whole-converter runs for a full-scale count near 210 at tt: four
MIM units of 11.25 x 11.25 um a side (0.25 pF each at 2 fF/um^2) gave +-211 in conv10 (reltol
1e-4 with KLU), against +-204 with 11 x 11 um. The units are placed common-centroid with side B.

- Cascode bias: 5 uA into an NMOS diode, mirrored 1:1 to pull from a narrow PMOS diode.
  VCP = VDD - |VGS(W=2 L=2 at 5 uA)| leaves the mirror devices 80-115 mV of VDS above their
  VDSAT at +-2 FS, and the input cascode 21 mV at ff_hot, its least. W=1 left the units 190 mV
  but put that cascode 117 mV into triode at ff_hot, where the units' VDSAT reaches 0.31 V. The
  bias takes the VREF/R-law copy because it tracks the transconductor's tail current (the first
  cut above).
- Output units: pfet_01v8_lvt W=60 L=10 (600 um^2, sigma(Vth) 0.57 mV), 10 uA at 0.17 uA/um,
  gm/ID 6.7 (tt) and 8.6 (ss_cold), VDSAT 0.25 and 0.18 V. The diode is the same W/L at four
  times the area, because its Vth error moves all four outputs. It then weighs as much as the
  four units' own errors together, 0.27 % of current a side (1 sigma, tt).
- DP carries 4800 um^2 of gate. The mirror settles to 1 % in 1.3 us after a full-scale step at
  its input (15 ns with 20/1 units), well inside a 50 us frame.
- The output cascode is one W=80 device (four units' worth) at L=0.5, because its mismatch only
  moves VDS.
- The reset switch (W=2 L=0.15) holds the ramp within about 50 mV of VSS against 44 uA.

## The headroom bench

benches/headroom.sp holds the ramps at 0.9 V, above VREF and the top of their useful swing, and
sets one operating point at +2 FS. Side A then carries I + 2di and side B I - 2di, and each
figure is the lesser of the two sides, so -2 FS is the mirror image. The transconductor's
inputs sit at the amplifier's output CM (1.04 V at every corner in benches/amp_dc.sp) +- the
input. It prints the least margin of each stack and of all (min_margin_mv), the output unit's
gm/ID and VDSAT, DP and VCP. Run it with --schematic, because it reads device parameters by name.
