# Noise: the loop's flicker noise takes the whole-chain estimate past 16 uT

**Seen.** The whole-chain estimate of `benches/noise.sp` (`noise.in_noise_uT`, the stretch row
noise_1mT, at most 16 uT rms on the +-1 mT range) reads 60 uT at tt, 72 uT at ss_cold and 52 uT at
ff_hot. Every part but the loop is small. The first cut's 0.39 uT held the amplifier and sensor
alone, over 10 Hz to 10 kHz.

Measured with `signoff sim signoff/oveflux.toml noise --corner C` (schematic, with the present
transconductor, ramp mirrors and comparator but the ramp capacitors before their last resizing;
the loop stage is the first cut's, as a replica in the deck). The sign-off run of commit b4652f9,
with the final ramp capacitors, gave in_noise_uT = 62.1 / 74.8 / 54.0 uT at tt / ss_cold /
ff_hot.

| part, uT rms at the input | tt | ss_cold | ff_hot |
|---|---|---|---|
| sensor and amplifier, sampled (amp_uT) | 1.94 | 1.64 | 2.15 |
| transconductor (gm_uT) | 1.06 | 1.16 | 1.01 |
| ramp mirrors over T0 (mirror_uT) | 1.76 | 1.64 | 1.91 |
| sensor to ramps in one piece, bias included (chain_uT) | 2.82 | 2.59 | 3.05 |
| comparators as crossing jitter (comp_uT) | 3.33 | 2.69 | 4.06 |
| VREF pin and branches, ramp current common mode (ref_uT) | 0.43 | 0.40 | 0.47 |
| loop, random walk over the passes (loop_walk_uT) | 11.5 | 13.3 | 10.8 |
| loop, slow noise that moves every pass alike (loop_slow_uT) | 58.3 | 70.5 | 50.5 |
| **whole chain (in_noise_uT)** | **59.6** | **71.8** | **51.9** |
| amplifier and sensor over 10 Hz-10 kHz alone (amp_band_uT) | 0.40 | 0.38 | 0.42 |
| CPU time of the bench (s, one thread) | 59 | 52 | 69 |

The operating figures behind them (tt): T0 = 23.3 ns, ramp slopes at VREF 36.7 and 30.0 mV/ns at
+-10 % current, comparator delay 1.44 ns and input noise 377 uV rms over it, loop delay of the
replica stages 17.8 ns (17.3 ns measured on the loop itself), edge currents 81 and 75 uA.
The checks print 1 at every corner: `poly_noise_ratio` (poly resistors make their 4kTR),
`gain_check` (amplifier, transconductor and mirror transfers against the chain's own) and
`window_check` (the sampling weight's integral).

**How the estimate is made.** One conversion is made a frame, so one sample's rms is the noise in
the 10 kHz Nyquist band, and every noise that the sampling folds into it counts. Each block is
held by sources at the operating point it has during the ramp or at its crossing, and its .noise
spectrum is turned into a time error on the pulse in the deck:

- Current noise on a ramp is integrated over T0 (weight T0^2 sinc^2(pi f T0)). This is why the
  amplifier reads 1.9 uT and not 0.4 uT: its noise up to its closed-loop bandwidth (about
  250 kHz at gain 10) is aliased into the band.
- A comparator is taken to average its input noise over its own delay, and each crossing moves
  by that noise over its ramp's slope.
- A loop delay stage is held at the bias its edge has as it passes the trip voltage. Its current
  noise, over an effective edge time that reproduces the edge shift of a static 10 mV of drive
  in a transient, gives each edge's jitter (0.44 ps rising, 0.95 ps falling at tt).
- Every time error is referred to field at full scale through dW/dB of the measured T0 and gain.

**Cause.** A stage carries the pulse with the same polarity on every pass, so noise slower than
the whole count (below 1/(n T_loop), about 270 kHz at tt with n = 205 passes) shifts every pass
alike. That is a change of the shrink per pass, and it grows with n, not with sqrt(n). The delay
stages are minimum devices (nfet 0.42 x 0.5 um, lvt pfet 1.0 x 0.5 um) with strong flicker
noise. Their slow noise moves one stage's two edges by about 0.37 ps rms, and the 14 stages move
each pass by about 1.4 ps rms against a shrink of 31.8 ps. At full scale that is 4.4 % of the
count, about 9 counts rms of 205. The faster noise adds only 11.5 uT as a random walk.

A separate check at ff_hot (reltol 1e-6, the replica chain alone) confirms the edge sensitivity
the bench uses: 1 mV more NMOS drive moves the falling edge by 1.06 ps and the rising edge by only
0.10 ps, so the two edges are driven by independent devices.

**Fix (open).** No circuit was changed. The slow part falls with the stages' flicker noise
relative to the shrink per pass, so you need about 4x in rms at tt. Larger devices where the edge
is decided cut it as 1/sqrt(WL), and a steeper edge there cuts it in proportion. A larger shrink
per pass (fewer passes at full scale) or fewer stages also help. Noise that both halves share
(a common bias) cancels between the twin halves as their skews do. The bench's delay stage is a
replica written in the deck, because the loop has no stage cell of its own: when the loop
changes, update the replica and `loop_stages`, `ped_stages` and `fs_passes`, or give the stage a
cell that the bench can use by name.

**The RC-timed loop.** The loop that landed at 01:42 (ip/tdc_loop.sp, five RC stages a half)
times each edge by a 40 kOhm, 52 fF node and a detector inverter (nfet 0.84/0.15, pfet
1.68/0.15). A detector's slow input noise shifts its trip, which moves both edges of the pulse the
same way on its width. A standalone check at tt (the detector at its trip of 0.873 V, outside the
bench) gives 141 uV rms from 10 Hz to 210 kHz (1.3 uV/rtHz at 1 kHz). At the node's slope of about
0.43 V/ns that is 0.66 ps a stage and pass, 2.1 ps a pass over ten stages, and about 0.43 ns or
90 uT at 205 passes. The new loop therefore keeps the problem, and its detectors set it. The
bench's replica must be changed to this stage before its loop figures apply to it.

**Limits of the estimate.**

- The passes at full scale are taken as 205 at every corner (173 was measured at ss_cold in the
  first cut, which would lower the ss_cold slow part by 16 %).
- The current terms are referred at zero field (within 2 % of full scale).
- The comparator's averaging time (its delay) is an assumption, and its input-referred density
  is flat (21 nV/rtHz at tt) from 100 kHz to 1 GHz.
- The NANDs, drivers, shrink pair, counter and the controller are left out, and so is supply
  noise. The RAMP_RST edge starts both ramps, so its jitter cancels.

**Not yet in the estimate.** The loop's shrink edges became RC falls with a trim current
(tdc-trim.md). Their resistor and DAC noise is not modelled in `benches/noise.sp`, whose loop part
is still the delay stage's replica. The sign-off run of commit b3c7dec, with the trimmed loop,
gave the same in_noise_uT as before (61.9 / 75.2 / 53.3 uT), because that part is unchanged.

**How the deck works.** ngspice has no periodic noise analysis, and its devices are silent in a
transient, which is why the bench uses .noise. The grid runs from 10 Hz to 10 GHz; below 10 Hz
the offset and drift rows take over. in_noise_uT is the root sum of squares of chain_uT (sensor
to ramps in one piece, bias included), comp_uT, ref_uT and loop_uT, while amp_uT, gm_uT and
mirror_uT split chain_uT. Every ideal source of a block fixture takes its value from the chain's
own operating point. The deck's steps are:

- Time terms are referred at full scale. The pulse tB - tA = T0/(1 - x) - T0/(1 + x) has the
  slope dW/dx = T0 (1/(1 - x)^2 + 1/(1 + x)^2), with x = di/I at 1 mT from the chain's gain.
- A noise current i_n moves a ramp's crossing by q/(K I), q being its charge over the ramp time
  T0. The variance of q is the spectrum weighted by T0^2 sinc^2(pi f T0), integrated by
  trapezoids. Above 1/T0 the weight takes the sinc's mean envelope 1/(2 (pi f T0)^2), because
  the grid cannot follow its lobes (window_check, the weight's integral times 2 T0, should read
  1). Both ramps run for about T0 near zero field, so the field error is the charge over T0
  times the chain's gain d(iA - iB)/dB. At full scale the sides' times differ by 10 %, which
  moves these terms by 2 %.
- The comparator takes the same sinc weight with T equal to its delay, cut at its first null.
  Each side's jitter is that noise over its ramp's slope. One comparator is held at its trip
  point by a noiseless loop (INP follows OUT's distance from VDD/2), with the noise source in
  that loop, so inoise is the comparator's own input noise.
- The VREF branches' difference moves the pulse at any field. The pin's common noise moves it by
  the difference of the two slopes' inverses at full scale. The ramp currents' common mode (the
  bias currents, and a share of each mirror's own noise) scales the full-scale pulse.
- A loop edge moves by q/I, with q the noise charge over an effective time T and I the edge's
  current at the trip voltage. T is set so that a static noise current of gm x 10 mV moves the
  edge as much as 10 mV more drive on the driving device moves it in the deck's stage chains:
  T = (dt/dV) I / gm. Rising and falling edges are driven by different devices, so they are
  taken as independent. Noise above 1/(n T_loop) adds over the n passes as a random walk
  (loop_walk_uT). Noise below it moves every pass alike and changes the shrink per pass
  (n^2 times, the weight n^2 w(f; n T_loop): loop_slow_uT).
- The analog block sits at rest for its VREF network, with the pin through 1 kOhm as on the
  board.
