# ovf_amp: how benches/loopgain.sp breaks the loops

Both global loops of the amplifier (differential, through Rf/Rin and the pair; common-mode,
through the CMFB divider, pair and diode) pass through each output's series resistor RO
(res_high_po_1p41, about 510 Ohm) between the second-stage drain (xdut.oa, xdut.ob) and the port
(OUTP, OUTN). The Miller branch joins the stage side, so it stays a local loop inside the forward
path. Nothing is cut and nothing is added to the subcircuit: the bench connects its injection
sources to those nets by name.

Double injection (Middlebrook), in the two-run form that Tian et al. use, with the series voltage
source replaced by its Norton form:

- Run 1, voltage injection: a floating current source Is from xdut.oa to OUTP. Across RO it equals
  a series source of Is x RO at RO's port end, RO counted in the driver. The driver-side voltage
  of that equivalent source is v_a = v(OUTP) - Is x RO, so Tv = -v_a / v(OUTP).
- Run 2, current injection: Ii into OUTP, Is = 0. The current RO delivers is
  i_RO = (v(xdut.oa) - v(OUTP))/RO, and Ti = -i_RO/(Ii + i_RO).
- T = (Tv Ti - 1)/(Tv + Ti + 2); phase margin = 180 + phase(T) at |T| = 1 (falling).

RO is read from the operating point as the voltage across it over the current in its body
(@r.xdut.xroa.x0.rbody[i]), so it has the corner's and the temperature's value; the kit's
parasitic capacitors sit at its terminals and belong to the nets on either side. Every injection
source is 0 at DC, so the operating point is the closed-loop one.

Differential loop: the two sides are injected with opposite signs (AC phase 0 and 180) and the
differences of the two sides are used; common-mode loop: the same sign and the sums. The
common-mode break also opens the weak CM path through Rf and the pair's tail, so T_cm is the
whole CM loop.

Check (benches/amp_lgcheck.sp, no kit devices): a single loop (a 1 mS VCCS into 100 kOhm || 1 pF,
500 Ohm in series, a 10 kOhm / 10 kOhm || 2 pF divider back to the VCCS) whose return ratio has a
closed form. The same steps give it to a relative error of 1.0e-13 from 1 kHz to 1 GHz and the same
phase margin (53.04 deg). With the sign of the Norton source swapped the error is 1900 (phase
margin 91 deg instead of 53); with the current injection reversed it is 1150.

gbw_mhz is 11 times the differential crossover in gain 10 (feedback factor 20k/220k); it stands for
the loaded open-loop unity-gain frequency while the Miller pole alone acts up to it (the gain-10
phase margin of 85-87 deg says the other poles sit above about 3 MHz).

## The benches

benches/loopgain.sp uses the fixture of benches/amp_dc.sp: the sensor's 2 kOhm a side at a CM of
vcm_sens (0.9 V; 0.8 and 1.0 V are checked with --at), the transconductor's nfet_01v8_lvt pair of
20 um x 2 um biased as its source-coupled pair (two 10 uA sinks and R_deg), VRC through the
20 kOhm / 4 pF VREF branch, IB of 5 uA and RANGE through 1 kOhm. Every measure starts from a
sentinel and is checked before it is printed. Both gains take about 1 s of CPU at tt (eight AC
analyses of 176 points, one thread).

benches/amp_lgcheck.sp is the check above. Its loop is a VCCS of gm = 1 mS pulling node x
(100 kOhm || 1 pF), a series Rs = 500 Ohm to y (1 pF), and R1 = 10 kOhm to node in
(R2 = 10 kOhm || 2 pF), which controls the VCCS. Its return ratio is
T = gm Zx Zy/(Rs + Zy) Zin/(R1 + Zin), with Zin = R2 || Cin, Zy = Cl || (R1 + Zin) and
Zx = ro || Cx || (Rs + Zy). The deck measures it as loopgain.sp does and prints the worst
relative error over 1 kHz to 1 GHz and both phase margins. A swapped injection, a wrong Rs or a
sign slip gives errors of order 1. It has no supply: the corner's {vdd} only biases a lone
resistor. It takes 0.1 s.
