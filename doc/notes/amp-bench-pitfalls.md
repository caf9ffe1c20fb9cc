# ovf_amp benches: two measurement slips met while designing

## Switch R_on from DC current over voltage
Seen: the gates' R_on computed in place as (voltage across the gate)/(current in its resistor)
over a sensor-CM sweep read 250 Ohm at tt and 1015 Ohm at ss_cold, four to seven times the
expected value. Cause: the current in each arm, (V_sensor - V_VG)/20 kOhm, passes through zero
where the sensor CM meets the virtual ground's, and the ratio of two near-zero numbers is noise.
Fix: benches/amp_dc.sp takes R_on = 1/(gds_n + gds_p) of the gate's two devices at each sweep
point (154 Ohm worst at ss_cold).

## Settling at the default transient tolerance
Seen: amp_settle gave 10.3 us at ff, 1.62 V, 85 C against 3.7 us at ff_hot; the waveform showed
steps of 50-120 uV long after the edge. Cause: reltol = 1e-3 lets each 1.04 V output wander by far
more than the 100 uV band being measured. Fix: .options reltol=1e-5 vntol=1e-8 in that bench (run
time 2.0 -> 2.5 s); both corners then settle in 3.7 us. amp_dc and amp_offset use reltol=1e-6 for
their sub-millivolt operating-point figures.
