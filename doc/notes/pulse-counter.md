# Pulse former and pass counter: netlist details and benches

This note covers `ip/pulse.sp` and `ip/tdc_count.sp`, and the benches that test them alone
(`benches/tdc_pulse.sp` and `benches/tdc_count.sp`).

## Pulse former and polarity arbiter

Whichever comparator crosses first meets the same stack: the NOR pull-up and the NAND pull-down
have two branches in opposite order, and CA and CB carry identical loads. The A-first and
B-first widths then match. The NOR has nfets of 0.42 um and pfets of 1.26 um in two series
branches. The NAND has pfets of 0.84 um and nfets of 0.84 um in two series branches. The OR
inverter (nfet 0.42, pfet 0.84) has a skew of 1.3 ps (inv_delay, tt, L=0.15).

The pedestal is six stages of the loop's own type from ANDN to ANDD, with the same polarity as
ANDN. It follows the loop's dead zone over the corners, at 1.27-1.47 times it at tt, ss, ff, sf
and fs (benches/tdc_pulse.sp).

PULSE_N = NAND(OR, ANDD) drives the loop's entry NAND (two gates, about 2 fF) and 10 fF of wire,
with edges near 100 ps: nfets of 1.68 um in series and pfets of 1.68 um.

The arbiter is G1 = NAND(CA, G2), G2 = NAND(CB, G1). The input that rises first pulls its own
gate low and locks the other out (nfets of 0.84 um in series, pfets of 0.84 um). In the
metastability filter F1 follows G2 through a pfet gated by G1, so F1 rises only once G2 stands
above G1 by a threshold (A has won). The nfet holds F1 low at rest and while G1 = G2. F2 is the
same on the other side and is unused, so that G1 and G2 carry equal loads. SIGN is F1 through two
inverters, and the second drives the controller's kit buffer.

## Pass counter

The three stages are static T flip-flops that toggle on the falling edge of their clock, with an
asynchronous clear. The clock inverter (nfet 0.42, pfet 0.84) has a skew of 1.3 ps (inv_delay,
tt, L=0.15). MB = NAND(M, CLRB) has a series pull-down of 0.84 um devices and pull-ups of
0.84 um. The master's feedback is weak (minimum devices). The slave's input gate is 0.84 um, so
that S turns in a short pulse.

The slave's storage is SB = NOR(S, CLR) and D = NOT SB, written back to S while C is high. Both
gates are small and loaded only by each other and the feedback gate, so the slave takes a low
clock pulse of 180 ps at ss_cold (benches/tdc_count.sp). With the output load inside this loop
(a NOR driving Q directly) it needed 300 ps there. D (= S, = NOT Q) is also the master's data,
which makes the stage toggle. Q = NOT D sits outside the storage loop and drives the next
stage's clock input and a kit buffer.

## Benches

**tdc_pulse** places the pulse former between comparator-like drivers and the loop's input. CA
and CB come from kit buffers (sky130_fd_sc_hd__buf_2) fed by 100 ps-edged sources through
1 kOhm, with the 10 fF wires of ip/analog.sp. PULSE_N drives the loop (ovf_tdc_loop, held at rest
by TDC_EN low with its trim current off, so only its entry gates load the node) and 10 fF of
wire. SIGN drives a kit buffer, as at the controller's input crossing. The sequence is A first
(CB 0.5 ns after CA), both low, B first (CA 0.5 ns after CB), both low, and both together (zero
field).

| figure | meaning |
|---|---|
| width_a_ps, width_b_ps | PULSE_N low time |
| ab_diff_ps | A-first less B-first width |
| delta_ps | pedestal: mean width less the 0.5 ns input difference, from the comparator edges' mid-points |
| delta0_ps | zero-field width |
| sign_a, sign_b | SIGN/VDD 20 ns after the second crossing, after A first and after B first |

**tdc_count** tests the three counter stages on their own. CK comes from a kit buffer fed
through 1 kOhm, with the 5 fF wire of ip/analog.sp, and CLR from another kit buffer. Q0-Q2 each
drive a kit buffer (the controller's crossing). The sequence is:

1. CLR high until 5 ns, with CK at rest (high).
2. 13 low pulses of 1 ns every 6 ns, twice the pass rate of the fastest loop (12.4 ns at ff_hot).
3. CLR high from 100 to 105 ns with Q1 low, so stage 2 is cleared with its clock low.
4. 5 low pulses of 230 ps at the source every 3 ns. That is about 180 ps at CK at ss_cold, the
   narrowest that counts there; 130 ps counts at tt and ff_hot.

| figure | expected |
|---|---|
| q_13 (Q2Q1Q0 after 13 pulses) | 5 |
| q_clr (after the second clear) | 0 |
| q_5 (after the five short pulses) | 5 |
| ck_min_ps | the narrowest low pulse at CK |
