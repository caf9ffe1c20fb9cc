* Comparators on the ramp pair
* CPU at tt: about 26 s

.param vdiff=0.1
* reference
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_pin 0 0.8
Rref vref_pin vref 1k
Cref vref 0 2p
Xb vdd 0 en vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc ir_loop rx rx ovf_bias
* amplifier and loop loads
Xda ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt ir_tdc ir_tdc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdl ir_loop ir_loop 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=6.4 ad=7.42 as=7.42 pd=51.78 ps=51.78
* comparator VREF branches
Xra vref vra 0 sky130_fd_pr__res_high_po_0p35 l=20
Xca vra 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
Xrb vref vrb 0 sky130_fd_pr__res_high_po_0p35 l=20
Xcb vrb 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
* differential input about 1.0 V
Vip ip 0 {1.0+vdiff/2}
Vin in 0 {1.0-vdiff/2}
Xg vdd 0 ip in dp dn ir_gm ovf_gm
* reset and ramp pair
Vrst rst0 0 pulse({vdd} 0 200n 100p 100p 1u 2u)
Rrst rst0 rst 50
XR vdd 0 dp dn rampa rampb rst ib_cas ovf_ramp
* comparators, supply and bias sensed
Vsa vdd vdda 0
Vsb vdd vddb 0
Via ib_cmpa iba 0
Vib ib_cmpb ibb 0
XCA vdda 0 rampa vra ca iba ovf_comp
XCB vddb 0 rampb vrb cb ibb ovf_comp
* pulse former's load
XLPA cal ca vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLNA cal ca 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLPB cbl cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLNB cbl cb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cla ca 0 5f
Clb cb 0 5f
.save v(vdd) v(rampa) v(rampb) v(ca) v(cb) v(vra) v(vrb) v(rst) i(vsa) i(vsb) i(via) i(vib)
.control
set num_threads=1
* crossings and slopes
tran 5p 300n 150n
meas tran ta when v(ca)={vdd/2} rise=1
meas tran tb when v(cb)={vdd/2} rise=1
meas tran xa when v(rampa)=0.8 rise=1
meas tran xb when v(rampb)=0.8 rise=1
meas tran sa1 when v(rampa)=0.75 rise=1
meas tran sa2 when v(rampa)=0.85 rise=1
meas tran sb1 when v(rampb)=0.75 rise=1
meas tran sb2 when v(rampb)=0.85 rise=1
* output rise, kicks and currents
meas tran ra10 when v(ca)={0.1*vdd} rise=1
meas tran ra90 when v(ca)={0.9*vdd} rise=1
meas tran vra0 find v(vra) at=199n
meas tran vrb0 find v(vrb) at=199n
meas tran vraxa find v(vra) when v(rampa)=0.8 rise=1
meas tran vrbxb find v(vrb) when v(rampb)=0.8 rise=1
meas tran vramax max v(vra) from=200n to=300n
meas tran vramin min v(vra) from=200n to=300n
meas tran ia_rest avg i(vsa) from=190n to=199n
meas tran ib_rest avg i(via) from=190n to=199n
meas tran ia_high avg i(vsa) from=280n to=300n
meas tran ib_high avg i(via) from=280n to=300n
meas tran ibb_rest avg i(vib) from=190n to=199n
* figures
let dly_a_ps = (ta - xa)*1e12
let dly_b_ps = (tb - xb)*1e12
let slope_a = 0.1/(sa2 - sa1)*1e-9
let slope_b = 0.1/(sb2 - sb1)*1e-9
let pulse_ns = (tb - ta)*1e9
let ramp_dt_ns = (xb - xa)*1e9
let pulse_err_ps = (tb - ta - xb + xa)*1e12
let rise_a_ps = (ra90 - ra10)*1e12
let kick_pre_a_mv = (vraxa - vra0)*1e3
let kick_pre_b_mv = (vrbxb - vrb0)*1e3
let kick_max_a_mv = max(abs(vramax - vra0), abs(vramin - vra0))*1e3
let icomp_rest_ua = (ia_rest + ib_rest)*1e6
let icomp_high_ua = (ia_high + ib_high)*1e6
let ib_a_ua = ib_rest*1e6
let ib_b_ua = ibb_rest*1e6
print dly_a_ps dly_b_ps slope_a slope_b pulse_ns ramp_dt_ns pulse_err_ps rise_a_ps
print kick_pre_a_mv kick_pre_b_mv kick_max_a_mv icomp_rest_ua icomp_high_ua ib_a_ua ib_b_ua
.endc
.end
