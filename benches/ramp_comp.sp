* Transconductor, ramps and comparators

.include ip/core.sp
.param vdiff=0.1
* reference
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_pin 0 0.8
Rref vref_pin vref 1k
Xb vdd 0 en vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc ir_loop rx rx ovf_bias
* amplifier load and spare IB_CAS diode
Xda ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt ib_cas ib_cas 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdl ir_loop ir_loop 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=6.4 ad=7.42 as=7.42 pd=51.78 ps=51.78
* comparator VREF branches
Xra vref vra 0 sky130_fd_pr__res_high_po_0p35 l=20
Xca vra 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
Xrb vref vrb 0 sky130_fd_pr__res_high_po_0p35 l=20
Xcb vrb 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
* differential input about 1.0 V
Vip ip 0 {1.0+vdiff/2}
Vin in 0 {1.0-vdiff/2}
Xg vdd 0 ip in dpg dng ir_gm ovf_gm
Vmp dp dpg 0
Vmn dn dng 0
* reset and core
Vrst rst0 0 pulse({vdd} 0 200n 100p 100p 1u 2u)
Rrst rst0 rst 50
Xc vdd 0 dp dn rst vra vrb ir_tdc ib_cmpa ib_cmpb ca cb ovf_core
Cla ca 0 5f
Clb cb 0 5f
.control
set num_threads=1
* operating point
op
let ip_ua = i(vmp)*1e6
let in_ua = i(vmn)*1e6
let di_i = (ip_ua - in_ua)/(ip_ua + in_ua)
let isup_ua = -i(vdd)*1e6
print ip_ua in_ua di_i isup_ua v(dp) v(dn) v(xg.sp) v(xc.xr.vcp) v(xc.xr.sa)
* crossings after reset
tran 5p 300n 150n
meas tran ta trig v(rst) val=0.9 fall=1 targ v(ca) val=0.9 rise=1
meas tran tb trig v(rst) val=0.9 fall=1 targ v(cb) val=0.9 rise=1
meas tran xa when v(xc.rampa)=0.8 rise=1
meas tran xb when v(xc.rampb)=0.8 rise=1
meas tran sa1 when v(xc.rampa)=0.3 rise=1
meas tran sa2 when v(xc.rampa)=0.6 rise=1
meas tran ca_t when v(ca)=0.9 rise=1
let slope_a = 0.3/(sa2 - sa1)
let cnode_pf = 4*op1.ip_ua*1e-6/slope_a*1e12
let pulse_ns = (tb - ta)*1e9
let t0_ns = cnode_pf*0.8/(2*(op1.ip_ua + op1.in_ua))*1e3
let ta_ns = ta*1e9
let tb_ns = tb*1e9
let dly_a_ps = (ca_t - xa)*1e12
* kick of A's trip on B's threshold
meas tran vra0 find v(vra) at=190n
meas tran vrb0 find v(vrb) at=190n
meas tran vrax find v(vra) at=xa
meas tran vrbx find v(vrb) at=xb
meas tran sb1 when v(xc.rampb)=0.3 rise=1
meas tran sb2 when v(xc.rampb)=0.6 rise=1
let dva = vrax - vra0
let dvb = vrbx - vrb0
let vrb_kick_uv = (dvb - dva)*1e6
let kick_ps = (dvb - dva)/(0.3/(sb2 - sb1))*1e12
print op1.di_i ta_ns tb_ns pulse_ns cnode_pf t0_ns dly_a_ps vrb_kick_uv kick_ps
.endc
.end
