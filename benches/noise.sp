* noise: input-referred noise of the front end on the +-1 mT range (RANGE high, gain 10).
*
* An estimate from .noise (small-signal, at the operating point; sparse solver, not KLU). It holds
* the amplifier (every device and every res_high_po resistor of ovf_amp: each poly resistor's
* thermal noise is checked below) and the sensor's 2 kOhm a side. It leaves out the transconductor's
* own noise, the ramp mirrors', the comparators' (their jitter), the reference's, and any noise of
* a clocked circuit (ngspice has no periodic noise analysis): those are budgeted apart
* (architecture.md: ramp and comparator jitter 12 uT).
* Band: 10 Hz to 10 kHz, the 20 kS/s output's Nyquist band; below 10 Hz the two-point
* calibration and the offset row take the drift.
* Figure: in_noise_uT = (rms noise voltage at the sensor, integrated over the band) / (10 mV/mT).
* Sensor: a differential source vsd (10 mV/mT) behind 2 kOhm a side, CM 0.9 V. Load: the
* transconductor's input pair (nfet_01v8_lvt 20 um x 2 um on two 10 uA sinks and R_deg).
* Run time at tt: 0.8 s (one thread).
vdd vdd 0 {vdd}
vcm scm 0 0.9
vsd sdp scm dc 0 ac 1
rsp sdp inp 2k
rsn scm inn 2k
vref vref 0 0.8
rvrc vref vrc 20k
cvrc vrc 0 4p
ib vdd ib 5u
vrng rng0 0 {vdd}
rrng rng0 rng 1k
xdut vdd 0 inp inn outp outn vrc rng ib ovf_amp
xlp vdd outp lsp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln vdd outn lsn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd1 lsp lsc 0 sky130_fd_pr__res_high_po_0p35 l=38.5
xrd2 lsc lsn 0 sky130_fd_pr__res_high_po_0p35 l=38.5
ilp lsp 0 10u
iln lsn 0 10u
.options sparse
.control
set num_threads=1
op
* the input poly resistor's value (head + body) from its DC current
let rrin = (v(inp)-v(xdut.ria))/@r.xdut.xrina.x0.rbody[i]
set rrinv = "$&rrin"
noise v(outp,outn) vsd dec 50 10 10k 1
* integrated input-referred totals (V rms over 10 Hz-10 kHz)
setplot noise2
let vn = inoise_total
let rsens = inoise_total_rsp
let rpolyb = inoise_total_r.xdut.xrina.x0.rbody
let rpolyh = inoise_total_r.xdut.xrina.x0.rhead
let rpoly2 = rpolyb^2 + rpolyh^2
* check: a poly resistor makes thermal noise 4kTR like the sensor's plain 2 kOhm (same place in the
* circuit, both referred 1:1): (vn_poly^2/R_poly)/(vn_sensor^2/2k) should be 1
let pratio = (rpoly2/$rrinv)/(rsens^2/2000)
let m1 = inoise_total.m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt
let m1f = inoise_total.m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt.1overf
let ml = inoise_total.m.xdut.xmlfa.msky130_fd_pr__pfet_01v8_lvt
let uv = 1e6*vn
echo "input-referred: total $&uv uV rms; sensor R $&rsens, Rin poly $&rpolyb + $&rpolyh (R = $rrinv Ohm), pair device $&m1 (1/f part $&m1f), load half $&ml V rms"
echo "poly_noise_ratio = $&pratio"
let unt = vn/10e-3*1e3
if vn > 0
  echo "in_noise_uT = $&unt"
end
.endc
.end
