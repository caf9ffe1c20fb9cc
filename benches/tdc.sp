* Loop and counter, converter loads
* CPU at tt: 5 min 8 s

.param t0=10n wp=8n toff=1
* supply
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 0.5
* PULSE_N low for about wp
Vp P0 0 pwl(0 0 {t0} 0 {t0+0.1n} {vdd} {t0+0.1n+wp} {vdd} {t0+0.2n+wp} 0)
Rp P0 P1 1k
XPD P1 0 0 VDD VDD PULSE_N sky130_fd_sc_hd__inv_2
CWPN PULSE_N 0 10f
* TDC_EN high from 4 ns until toff
Ve E0 0 pwl(0 0 4n 0 4.1n {vdd} {toff} {vdd} {toff+0.1n} 0)
XED E0 0 0 VDD VDD TDC_EN sky130_fd_sc_hd__buf_2
* CNT_CLR high until 3 ns
Vc C0 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
XCD C0 0 0 VDD VDD CLR sky130_fd_sc_hd__buf_2
.include benches/loop_fixture.inc
* loop, counter and buffered outputs
XL VDD 0 PULSE_N TDC_EN CNT LOOP_ACT IR_LOOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ovf_tdc_loop
XN VDD 0 CNT CLR Q0 Q1 Q2 ovf_tdc_count
CWCN CNT 0 5f
XB0 Q0 0 0 VDD VDD QB0 sky130_fd_sc_hd__buf_2
XB1 Q1 0 0 VDD VDD QB1 sky130_fd_sc_hd__buf_2
XB2 Q2 0 0 VDD VDD QB2 sky130_fd_sc_hd__buf_2
XBL LOOP_ACT 0 0 VDD VDD LAB sky130_fd_sc_hd__buf_2
.options reltol=1e-5
.save v(VDD) v(PULSE_N) v(CNT) v(LOOP_ACT) v(TDC_EN) v(Q0) v(Q1) v(Q2) v(xl.N2) v(xl.FB)
.control
* ---- run 1: loop delay and first shrink
alterparam wp=8n
reset
tran 0.2n 200n
let hv = v(VDD)[0]/2
meas tran tfa when v(CNT)=$&hv fall=2
meas tran tfb when v(CNT)=$&hv fall=3
meas tran wa trig v(xl.N2) val=$&hv fall=2 targ v(xl.N2) val=$&hv rise=2
meas tran wb trig v(xl.N2) val=$&hv fall=5 targ v(xl.N2) val=$&hv rise=5
let loopd = tfb - tfa
let dw0 = (wa - wb)/3
let loop_ns = loopd*1e9
print loop_ns
set loopd = $&loopd
set dw0 = $&dw0
* ---- run 2: 0.40 loop delays
let wi = 0.4*$loopd
let ts = 10e-9 + (1.3*wi/$dw0 + 12)*$loopd
alterparam wp=$&wi
reset
tran 0.2n $&ts
let hv = v(VDD)[0]/2
meas tran pwin trig v(PULSE_N) val=$&hv fall=1 targ v(PULSE_N) val=$&hv rise=1
let bb = v(CNT) gt hv
let nb = length(bb)
let bf = bb[0,nb-2] - bb[1,nb-1]
let ff = bf gt 0.5
let nc = mean(ff)*length(ff)
let iend = nb - 1
let rst = (v(CNT)[iend] gt hv)*(v(xl.FB)[iend] gt hv)*(v(LOOP_ACT)[iend] lt hv)
let qv = (v(Q0)[iend] gt hv) + 2*(v(Q1)[iend] gt hv) + 4*(v(Q2)[iend] gt hv)
* Correct the count to the counter's three bits: a last, marginal pass can reach one and not
* the other.
let dq = qv - (nc - 8*floor(nc/8))
if dq gt 4
  let dq = dq - 8
end
if dq lt -4
  let dq = dq + 8
end
let qk = (dq ne 0)
let nc = nc + dq
set w1 = $&pwin
set c1 = $&nc
set r1 = $&rst
set q1 = $&qk
* ---- run 3: 0.48 loop delays
let wi = 0.48*$loopd
let ts = 10e-9 + (1.3*wi/$dw0 + 12)*$loopd
alterparam wp=$&wi
reset
tran 0.2n $&ts
let hv = v(VDD)[0]/2
meas tran pwin trig v(PULSE_N) val=$&hv fall=1 targ v(PULSE_N) val=$&hv rise=1
let bb = v(CNT) gt hv
let nb = length(bb)
let bf = bb[0,nb-2] - bb[1,nb-1]
let ff = bf gt 0.5
let nc = mean(ff)*length(ff)
let iend = nb - 1
let rst = (v(CNT)[iend] gt hv)*(v(xl.FB)[iend] gt hv)*(v(LOOP_ACT)[iend] lt hv)
let qv = (v(Q0)[iend] gt hv) + 2*(v(Q1)[iend] gt hv) + 4*(v(Q2)[iend] gt hv)
let dq = qv - (nc - 8*floor(nc/8))
if dq gt 4
  let dq = dq - 8
end
if dq lt -4
  let dq = dq + 8
end
let qk = (dq ne 0)
let nc = nc + dq
set w2 = $&pwin
set c2 = $&nc
set r2 = $&rst
set q2 = $&qk
* ---- run 4: 0.56 loop delays
let wi = 0.56*$loopd
let ts = 10e-9 + (1.3*wi/$dw0 + 12)*$loopd
alterparam wp=$&wi
reset
tran 0.2n $&ts
let hv = v(VDD)[0]/2
meas tran pwin trig v(PULSE_N) val=$&hv fall=1 targ v(PULSE_N) val=$&hv rise=1
let bb = v(CNT) gt hv
let nb = length(bb)
let bf = bb[0,nb-2] - bb[1,nb-1]
let ff = bf gt 0.5
let nc = mean(ff)*length(ff)
let iend = nb - 1
let rst = (v(CNT)[iend] gt hv)*(v(xl.FB)[iend] gt hv)*(v(LOOP_ACT)[iend] lt hv)
let qv = (v(Q0)[iend] gt hv) + 2*(v(Q1)[iend] gt hv) + 4*(v(Q2)[iend] gt hv)
let dq = qv - (nc - 8*floor(nc/8))
if dq gt 4
  let dq = dq - 8
end
if dq lt -4
  let dq = dq + 8
end
let qk = (dq ne 0)
let nc = nc + dq
set w3 = $&pwin
set c3 = $&nc
set r3 = $&rst
set q3 = $&qk
* ---- figures of runs 2-4
let wm = vector(3)
let cn = vector(3)
let wm[0] = $w1
let wm[1] = $w2
let wm[2] = $w3
let cn[0] = $c1
let cn[1] = $c2
let cn[2] = $c3
let count_1 = cn[0]
let count_2 = cn[1]
let count_3 = cn[2]
let width_1_ps = wm[0]*1e12
let width_2_ps = wm[1]*1e12
let width_3_ps = wm[2]*1e12
* least-squares count line
let mw = mean(wm)
let mc = mean(cn)
let sxy = mean((wm - mw)*(cn - mc))
let sxx = mean((wm - mw)*(wm - mw))
let slope = sxy/sxx
let dw_ps = 1e12/slope
let dead_ps = (mw - mc/slope)*1e12
let nl_counts = cn[1] - (cn[0] + (cn[2]-cn[0])*(wm[1]-wm[0])/(wm[2]-wm[0]))
let fs_ns = 205*dw_ps*1e-3
let rest_ok = $r1*$r2*$r3
let runt_fix = $q1 + $q2 + $q3
print count_1 count_2 count_3 width_1_ps width_2_ps width_3_ps
print dw_ps dead_ps fs_ns nl_counts rest_ok runt_fix
set dwx = $&dw_ps
* ---- run 5: latch and release
let w5 = 5*205*$dwx*1e-12
let tsamp = 10e-9 + w5 + 3*$loopd
let tdis = tsamp + $loopd
let ts = tdis + 2*$loopd
set tsamp = $&tsamp
let te = ts - 1e-9
set tend = $&te
alterparam wp=$&w5
alterparam toff=$&tdis
reset
tran 0.2n $&ts
let hv = v(VDD)[0]/2
meas tran vlat find v(LOOP_ACT) at=$tsamp
meas tran vn2 find v(xl.N2) at=$tend
meas tran vact2 find v(LOOP_ACT) at=$tend
let latched_act = vlat/(2*hv)
let en_rest_ok = (vn2 gt hv)*(vact2 lt hv)
print latched_act en_rest_ok
.endc
.end
