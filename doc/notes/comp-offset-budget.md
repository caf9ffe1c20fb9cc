# Comparator: the 4 mV offset budget does not fit 30 uA, 1.5 ns and a 10 fF gate

**Seen.** With the kit's mismatch switched on (seeded samples of a DC trip-point sweep), the cut
before this one had an offset near 8 mV (1 sigma, 10 samples), and a one-stage symmetric OTA
that met the 1.5 ns delay with an 8 um^2 input pair had 15 mV (1 sigma, 20 samples): both far from the budget's 4 mV at
3 sigma (1.33 mV, 1 sigma).

**Cause.** The kit's only mismatch term is Vth (`models_global.spice`): A_VT = 5.46 mV.um for
nfet_01v8_lvt and 10.9 mV.um for pfet_01v8_lvt. The pair alone needs
sqrt(2) x 5.46 mV.um / sqrt(WL) <= 1.33 mV, WL >= 34 um^2 per device: about 190 fF of gate on the ramp node, against the 10 fF first assumed. Every PMOS
that carries signal current at the pair's current (diode loads, mirrors) adds
sigma(Vth) x (gm/ID)_load / (gm/ID)_pair, which at the 0.35-1 um^2 a fast node allows is 5-7 mV
each. A large input pair is also slow: its channel charge, drawn through the drain as the gate
ramps, delays the differential current by about C_gate/(3 gm), 0.24 ns for 12 um^2 at 6.5 uA.

**Fix.** The new cut (ip/comp.sp) keeps PMOS out of the first stage: a resistor-loaded,
cascoded preamplifier (gain about 6) ahead of a small five-transistor OTA, bias mirrors at L=4.
`benches/comp_mc.sp`, 30 samples at tt (`signoff sim benches/design.toml comp_mc --samples 30`):
offset 2.7 and 3.2 mV (1 sigma) for the two comparators, 8.0 and 9.7 mV at 3 sigma; their
difference 12.5 mV at 3 sigma, with 12 um^2 a pair device and 0.11 pF more on the ramp node.
What that costs the converter: 12.5 mV over the ramp's 40 mV/ns is 310 ps, 0.68 mT on the
10 mT range (4.6 ns full-scale pulse); with the other budgeted offset terms (0.64 mT
root-sum-square) about 0.93 mT against the locked 1.5 mT. The budget row
should move to 10 mV (3 sigma), or the ramp node must take a 35 um^2 pair and the delay budget
must give.
