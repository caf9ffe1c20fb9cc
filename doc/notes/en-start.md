# EN start-up: no PULSE_N edge reaches the loop outside its conversion pulse

`benches/en_start.sp` powers the whole converter up from 0 V (supply, VREF and sensor over the
first microsecond), raises EN at 2.2 us through its 1 kOhm bench source, and runs until the first
VALID. The controller runs in ngspice through d_cosim and starts from its own reset, without the
conv benches' `+ovf_running` start state. Its release passes the synchroniser at the CLK edges of
2.5 and 3.5 us (EN_A and the bias start at 3.5 us), and frame k starts at 3.5 + 50k us. TDC_EN is
high from 4.5 + 50k to 20.5 + 50k us, and frame 2 gives the first VALID at 121.5 us. The field is
zero, on the 10 mT range.

Every falling edge of PULSE_N (at VDD/2) is counted inside the counting windows (TDC_EN above
VDD/2) or outside them. The bench also reports the lowest level PULSE_N reaches inside the windows
away from the conversion pulses, and outside the windows once the supply is up, so a dip that
stops short of VDD/2 shows too.

## Results

Run with `signoff sim benches/design.toml en_start --corner C` (schematic). The last column is
the netlist's own 14-stage inverter loop, with the first cut's transconductor and ramp mirrors.
The first two columns ran with the RC-timed loop and pedestal of `tdc-span.md`, which were not
adopted; they show the same behaviour at two corners.

| figure | tt, RC-timed loop | ff_hot, RC-timed loop | tt, inverter loop |
|---|---|---|---|
| PULSE_N falls inside the window, frames 0 / 1 / 2 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |
| PULSE_N falls outside the windows (falls_out) | 0 | 0 | 0 |
| falls beyond one a window (extra_in) | 0 | 0 | 0 |
| conversion pulse width, frames 0 / 1 / 2 (ns) | 5.24 / 5.24 / 5.30 | 4.02 / 4.02 / 4.00 | 6.14 / 6.14 / 6.20 |
| conversion pulse fall, frame 0 (us) | 5.528 | 5.522 | 5.528 |
| lowest PULSE_N inside the windows, off the pulses (V) | 1.80 | 1.98 | 1.80 |
| lowest PULSE_N outside the windows, supply up (V) | 1.75 | 1.92 | 1.75 |
| VALID before frame 2 (V, highest) | 0.000 | 0.000 | 0.000 |
| first VALID (us) | 121.5 | 121.5 | 121.5 |
| first code at zero field | 35 | 42 | 52 |
| CPU time (minutes, one thread) | 13.5 | 14.1 | 9.1 |

Every counting window holds exactly one falling edge of PULSE_N, its own conversion pulse, which
falls 27 ns after RAMP_RST is released, so no start-up glitch reaches the loop. Outside the
windows PULSE_N dips by 50 mV as the bias starts (3.59 us) and again at cycle 19 of each frame as
the ramps are reset, while TDC_EN holds the loop at rest. The first two frames give no VALID, and
the first code is the pedestal's zero-field count. The conversion pulse already has its final
width in frame 0, 2 us after the bias starts.

The 1.47 ns fall that the first cut's conv decks saw 47 ns into their runs does not occur in a
real EN start-up. Those decks start the analog part from its operating point with the controller
in its bench start state, and that start was not examined here.

The inverter-loop run printed its lowest levels before the outside-window figure was limited to
the time after the supply ramp; the values above come from its saved waveforms, analysed again
with the bench's final measures. An earlier ff_hot run (01:27) printed the same figures as the
02:20 run.

## Pass criteria

Every counting window must hold exactly one falling edge, its own conversion pulse
(extra_in = 0). pulse_min_in_v and pulse_min_out_v catch dips that stop short of VDD/2. The bench
takes 13.5 CPU minutes at tt on one thread.
