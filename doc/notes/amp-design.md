# ovf_amp: design note (first cut)

`ip/amp.sp`, subcircuit `ovf_amp VDD VSS INP INN OUTP OUTN VRC RANGE IB EN` (doc/blocks.md).
Schematic only; the amplifier is not part of the drawn core.

## What it is

A fully differential two-stage Miller amplifier in an inverting resistive-feedback stage, the
front end of the converter (specification, "Blocks"; the paper "Magnetic-field-to-digital converter
using PWM and TDC techniques" (Kuo, Chen and Liu), section 2.1, uses an inverting stage of the same
kind around its magnetic operational amplifier).

- First stage: nfet_01v8_lvt pair M1A/M1B (W=150, L=2) on a 10 uA tail, pfet_01v8_lvt loads (two
  halves W=16, L=8 a side) whose gates are the CMFB output VCM.
- Second stage: pfet_01v8_lvt common source M2A/M2B (W=28, L=1) over three 5 uA NMOS units;
  Cc = 6.4 pF (eight 20 x 20 um MIM units) in series with Rz = 6 kOhm from each first-stage node
  to its own output; a 510 Ohm poly resistor RO between each stage output and its port (isolation,
  and the loop-gain bench's break point).
- CMFB: Ra (4 x 50 kOhm from each output) and Rb (7 x 50 kOhm to VSS) give CMS = CM x 7/9; a
  degenerated nfet_01v8_lvt pair (W=18, L=2, 10 kOhm in each source) compares CMS with VRC, and
  its PMOS diode (two load halves) sets VCM. Output CM = 0.8 V x 9/7 = 1.029 V by the divider,
  1.040 V simulated at tt.
- Feedback: Rin = 18 kOhm (res_high_po_1p41) and an always-on lvt transmission gate in each input
  arm; Rf = 20 kOhm (one unit) or 200 kOhm (ten units in series), each behind the same lvt gate
  at the virtual-ground end; RANGE and its inverted copy (a small inverter inside) drive the gates.
  Every gate is nfet_01v8_lvt W=80/L=0.15 with pfet_01v8_lvt W=160/L=0.35.
- Bias: IB into the NMOS diode MB0 (nfet_01v8_lvt W=6, L=2); every current is a copy of it: tail
  2 units, CMFB tail 2, second-stage sinks 3 a side.

Sign: M1A's gate VGA takes INP's arm; the second-stage drain on side A is non-inverting from VGA,
so it is OUTP and feeds back to VGB. OUTP-OUTN = +gain x (INP-INN) (amp_dc: gain_g1 0.994,
gain_g10 9.90 at tt).

## Sizing (gm/ID), with the tables

build/tables (python3 -m oveflux.tables, W = 5 um, |VDS| = 0.6 V) and, past L = 2 um,
benches/amp_sweep.sp.

| device | size | I | point | table | why |
|---|---|---|---|---|---|
| M1A/M1B | 150/2, nf=10 | 5 uA | 0.033 uA/um, gm/ID 25.7 tt, 29.4 ss_cold, 22.7 ff_hot | gmid_nfet_01v8_lvt_L2.0_tt: 25 at 0.037 uA/um | weak inversion for gm1 = 128 uS at 5 uA and a low VGS (0.49 V at ss_cold); 300 um^2 for sigma(dVth) = 0.45 mV |
| loads | 2 x 16/8 a side | 2.5 uA each | 0.156 uA/um, gm/ID 8.1 tt, 10.1 ss_cold, 6.9 ff_hot; VDSAT 0.20 / 0.16 / 0.24 V | amp_sweep (L=8); gmid_pfet_01v8_lvt_L2.0_tt: gm/ID 8 at 0.66 uA/um | area at low gm/ID: adds 10.89 mV um x sqrt(2/256) x 8/25 = 0.31 mV to the offset |
| M2A/M2B | 28/1, nf=4 | 20 uA | 0.73 uA/um, gm/ID 10.5 (gm2 215 uS tt) | gmid_pfet_01v8_lvt_L1.0_tt: 10 at 0.75 uA/um | VSG 0.62 tt / 0.80 ss_cold / 0.45 ff_hot (simulated) sets the first-stage CM and the loads' VSD |
| NMOS unit | 6/2 | 5 uA | 0.83 uA/um, gm/ID 15 | gmid_nfet_01v8_lvt_L2.0_tt: 15 at 0.91 uA/um, VDSAT 0.11 V | holds its copy down to 0.2 V of drain; gm/gds 130 |
| CMFB pair | 18/2, nf=2 | 5 uA | 0.28 uA/um, gm/ID 20 | gmid_nfet_01v8_lvt_L2.0_tt: 20 at 0.28 uA/um | low VGS at a 0.8 V input; 10 kOhm degeneration halves the CM loop's crossover |
| gates | N 80/0.15, P 160/0.35 | - | R_on 154 Ohm worst at ss_cold | in place, amp_dc ron_* | a 20/40 gate gave 615 Ohm at ss_cold (both devices near threshold at CM 0.86 V): 4x |
| Cc | 8 x 20x20 um MIM | - | 6.4 pF | - | GBW = gm1/(2 pi Cc) = 3.2 MHz, 2.9 MHz loaded |

Offset (kit matching constants: nfet_01v8_lvt 5.456 mV um, pfet_01v8_lvt 10.89 mV um a device):
pair 0.45 mV and loads 0.31 mV, 0.55 mV (1 sigma) on paper; simulated with 30 mismatch samples
(benches/amp_offset.sp), the amplifier's own Vos (v(VGA)-v(VGB), loop closed) has sigma 0.50 mV at
tt, 0.52 mV at ss_cold, 0.49 mV at ff_hot: 3 sigma 1.49 / 1.55 / 1.48 mV against the 2 mV budget.
Referred to the sensor: sigma 0.94 mV on the gain-1 range (0.28 mT at 3 sigma against the 0.40 mT
budget), 0.55 mV on the gain-10 range (0.16 mT against 0.22 mT).

## Headroom at ss_cold (ss, 1.62 V, -40 C), from amp_dc

Node voltages at a sensor CM of 0.9 V, gain 1: VGA 0.971, TAIL 0.430, N1A 0.816, VCM 0.749,
CMS 0.811 (VRC 0.8), CTAIL 0.172 V; outputs 1.043 V.

| device | |VDS| - |VDSAT| (mV), worst over both gains and sensor CM 0.8 / 1.0 V |
|---|---|
| M1A (pair) | 313 |
| MT1 (tail) | 221 (gain 10, sensor CM 0.8 V: VG 0.82 V) |
| MLFA (load) | 637 |
| M2A | 443 |
| MS1A (sink) | 956 |
| MC1 (CMFB pair) | 466 |
| MT3 (CMFB tail) | 88 (the least anywhere: CTAIL 0.17 V) |
| MCD1A (CMFB diode) | 716 |

Least margin at the other corners (sat_margin_min_mv): tt 121, ff_hot 153, ff at 1.62 V and 85 C
151, ss at 1.62 V and 85 C 104, ff at 1.98 V and -40 C 135, sf at 1.62 V and -40 C 125, fs at 1.62 V
and -40 C 82 mV.

## Results (schematic, IB = 5 uA from an ideal bench source, sensor CM 0.9 V)

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| supply current, IB included (uA) | 65.5 | 64.5 | 66.7 | amp_dc |
| output CM, gain 1 / gain 10 (V) | 1.040 / 1.039 | 1.043 / 1.041 | 1.039 / 1.038 | amp_dc |
| gain, RANGE low / high | 0.994 / 9.90 | 1.004 / 9.95 | 0.980 / 9.77 | amp_dc |
| gate R_on, worst over CM 0.8-1.0 V (Ohm) | 39 | 154 | 18 | amp_dc |
| PM differential, gain 1 / 10 (deg) | 77.4 / 85.2 | 81.3 / 86.0 | 75.4 / 85.2 | loopgain |
| PM CMFB, gain 1 / 10 (deg) | 77.5 / 76.1 | 82.2 / 81.4 | 73.2 / 70.9 | loopgain |
| GBW, loaded (MHz) | 2.85 | 2.85 | 2.88 | loopgain |
| input-referred noise, +-1 mT range (uT rms) | 0.39 | 0.35 | 0.43 | noise |
| settling to 0.1% FS after RANGE rise / fall (us) | 3.8 / 0.57 | 3.8 / 0.65 | 3.7 / 0.54 | amp_settle |
| Vos 3 sigma, 30 samples (mV) | 1.49 | 1.55 | 1.48 | amp_offset |

Gain is not exactly 1 and 10: the sensor's 2 kOhm is an ideal bench resistor while Rin and Rf are
poly (their corner moves the ratio by up to 2%), gain 10 reads (200k + R_on)/(20k + R_on), and
the DC loop gain is 40-51 dB. Calibration takes all of it.

Crossings run once outside the sign-off corners (dev configuration): ff at 1.62 V / 85 C, ss at
1.62 V / 85 C, ff at 1.98 V / -40 C, sf and fs at 1.62 V / -40 C. Least figures there: PM 75.3 deg
(differential) and 70.9 deg (CMFB), GBW 2.22 MHz (ss, 85 C), settling 4.9 us, noise 0.46 uT.

Sensor CM at 0.8 and 1.0 V (loopgain --at vcm_sens): PMs within 1.5 deg of the 0.9 V figures (least 74.0 deg differential, 70.9 deg CMFB, at ff_hot).

IB dependence. The bias block gives IB_AMP = 5.13 uA at tt, 3.55 uA at ss_cold, 7.10 uA at ff_hot
(benches/bias.sp, run once). With IB = 3.5 and 7.1 uA at each of tt, ss_cold and ff_hot: PMs
stay at 70.3 deg or more, GBW is 2.04 MHz at 3.5 uA (it follows gm1, so IB), supply current
90 uA at 7.1 uA (ff_hot). With four sink units a side instead of three the supply reached 104 uA
at 7.1 uA, over the 100 uA budget: three units.

## Benches and run times (tt, one thread)

| bench | prints | time |
|---|---|---|
| loopgain.sp | pm_dm_g1, pm_dm_g10, pm_cm_g1, pm_cm_g10, gbw_mhz | 1.0 s |
| noise.sp | in_noise_uT, poly_noise_ratio | 0.8 s |
| amp_dc.sp | supply_ua, cm_out, cm_out_g10, gain_g1, gain_g10, ron_*, sat_margin_min_mv | 3.1 s |
| amp_settle.sp | settle_g1_g10_us, settle_g10_g1_us | 2.5 s |
| amp_startup.sp | startup_cm_*, startup_gain_*, startup_cm_up_us | 1.6 s |
| amp_offset.sp | vos_amp_mv, vos_sens_g1_mv, vos_sens_g10_mv (run with samples) | 0.8 s a sample |
| amp_sweep.sp | vsg/gmid/vdsat of pfet_01v8_lvt at L=4, 8 | 0.9 s |
| amp_lgcheck.sp | lg_method_err, lg_pm_closed_form, lg_pm_measured | 0.1 s |

Load in every bench: the transconductor's input pair modelled as nfet_01v8_lvt 20 um x 2 um, its
sources on two 10 uA bench sinks joined by 77 kOhm of res_high_po (the source-coupled pair of
ip/gm.sp), drains on VDD; the sensor's 2 kOhm a side; VRC through 20 kOhm / 4 pF.

## Not done

- IB comes from an ideal 5 uA bench source; the bias block's corner currents were checked with
  --at runs, not by instantiating ovf_bias.
- Noise leaves out the transconductor, ramp, comparators (jitter) and reference; it is an estimate
  from .noise.
- The loop-gain bench reaches inside the subcircuit (xdut.oa, xdut.ob, xdut.xroa, xdut.xrob):
  renaming those breaks it.
- Offset was run with 30 samples at three corners; the specification's offset row (whole front
  end) is another bench's.
- No layout; wire loads are estimates.

## Further sizing details

- The second-stage sinks are separate instances, three units a side. Their current follows IB,
  so the unit count is set at ff_hot's 7.1 uA (see IB dependence above).
- The loads' gm/ID (8.1 tt, 10.1 ss_cold, 6.9 ff_hot) comes from benches/amp_sweep.sp, because
  the tables stop at L = 2 um. They sit under a VSD equal to VSG(M2), 0.45 V at ff_hot.
- All four load halves hang on the CMFB's VCM. With a fixed share a false operating point held
  the outputs near 0 V at ss_cold (amp-cm-latch.md). With no fixed share, a low output CM always
  turns the loads off and lets the pair pull N1A/N1B down, so the loop recovers.
- Rz is res_high_po_0p35 l=5 at 1.0 kOhm/um.
- The output resistors are res_high_po_1p41 l=1, about 510 Ohm at tt (221 Ohm head and 288 Ohm
  body), a 1 GHz corner with the 0.3 pF load.
- The CMFB loop runs: CM up, CMS up, more current in MC1, VCM down, more load current, N1 up,
  less M2 current, CM down. Without degeneration its crossover sat at 0.75 MHz against the VCM
  pole near 1.3 MHz (PM_cm 58 deg at ff_hot; 72 deg with it). VGS 0.58 V and 50 mV across the
  degeneration leave CTAIL 0.17 V at ss_cold. The CMFB pair's offset only moves the output CM
  (1 mV at CMS is 1.3 mV of CM).
- Rin is res_high_po_1p41 l=76.8 (221 Ohm head and 230.7 Ohm/um body at tt), with its gate at
  the VG end. Rf units are l=85.5 (20 kOhm).
- The gates' on-resistance in place is 154 Ohm at worst over the sensor's CM range at ss_cold and
  38 Ohm at tt (amp_dc, ron_*). Gain 10 reads (200k + Ron)/(20k + Ron), 0.4-0.7 % low, and the
  calibration takes it.
- Wire estimates: 100 um on VGA/VGB (the three gates and the pair), 50 um on N1A/N1B, VCM and
  CMS, 200 um on each output to the transconductor's gates.

## What the benches measure

Every amplifier bench but amp_sweep and amp_lgcheck uses the fixture of benches/amp_dc.sp: the
sensor as a 10 mV/mT differential source at a CM of 0.9 V behind 2 kOhm a side (plain resistors,
because the sensor is a bench model), the transconductor's input pair as the load, VRC at 0.8 V
through the 20 kOhm / 4 pF VREF branch, and IB of 5 uA from VDD.

- **amp_dc** prints supply_ua, cm_out (gain 1) and cm_out_g10, gain_g1 and gain_g10 over +-full
  scale at the sensor, the gates' on-resistance over the sensor's CM range (ron_in_*, ron_sw_*,
  Ohm), and the least saturation margin |VDS|-|VDSAT| of every device kind at both gains and both
  ends of the CM range (sat_margin_min_mv). The supply current is VDD's less the 20 uA that the
  load pair's sinks draw. The sensor's differential voltage is 2 x vdif, so full scale is
  +-100 mV at gain 1 and +-10 mV at gain 10. The on-resistance is 1/(gds_n + gds_p) of each
  gate's two devices, since the gates carry almost no DC current.
- **amp_offset** runs with mismatch samples at zero field. vos_amp_mv is the amplifier's own input
  offset, v(VGA)-v(VGB) with the loop closed (the differential virtual-ground error, gain error
  under 0.5 %). vos_sens_g1_mv and vos_sens_g10_mv are the output offset over the gain, referred
  to the sensor. They include the Rin/Rf mismatch acting on the CM step between the sensor's
  0.9 V and the output's 1.03 V. The budget is 2 mV at 3 sigma for the amplifier's own offset.
  A sample takes 0.8 s, 30 samples 11 s on one core.
- **amp_settle** holds the field at +1 mT (10 mV at the sensor: 10 mV out at gain 1, 100 mV at
  gain 10, the full scale of the +-1 mT range). RANGE rises at 5 us and falls at 30 us with 1 ns
  edges through 1 kOhm. Settled means within 0.1 % of full scale (100 uV differential) of the
  value at the end of each window, for good. The budget is 20 us, because the suppressed frame
  is 50 us. Settling to 100 uV needs reltol 1e-5: the default leaves 50-120 uV of numerical
  ripple.
- **amp_startup** ramps VDD and IB from 0 in 1 us (the bias block's own start-up is its bench's),
  holds the field at +0.5 mT (5 mV), and switches RANGE high at 30 us. It shows that no false
  operating point holds the outputs, since a low output CM starves the pair's tail at gain 1
  (amp-cm-latch.md).
- **amp_sweep** gives the sizing points beyond build/tables, which stop at L = 2 um: a
  pfet_01v8_lvt of W=16 (2 fingers) at L=4 and 8, |VDS| = 0.6 V, with VSG, gm/ID and VDSAT at
  2.5 uA, the load half's current (0.156 uA/um).
