# Standby current with EN low

## Seen

`benches/standby.sp` holds `ovf_top` in standby (EN low, CLK running at 1 MHz) and averages the
VDD current over eight clock periods. The first run gave 7.87 uA at tt, against a budget of about
0.1 uA.

## Cause

`ovf_amp` had no power-down. With EN_A low the bias block stops IB, but VCM then floats and the
PMOS loads leave N1A and N1B near 1.31 V. The output devices M2A and M2B stay on and hold OUTP and
OUTN near 1.01 V, so current flows from VDD into the CMFB divider (CMS to VSS through RB1 to RB7)
and through Rf and Rin into the sensor, 2.8 uA a sensor pin.

## Fix

`ovf_amp` has an enable port EN (active high, last in the port list), and `ip/analog.sp` drives it
from EN_A. Two minimum pfet_01v8 devices, XPDA and XPDB, pull N1A and N1B to VDD while EN is low,
which turns M2A and M2B off. Nothing else in the amplifier needs a switch.

- VCM and CD2 reach VSS only through the CMFB tail, which is off with IB.
- The outputs float near the sensor's common mode (0.86 V). The sensor then sees Rin, Rf and the
  CMFB divider, about 1 uA a pin. A pull-down would draw 22 uA a pin from the sensor and would
  restart the amplifier from 0 V.
- The transconductor's pair sees 0.86 V on its gates, but its tail is off with IR_GM.

The amplifier benches tie EN to their supply, and `benches/noise.sp` ties it to its bias enable.
If you instantiate `ovf_amp` yourself, connect EN to the same enable as the bias block.

## Results

You can repeat the runs with `signoff sim signoff/oveflux.toml standby --corner C` from the
repository root. They ran on the working tree on top of commit 91390c7, with every block on its
schematic and the core (ramp pair and comparators) on its extracted netlist. One run takes 14 s of
CPU at tt on one thread.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| standby_ua before the fix (uA) | 7.87 | | |
| standby_ua after the fix (uA) | 0.036 | 0.015 | 2.39 |

No DC path from VDD remains. The split below comes from a copy of the same runs with a 0 V source
in each block's supply (its ff_hot total reads 2.44 uA).

| share of the standby current | tt | ss_cold | ff_hot |
|---|---|---|---|
| controller's CLK input buffer, switching at 1 MHz (nA) | 15 | 13 | 28 |
| pulse-shrinking loop (nA) | 12 | 0.1 | 1396 |
| pulse former and counter (nA) | 4.3 | 0.1 | 784 |
| core (nA) | 3.8 | 2.1 | 126 |
| amplifier and bias block (nA) | 0.4 | 0.1 | 108 |

At tt and ss_cold the largest share is the clock buffer, because the bench keeps CLK running. If
your host stops CLK in standby, that share goes. Everything else is the leakage of off devices,
and at ff_hot (85 C) it grows to 2.4 uA. About 0.58 uA of it flows through the loop's XQAH, an off
pfet_01v8_lvt that rests between SA (held at VDD) and HA (held low). Most of the rest comes from
the off pfet_01v8_lvt devices of the delay stages in the loop and the pulse former, about 67 nA
each at ff_hot, and from the counter's flip-flops. In the core, the ramp mirrors copy the
transconductor's leakage into the reset switches, 31 nA a side at ff_hot.

## Amplifier after the change

The switches add under 1 fF to N1A and N1B.

| figure (tt, schematic) | before | after | bench |
|---|---|---|---|
| PM differential, gain 1 / 10 (deg) | 77.4 / 85.2 | 77.4 / 85.2 | loopgain |
| PM CMFB, gain 1 / 10 (deg) | 77.5 / 76.1 | 77.5 / 76.1 | loopgain |
| ref_startup at 1.62 / 1.98 V (us) | 1.15 / 1.00 | 1.15 / 1.00 | startup |
| supply current (uA) | 65.5 | 65.5 | amp_dc |
| gain, RANGE low / high | 0.994 / 9.90 | 0.994 / 9.90 | amp_dc |
| output CM, gain 1 / 10 (V) | 1.040 / 1.039 | 1.040 / 1.039 | amp_dc |

The before column is the README's sign-off run of b3c7dec and `amp-design.md`. The after column
ran on the same working tree as the standby figures, loopgain and startup from
`signoff/oveflux.toml` and amp_dc from a copy of it with only that bench (`dev/amp_dev.toml`).
`benches/amp_startup.sp` still brings the outputs to 1.04 V in both gains at tt, ss_cold and
ff_hot. A copy of the standby deck with EN rising at 4 us brings the output CM back above 1.0 V
within 1.0, 2.1 and 0.55 us of EN_A at tt, ss_cold and ff_hot. The outputs first dip (to 0.22 V at
ss_cold) as the sinks start before M2, and the CMFB then lifts them without a latch.
`signoff sim benches/design.toml en_start --corner tt` still sees exactly one PULSE_N fall in each
counting window and none outside them, with the first VALID at 121.5 us.
