* Loop trim law
* CPU at tt: about 45 s

.param t0=10n wp=8n
* supply
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 0.5
* pulse, TDC_EN and CNT_CLR drivers
Vp P0 0 pwl(0 0 {t0} 0 {t0+0.1n} {vdd} {t0+0.1n+wp} {vdd} {t0+0.2n+wp} 0)
Rp P0 P1 1k
XPD P1 0 0 VDD VDD PULSE_N sky130_fd_sc_hd__inv_2
CWPN PULSE_N 0 10f
Ve E0 0 pwl(0 0 4n 0 4.1n {vdd})
XED E0 0 0 VDD VDD TDC_EN sky130_fd_sc_hd__buf_2
Vc C0 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
XCD C0 0 0 VDD VDD CLR sky130_fd_sc_hd__buf_2
.include benches/loop_fixture.inc
* loop and counter
XL VDD 0 PULSE_N TDC_EN CNT LOOP_ACT IR_LOOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ovf_tdc_loop
XN VDD 0 CNT CLR Q0 Q1 Q2 ovf_tdc_count
CWCN CNT 0 5f
.options reltol=1e-5
.save v(VDD) v(CNT) v(xl.N2)
.control
* ---- run 1: loop delay
tran 0.2n 100n 0 2n
let hv = v(VDD)[0]/2
meas tran tfa when v(CNT)=$&hv fall=2
meas tran tfb when v(CNT)=$&hv fall=3
let loopd = tfb - tfa
let loop_ns = loopd*1e9
print loop_ns
let wi = 0.45*loopd
let ts = 10e-9 + 12*loopd
set tsv = $&ts
alterparam wp=$&wi
* ---- run 2: code 0
alterparam b4=0
reset
tran 0.2n $tsv 0 2n
let hv = v(VDD)[0]/2
meas tran wa trig v(xl.N2) val=$&hv fall=2 targ v(xl.N2) val=$&hv rise=2
meas tran wb trig v(xl.N2) val=$&hv fall=9 targ v(xl.N2) val=$&hv rise=9
let dw_c0_ps = (wa - wb)/7*1e12
print dw_c0_ps
set d0 = $&dw_c0_ps
* ---- run 3: code 16
alterparam b4=1
reset
tran 0.2n $tsv 0 2n
let hv = v(VDD)[0]/2
meas tran wc trig v(xl.N2) val=$&hv fall=2 targ v(xl.N2) val=$&hv rise=2
meas tran wd trig v(xl.N2) val=$&hv fall=9 targ v(xl.N2) val=$&hv rise=9
let dw_c16_ps = (wc - wd)/7*1e12
print dw_c16_ps
* ---- run 4: code 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
tran 0.2n $tsv 0 2n
let hv = v(VDD)[0]/2
meas tran we trig v(xl.N2) val=$&hv fall=2 targ v(xl.N2) val=$&hv rise=2
meas tran wf trig v(xl.N2) val=$&hv fall=9 targ v(xl.N2) val=$&hv rise=9
let dw_c31_ps = (we - wf)/7*1e12
let step_ps = (dw_c31_ps - $d0)/31
print dw_c31_ps step_ps
.endc
.end
