* Full-scale conversion run time
* CPU at tt: 2 min 14 s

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
* 205 dW plus the dead zone at tt
let wt = 11.0e-9
alterparam wp=$&wt
reset
tran 0.2n 4u
let hv = v(VDD)[0]/2
meas tran pwin trig v(PULSE_N) val=$&hv fall=1 targ v(PULSE_N) val=$&hv rise=1
meas tran tfa when v(CNT)=$&hv fall=3
meas tran tfb when v(CNT)=$&hv fall=4
meas tran wa trig v(xl.N2) val=$&hv fall=3 targ v(xl.N2) val=$&hv rise=3
meas tran wb trig v(xl.N2) val=$&hv fall=23 targ v(xl.N2) val=$&hv rise=23
meas tran wc trig v(xl.N2) val=$&hv fall=60 targ v(xl.N2) val=$&hv rise=60
meas tran wd trig v(xl.N2) val=$&hv fall=80 targ v(xl.N2) val=$&hv rise=80
* count, rest and counter check
let bb = v(CNT) gt hv
let nb = length(bb)
let bf = bb[0,nb-2] - bb[1,nb-1]
let ff = bf gt 0.5
let count = mean(ff)*length(ff)
let iend = nb - 1
let rest_ok = (v(CNT)[iend] gt hv)*(v(xl.FB)[iend] gt hv)*(v(LOOP_ACT)[iend] lt hv)
let qv = (v(Q0)[iend] gt hv) + 2*(v(Q1)[iend] gt hv) + 4*(v(Q2)[iend] gt hv)
let q_ok = (qv eq (count - 8*floor(count/8)))
let loop_ns = (tfb - tfa)*1e9
let width_ps = pwin*1e12
let dw_early_ps = (wa - wb)/20*1e12
let dw_late_ps = (wc - wd)/20*1e12
let dead_ps = width_ps - count*dw_late_ps
let loop_over_pulse = (tfb - tfa)/pwin
print width_ps count loop_ns dw_early_ps dw_late_ps dead_ps loop_over_pulse rest_ok q_ok
.endc
.end
