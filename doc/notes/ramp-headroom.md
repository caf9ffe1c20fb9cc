# Ramp mirrors: headroom over corners

**Seen.** `benches/headroom.sp` (schematic, `signoff sim ... headroom --schematic`, +2 FS at the
transconductor, ramps held at 0.9 V): with the cascode bias from the beta-multiplier copy and a
W=2 bias diode, the mirror devices had 59 mV of VDS above VDSAT at tt and 24 mV at ss_cold, and
the input cascode was 34 mV into triode at ff_hot.

**Cause.** VCP came from a current (the beta multiplier's) that does not track the mirrors'
current (the VREF/R law's): 3.5 uA against 9.2 uA at ss_cold, 7.1 against 10.9 at ff_hot.

**Fix.** VCP now takes the VREF/R-law copy (IR_TDC, spare until now) and a narrower diode
(W=1.5): mirror margins 92 / 82 / 90 mV (input) and 104 / 80 / 123 mV (output) at tt / ss_cold /
ff_hot; transconductor pair 279 mV or more, sinks 125 mV or more.

**Open.** The input cascode is still 37 mV into triode at ff_hot (its VGS and the bias diode's
diverge at high temperature, where the units sit in weak inversion). The input device's VDS then
differs from the outputs' by about 30 mV, a mirror-ratio error of the order of 1% that is the same
on both sides (a gain term). A bias branch built from a replica of the unit device would track;
not done in this cut.
