# ovf_amp: a second operating point with the outputs near 0 V, and the CM loop's margin after the fix

## Seen
First cut: each side's PMOS load was two halves, one on a fixed bias (a PMOS diode fed by one IB
unit), one on the CMFB's VCM. At ss_cold with IB = 7.5 uA (the bias block gives 7.1 uA at ff_hot
and 3.5 uA at ss_cold) the DC operating point of benches/amp_dc.sp came out with both outputs at
0.056 V, VCM near VDD - |VTH| (the CMFB pair off), the pair's tail at 0.03 V and 3.3 uA in each
side: a supply current of 36 uA, and every AC figure of the run meaningless (loopgain found no
crossover in gain 1). A transient start-up from 0 V reached the right state; the DC solver did not.

## Cause
A positive common-mode loop that the CMFB cannot override once it saturates. With the outputs low,
gain 1 puts the virtual grounds at (0.9 V + V_out)/2, about 0.45 V: the pair's tail goes into
triode and the pair's current falls to the fixed load halves' current, so N1A/N1B stay high, M2
stays off and the sinks hold the outputs low. The CMFB sees CMS far below VRC and turns its
controlled halves fully off, but the fixed halves alone still balance the starved pair.

## Fix
All four load halves on VCM (no fixed share). A low output CM then turns every load off and the
pair pulls N1A/N1B down however little current it has, so the outputs always rise. The PB diode
and its IB unit went (5 uA saved). benches/amp_startup.sp ramps VDD and IB from 0 and shows the
outputs at 1.04 V in both gains at every corner run.

## Consequence, and its fix
The CM loop's transconductance doubled with the controlled share: PM_cm fell to 58.6 deg at ff_hot
(crossover 0.75 MHz against the VCM node's pole near 1.3 MHz: 4 load halves and 2 diode halves of
16 x 8 um on 5 uA). 10 kOhm of res_high_po in each source of the CMFB pair (1 + gm R = 2) halves the
CM crossover: PM_cm 71-73 deg at ff_hot, 76-78 deg at tt, 81-82 deg at ss_cold, for IB from 3.5 to
7.1 uA. The 50 mV across the resistors leaves the CMFB tail 0.17 V at ss_cold (88 mV above VDSAT,
the least saturation margin in the amplifier).
