# Pulse-shrinking loop: dead zone and settling take most of the loop (60-transistor loop)

## Failure

A loop of few, slow stages has a dead zone and a non-linear region that are several stage delays
wide, and with 14 delay stages (the 60-transistor budget, design review B1) these are a large part
of the loop delay. Measured on ip/tdc_loop.sp (benches/tdc.sp, tdc_fs.sp, tdc_trial.sp;
reltol 1e-5):

| corner | loop delay | dW | dead zone (count line at zero) | 205 dW |
|---|---|---|---|---|
| tt | 17.28 ns | 31.8 ps | 4.48 ns | 6.52 ns |
| ss_cold | 25.69 ns | 52.0 ps | 6.09 ns | 10.66 ns |
| ff_hot | 12.44 ns | 23.4 ps | 3.45 ns | 4.80 ns |

The shrink per pass is flat (within 0.5 ps, the count line's middle point within half a count)
for pulses from about 0.35 to 0.57 loop delays; below about 0.35 loop delays it rises (the same
loop with 4.5 um MIMs, 11.3 ns of loop delay, tt, pass by pass: 29.3 +- 0.4 ps from 6.6 ns down to
4.3 ns, 32 ps at 4.0 ns, 34 at 3.6, 44 at 3.3, 160 at 2.4, and the pulse dies near 2.2 ns).
A pulse's complement (the gap before its leading edge comes round again) obeys the same law,
so a pulse longer than the loop delay less about one dead zone latches.

What the converter needs at tt: the full-scale pulse entering the loop is the dead zone plus
205 dW = 11.0 ns; the pedestal delta (ip/pulse.sp, 6.1 ns at tt, 1.4x the dead zone) takes 51
counts of the 205, leaving 154 for the field; twice full scale enters as 6.1 + 2 x 4.9 = 15.9 ns,
which is more than the 17.3 ns loop can hold: pulses of 12.98 ns still count and come to rest,
pulses of 13.23 ns latch (the 4.1 ns gap dies). So fields above about 1.4 full scale latch
(LOOP_ACT, saturation in the controller) instead of counting. With the trial's rule
(loop >= 2.2 x 205 dW, no pedestal) the loop passes at every corner (2.65 tt, 3.28 ss_cold with a
1.2x pulse, 2.25 ff_hot with 0.85x), but the rule leaves out the pedestal and the gap that must
survive.

## Cause

Everything scales with the stage delay t_d: the dead zone is about 3.7 t_d (a pulse narrower than a
few stage transitions never reaches the next threshold), the settling region about 5 t_d (a node
that has not reached its rail when the trailing edge comes shifts that edge), and the loop delay
is 14 t_d plus the fast gates. So the share of the loop left for the field range does not depend on
the stage size or on dW, only on the number of stages: with 14 it is well under half. Slower or
faster stages, or a smaller dW, move every figure together. MIM-loaded stages, whose edges ramp
at a near-constant current, settle in fewer stage delays than self-loaded long-channel ones (open
chains at tt, width change a stage pair: nfet 0.42/0.15 into 72 fF 0.03 ps at a pulse of 4.7 t_d;
nfet 0.42/0.5 into 18 fF 0.13 ps at 4.6 t_d; self-loaded nfet 0.42/1.5, pfet_01v8_lvt 1.1/1.5
1.2 ps at 5.1 t_d and 0.2 ps at 6.3 t_d), which is why the loop uses them, but that is not
enough.

## Fix (not done: needs the transistor budget changed)

More, faster delay stages. Measured once, outside the committed netlist, with the same mirrored
loop and 19 stages a half (38 stages: nfet 0.42/0.5, pfet_01v8_lvt 1.0/0.5 into 3 x 3 um MIM,
108 transistors) at tt, loop alone: loop delay 16.74 ns, dW 30.5 ps flat (30.2-30.8 over every
ten passes) from 12.5 ns down to 2.9 ns, dead zone 1.67 ns (count line at zero), pulses die near
1.4 ns. Twice full scale with a pedestal of 2 dead zones then enters at 3.3 + 2 x 4.6 = 12.5 ns,
inside the linear range and well under the loop delay, and the whole field range is linear; the
field share of a 205-count full scale is 150 counts with a 2x pedestal, 178 with 1.5x (the linear
range reaches 1.74 dead zones). Simulation time: 208 passes in 103 s against 37 s for the 14-stage
loop in the same harness (loop alone, reltol 1e-5, one thread), about 2.8x.

Until then the converter can run with this loop: full scale counts (205 at tt with the ramp
chosen for it), fields beyond about 1.4 full scale saturate, and the field share of the code is
about 154 counts.

Simulation accuracy: reltol 1e-4 undercounts by 4 counts in 77 (5%: the timing error accumulates
over the passes); 3e-5 by 2; 1e-5 and 1e-6 agree. The loop's benches set reltol=1e-5, and so must
any bench that counts passes.
