# Offset budget by device

The offset rows (`offset_10mT`, `offset_1mT`) are judged as mean +- 3 sigma of 30 fixed-seed
mismatch samples of `benches/offset.sp` at tt and ss_cold. This note gives each matched device's
share, so that you can see which block to resize before you spend a 30-sample run.

## Method

`benches/offset_sens.py write` copies the amplifier, transconductor, ramp pair and both
comparators under `dev/sens/` with a voltage source in series with every MOS gate, and writes
two decks (`sens_am.sp` for the amplifier, `sens_fe.sp` for the rest). Each deck measures the
nominal slope of the offset bench (zero and half-scale field), then sets 1 mV on one gate at a
time and prints the change of the offset, in uT/mV, at zero field. The amplifier's devices are
run on both ranges; after the amplifier the 1 mT range is the 10 mT figure divided by ten.
`benches/offset_sens.py table LOGS --range 0` multiplies each sensitivity by the device's
sigma(Vth) from the kit's slope, slope/sqrt(W*L*m), and sums in quadrature by block.

Add the two decks as benches of your own dev configuration and run them with
`signoff sim dev/NAME.toml sens_fe sens_am --corner tt` (about 4 minutes each at tt, 5 at
ss_cold, one thread). Only the vth0 term of the kit's mismatch is counted.

## Results, 10 mT range

Sigma (1 sigma, mT) by block. Each side of the ramp pair and each comparator counts in full.
The first cut's mirrors and transconductor were measured with the second cut's comparators.

| block | first cut, tt | first cut, ss_cold | now, tt | now, ss_cold |
|---|---|---|---|---|
| amplifier | 0.122 | 0.134 | 0.122 | 0.127 |
| transconductor | 0.217 | 0.224 | 0.145 | 0.147 |
| ramp mirrors | 2.706 | 3.227 | 0.206 | 0.247 |
| comparator A | 0.199 | 0.224 | 0.212 | 0.209 |
| comparator B | 0.199 | 0.224 | 0.212 | 0.209 |
| all (budget) | 2.73 | 3.25 | 0.410 | 0.431 |
| 30 samples, sigma | 1.90 | | 0.362 | 0.374 |
| 30 samples, mean | 0.67 | | 0.047 | 0.060 |
| 30 samples, mean +- 3 sigma | -5.04 .. 6.38 | | -1.04 .. 1.13 | -1.06 .. 1.18 |

On the 1 mT range the budget gives 0.077 mT (tt) and 0.081 mT (ss_cold), the amplifier 0.066
and 0.070 of it. The 30-sample runs give sigma 0.087 and 0.094 mT, mean +- 3 sigma
-0.26 .. 0.27 mT (tt) and -0.28 .. 0.29 mT (ss_cold). A sigma from 30 samples is known to about
13 %. On the 10 mT range the budget reads 13 % above the 30-sample sigma of this cut, and
30 % above that of the first cut's mirrors (2.73 against 1.90 mT at tt), more than the samples
explain; the cause is not found. The 1 mT range reads 12 % below it. Treat the budget as a
ranking of devices and a conservative total.

The largest devices now, at ss_cold (uT/mV, sigma(Vth) in mV, sigma in mT):

| device | size (um) | uT/mV | sigma(Vth) | sigma |
|---|---|---|---|---|
| ramp mirror diode XMA0, XMB0 | lvt PMOS 120/20 | 424 | 0.28 | 0.120 each |
| ramp mirror units XMA1-4, XMB1-4 | lvt PMOS 60/10 | 109 | 0.57 | 0.062 each |
| comparator input pair XM1, XM2 | lvt NMOS 12/1 | 59 | 1.58 | 0.092 each |
| comparator OTA mirror XPA, XPB | lvt PMOS 1/0.5 | 4-5 | 19.6 | 0.088-0.091 each |
| comparator OTA pair XMA, XMB | lvt NMOS 1/0.5 | 8-9 | 7.7 | 0.059-0.069 each |
| transconductor pair XMP, XMN | lvt NMOS 40/1 | 97 | 0.86 | 0.084 each |
| transconductor sinks XMSP, XMSN | NMOS 20/20 | 365 | 0.17 | 0.061 each |
| amplifier input pair XM1A, XM1B | lvt NMOS 150/2 | 196 | 0.32 | 0.062 each |

Against the budgeted shares at ss_cold (3 sigma, % of full scale): mirrors 7.4 % (7 %),
transconductor 4.4 % (6.5 %), comparators 8.9 % (6 %), amplifier 3.8 % (3 %), all 12.9 % plus
a mean of 0.6 %. The 30-sample run, which the row judges, gives 11.2 % plus 0.6 %.

All figures come from the schematic. The 30-sample runs are `signoff sim signoff/oveflux.toml offset
--corner tt --samples 30` (and ss_cold), each about 5.3 minutes of CPU. At ff_hot the same run
gives -1.05 .. 1.12 mT (10 mT range) and -0.25 .. 0.26 mT (1 mT range).

## What changed

- Ramp mirrors: the first cut's diode (lvt PMOS 20/1) moved all four outputs at 546 uT/mV
  with 3.1 mV of sigma(Vth), 1.7 mT alone. The units are now 600 um^2 (60/10) and the diode
  the same W/L at four times the area (120/20), so the diode weighs as much as the four units
  together. The cascode bias diode is wider to keep the larger VDSAT in saturation
  (`ramp-headroom.md`).
- Transconductor: the pair is 40/1 (was 20/1) and the sinks 20/20 (were 12/12, the same W/L).
- Comparators: unchanged. They are now the largest block. Their OTA devices (1/0.5 um) carry
  about 60 % of its variance. In `benches/comp_mc.sp` (40 mV/ns) the delay rose from 1.46 to
  1.68 ns (tt) and from 1.77 to 2.11 ns (ss_cold) at 2/0.5 um, and to 2.78 and 3.72 ns at
  2/1 um, so neither was kept.

## Transconductor sizes (ip/gm.sp)

The differential current is di = (INP - INN)/(R_deg + 2/gm), 105 kOhm at tt (di/I = 0.097 at
+100 mV). The tail is VREF/R_B of the same res_high_po, so di/I is a resistor ratio.

- Tail diode and the two 10 uA sinks: nfet_01v8 W=20 L=20 (400 um^2 each, sigma(Vth) 0.17 mV),
  because the sinks' mismatch is a direct offset term (300-360 uT/mV). The W/L is the first
  cut's 12/12, so gm/ID 6-7 and VDSAT 0.2 V, below the 0.45 V that the pair's sources give them
  at ss_cold. nfet_01v8 has no model bin at L=24.
- Pair: nfet_01v8_lvt W=40 L=1 (40 um^2, sigma(Vth) 0.86 mV) at 0.25 uA/um, in weak inversion.
  Twice the first cut's width moved di/I by under 0.5 %. Its offset is input-referred, 100 uT/mV
  on the 10 mT range.
- Degeneration: res_high_po_0p35 at 1.0 kOhm/um, two halves of 41.2 um about a centre tap, for
  di/I = 0.097 at 100 mV (benches/ramp_comp.sp, tt). With 38.7 um (di/I 0.102) the full-scale
  pulse reached the loop's curved top at ff_hot (cal-error-ff.md).
