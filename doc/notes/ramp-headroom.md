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
