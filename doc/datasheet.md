# Oveflux datasheet

Oveflux converts a magnetic field into a signed count. A split-drain MAGFET (here a bench model
of 10 mV/mT behind 2 kOhm a side) feeds a fully differential amplifier with a gain of 1 or 10. A
degenerated transconductor splits its tail into I + di and I - di, two cascode mirrors charge two
MIM ramps, and two comparators against VREF turn the ramps' race into a pulse whose width follows
the field. A cyclic pulse-shrinking loop counts how many passes the pulse survives. The technique
is that of "Magnetic-field-to-digital converter using PWM and TDC techniques" (Kuo, Chen and Liu),
sections 2.2 to 2.4.

- Two ranges by pin: +-10 mT and +-1 mT, about 200 counts at full scale.
- 20 kS/s from a 1 MHz clock, one conversion every 50 cycles.
- 1.62 to 1.98 V, -40 to 85 C, SKY130 1.8 V devices.
- Calibrated by your host with one two-point line for each sign, after a 5-bit trim of the loop.

The figures below come from the sign-off run of commit e572808 (`.ci/run` in a clean clone with
an empty HOME: SIGNOFF PASS for the drawn core, SIGNOFF OPEN for the converter, whose open items
are the loop's trim rows and its span). The bias loop's row comes from the sign-off run of
a3fcfbc. Each row says whether it comes from the schematic, the extracted core or the model. One
row comes from a design run, and says so.

## Block diagram

```
 INP, INN --> ovf_amp (gain 1 | 10) --> ovf_gm (I +- di) --> ovf_core: ramps A, B (MIM)
                                                              comparators A, B vs VREF
                                                                   | CA, CB
 COUNT[9:0], VALID <-- ovf_ctrl <-- ovf_tdc_count <-- ovf_tdc_loop <-- ovf_pulse (pedestal, SIGN)
                        (frame, sign,     Q0-Q2         TRIM[4:0]
                         saturation)
 ovf_bias: beta multiplier, start-up, EN; VREF/R current for the transconductor, ramps and trim
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply |
| INP, INN | input | common mode 0.8 to 1.0 V, +-100 mV differential at full scale | sensor, positive field gives INP > INN |
| VREF | input | 0.8 V | ramp threshold and common-mode target; 2 pF on chip |
| CLK | input | 1 MHz CMOS | 50 cycles a frame |
| EN | input | CMOS, asynchronous | high runs; low resets the controller and powers the analog part down |
| RANGE | input | CMOS, asynchronous | low: +-10 mT (gain 1); high: +-1 mT (gain 10); taken at a frame start |
| TRIM[4:0] | input | CMOS, static | the loop's shrink per pass; mid code 16 is nominal |
| COUNT[9:0] | output | CMOS | signed code, two's complement, saturates at +-511 |
| VALID | output | CMOS | high for one CLK cycle with each new COUNT |

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 85 C |
| VREF | | 0.8 V | |
| CLK | | 1 MHz | |
| sensor source resistance | | 2 kOhm a side | |

## Using it

Hold EN low at power-up. When EN rises, the controller releases its reset through two flops and
gives no VALID for the first two frames while the reference and the amplifier settle. A frame
then releases the ramps at cycle 2, lets the loop count during cycles 2 to 16, and latches
COUNT with VALID at cycle 18. A change of RANGE is taken at the next frame start, and that frame
gives no VALID. A field past the loop's range, or a count past 511, reads as +-511.

Your host calibrates each die once, at a known field:

1. Apply +FS and find TRIM with `oveflux.calibrate.trim_for_full_scale`, a binary search for the
   code whose full-scale count is nearest 205. Hold that code on TRIM[4:0].
2. Read the codes at +-0.5 and +-1 FS. The two points of each sign give a line, and
   `oveflux.calibrate.field_of` turns a later code into a field.

Lines taken at one temperature give the table's calibrated error at that temperature only.
Across -40 to 85 C the sensitivity moves by up to the drift row's figure.

## Electrical characteristics

| row | condition | min | typ | max | limit | source | run |
|---|---|---|---|---|---|---|---|
| full-scale count, +-10 mT | +-10 mT, TRIM 16 | 194 (ss_cold) | 205 | 205 (tt) | 180 to 220 at tt; at most 255 | extracted core | sign-off run of e572808 |
| full-scale count, +-1 mT | +-1 mT, TRIM 16 | 193 (ss_cold) | 204 | 204 (tt) | 180 to 220 at tt; at most 255 | extracted core | sign-off run of e572808 |
| calibrated error, +-10 mT | +-0.3 and +-0.75 FS, two-point lines taken at the same supply and temperature | | 0.548 | 0.548 (tt) | 1 % FS at tt, 2 % FS | extracted core | sign-off run of e572808 |
| calibrated error, +-1 mT | as above | | 0.343 | 0.520 (ff_hot) | 2 % FS | extracted core | sign-off run of e572808 |
| model agreement, +-10 mT | calibrated field at the test fields | 0.0 (ss_cold, ff_hot) | 0.953 | 0.953 (tt) | 1 % FS | model against extracted core | sign-off run of e572808 |
| model agreement, +-1 mT | as above | 0.0 (ss_cold) | 0.685 | 0.685 (tt) | 1 % FS | model against extracted core | sign-off run of e572808 |
| over-range, +-1 mT | +-5 FS | | 511, 511 | | 511 | extracted core | sign-off run of e572808 |
| power | +10 mT, whole frame, 1.8 V, 27 C | | 0.487 mW | | 0.8 mW | extracted core | sign-off run of e572808 |
| offset before trim, +-10 mT | mean +- 3 sigma, 30 samples, tt and ss_cold | -1.42 mT | | 1.14 mT | +-1.5 mT | schematic | sign-off run of e572808 |
| offset before trim, +-1 mT | as above | -0.282 mT | | 0.275 mT | +-0.6 mT | schematic | sign-off run of e572808 |
| amplifier phase margin | both gains, differential and CMFB, three corners | 70.9 deg | | | 55 deg | schematic | sign-off run of e572808 |
| bias loop phase margin | VREF/R loop, double injection, three corners | 55.8 deg | | | 55 deg (project row) | schematic | sign-off run of a3fcfbc |
| reference start-up | 1 us supply ramp, 1.62 and 1.98 V, three corners | | | 1.45 us | 10 us | schematic | sign-off run of e572808 |
| transconductor split at full scale | +-100 mV, three corners | 0.0957 | 0.0967 | 0.098 | 0.09 to 0.11 (project row) | schematic, core extracted | sign-off run of e572808 |
| standby current | EN low, CLK running, 1.8 V, 27 C | | 0.035 uA | | 0.1 uA (project row) | extracted core | sign-off run of e572808 |
| standby current at 85 C | EN low, ff, 1.98 V | | | 2.39 uA | not a row | extracted core | design run, `doc/notes/standby.md` |
| input-referred noise, +-1 mT | 10 kHz band, .noise estimate, three corners | 53.3 uT (ff_hot) | 61.9 uT | 75.2 uT (ss_cold) | 16 uT (stretch) | schematic | sign-off run of e572808 |
| sensitivity drift | -40 and 85 C against 27 C, tt, 1.8 V | | | 4.11 % | 10 % (stretch) | model | sign-off run of e572808 |
| controller slack | slow and fast corners, 5 % derate | 0.259 ns (hold), 3.65 ns (setup) | | | 0 ns | OpenROAD flow | sign-off run of e572808 |
| controller bench | 53 checks, reset test | 0 failed, 0 unknown | | | 0 | RTL and model | sign-off run of e572808 |

The conv benches convert one field a run on transistors (core extracted, TRIM at 16). On the
+-10 mT range they read +-205, 168, 131 or 132, 102 and 67 at +-1, 0.75, 0.5, 0.3 and 0.05 FS at
tt, +-194, 163, 133, 109 and 79 at ss_cold, and +-200, 161, 123, 93 and 56 or 57 at ff_hot. The
step from 0.75 to 1 FS lies within 0.968 to 1.033 of the step from 0.5 to 0.75 FS on both ranges
at every corner.

## Typical curves

`doc/plots.py` draws these from the sign-off run of e572808: the transistors' codes from the conv
benches (core extracted), the model's curves from `make transfer` on the parameters that those
benches wrote, the loop's count from the long run of the model's block benches (schematic), and
the amplifier's loop gain from its own deck at tt (schematic).

![Code against field](code_vs_field.png)

![Calibrated error against field](cal_error.png)

The model's calibrated error in 1 % FS steps (`make transfer`, `doc/notes/model-records.md`) stays
within 0.81 % FS at tt and 0.74 % FS at ss_cold over the whole range on +-10 mT. At ff_hot it
reaches -2.14 % FS at -0.05 FS on +-10 mT and -2.44 % FS at -0.06 FS on +-1 mT, because the
loop's count bends near its end (below) and the two-point lines do not follow the bend. Below
about 0.2 FS at ff_hot, plan for up to 2.5 % FS.

![Loop count against pulse width](count_vs_width.png)

![Amplifier loop gain](loop_gain.png)

The core's layout:

![Core layout](core_layout.png)

## Known limitations

These items are open in `signoff/pending` or are figures that you should plan around.

- The loop's shrink per pass spreads over mismatch far beyond what the trim can correct. The trim
  bench (loop alone, 10 fixed-seed samples) gave a shrink per pass at the mid code from -544 to
  +368 ps at tt and from -958 to +684 ps at ss_cold, sigma over mean 2.19 and 1.91, against
  31.8 ps nominal at tt (sign-off run of e572808), while the trim moves it over -2 to 64 ps. A die
  whose shrink is negative at the mid code latches, so it reads saturation at every field. The
  three attempts at the loop's stages are recorded in `doc/notes/tdc-mismatch.md`.
- The loop counts up to about 1.4 full scales and latches above, so fields between about 1.4 and
  2 FS (or full scale plus a large offset) read +-511 instead of a count (`doc/notes/tdc-span.md`).
- At the passive crossing ff, 1.62 V, 85 C with resistors and capacitors at their high corner,
  +-FS read +-353 instead of about 210 (design run with the circuits of commit 87af5fd,
  `doc/notes/crossings.md`), because the ramp's pulse follows poly R x MIM C while the loop's
  shrink follows the transistors. It was not rerun with the trimmed loop.
- The noise estimate (stretch row `noise_1mT`, from .noise) is 61.9 uT rms at tt against
  16 uT. The loop's flicker noise carries about 90 % of it, and the estimate leaves out the
  trim's RC edges (`doc/notes/noise-estimate.md`).
- Over the front end's mismatch (the offset bench's 30 samples, loop without mismatch, `make
  mismatch` on the model), the calibrated error at the test fields reaches 0.68 % FS at tt and
  1.45 % FS at ss_cold on +-10 mT, and 1.32 and 1.56 % FS on +-1 mT (`doc/notes/model-records.md`).
- Standby current is leakage of off devices at 85 C: 2.4 uA at ff_hot against 0.036 uA at tt
  (`doc/notes/standby.md`). The sensor's own current through the amplifier's resistors (about
  1 uA a pin) is not drawn from VDD.
