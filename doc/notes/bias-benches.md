# Bias reference: sizes and benches

This note gives the reasons behind the sizes in `ip/bias.sp` and tells you what each bias bench
measures. The VREF/R loop's headroom failure has its own note (bias-vref-loop-headroom.md).

## Sizes

The sizes come from build/tables. pfet_01v8_lvt at L=2 gives about 0.5 uA/um at gm/ID 8.5, so
W=10 puts 5 uA there. nfet_01v8_lvt at L=2 gives 1.2 uA/um at gm/ID 13.

- The beta multiplier runs at 5 uA. N1 is one diode unit and N2 is four units over RS. The four
  units are separate instances, so they mismatch independently.
- RS: the dVGS of a 1:4 pair in moderate inversion (gm/ID 13-18 at 5 uA) is about 65 mV, so RS
  is about 13 kOhm. res_high_po_0p35 measures 1.0 kOhm per um of length at tt, and l=15 gives
  5.0 uA at tt in benches/bias.sp.
- The start-up node SU sits high through a weak always-on PMOS until the multiplier runs. N1's
  gate line (NB, about 0.5 V) then turns on NSU2, which pulls SU low and turns the injector NSU3
  off. NSU3 pulls the PMOS diode line PB down, which starts both branches. PSU1 (W/L 0.42/20)
  passes a few hundred nA at most, the start-up's only standing current.
- Power-down (EN low) pulls PB to VDD through a PMOS gated by EN, and NB and SU to VSS through
  NMOS gated by ENB.
- The VREF/R loop's OTA takes its 5 uA tail from a PMOS copy into an NMOS tail mirror. Its pair
  is lvt NMOS W=8 L=1 at gm/ID about 18 (2.5 uA each), with inputs near 0.8 V. The diode side
  senses RXS, so PG rises (less current) when RXS is above VREF. The load mirror is lvt PMOS at
  L=1.
- The dominant pole is on PG, with 2 pF of MIM to VDD so that supply steps move gate and source
  together. Unity gain sits near 10 MHz, well below the pole of the R_B node (80 kOhm with about
  50 fF).
- The pass device is pfet_01v8_lvt W=20 L=2 at 10 uA (gm/ID about 8.5,
  gmid_pfet_01v8_lvt_L2.0_tt). Its drain at 0.8 V leaves it 0.8 V of VDS at 1.62 V.
- R_B sets I_R = 0.8 V / 80 kOhm = 10 uA. Its copies give 10 uA to the transconductor's tail,
  5 uA to the ramp's cascode bias and 5 uA to the loop's shrink trim.

## Benches

Each bench loads every output as its block does, through `benches/bias_loads.inc`: an NMOS diode
on each output with a 0 V ammeter (VM_*) in series.

| bench | measures | CPU at tt |
|---|---|---|
| bias | operating currents in uA and the supply current, then the power-down current (a design bench) | - |
| bias_loop | loop gain of the VREF/R loop (OTA, pass device, R_B): pm_bias in degrees, the unity-gain frequency and T(0) | 0.5 s |
| startup | t95_us from a 1 us supply ramp | about 2 s |

bias_loop breaks the loop between RXF and RXS and measures it by double injection (Middlebrook).
One AC run drives a series voltage source from RXF to RXS and gives Tv = -v(rxf)/v(rxs), a second
drives a current into RXF and gives Ti from the current that flows on into RXS, and
T = (Tv Ti - 1)/(Tv + Ti + 2). Voltage injection alone is not enough here, because near the
20 MHz crossover the gate capacitance at RXS has an impedance of the same order as RXF's (the
pass device's drain and R_B).

startup ramps the supply from 0 to {vdd} in 1 us through 0.5 Ohm, with EN tied high. t95_us is
the later of two times: when the beta-multiplier copy (IB_AMP) and when the VREF/R copy (IR_GM)
last enter their 5 % band about the value at 40 us, and stay there. A reference that never
started (final current under 20 % of its 5 uA and 10 uA design values) reads 40 us, the end of
the window.
