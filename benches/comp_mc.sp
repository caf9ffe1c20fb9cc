* Comparator offset and delay, mismatch
* CPU at tt: about 4 min a sample

.param slope=0.04
* reference
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_pin 0 0.8
Rref vref_pin vref 1k
Cref vref 0 2p
Xb vdd 0 en vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc ir_loop rx rx ovf_bias
* other bias loads
Xda ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdc ib_cas ib_cas 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdl ir_loop ir_loop 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=6.4 ad=7.42 as=7.42 pd=51.78 ps=51.78
Xdg ir_gm ir_gm 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt ir_tdc ir_tdc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VREF branches
Xra vref vra 0 sky130_fd_pr__res_high_po_0p35 l=20
Xca vra 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
Xrb vref vrb 0 sky130_fd_pr__res_high_po_0p35 l=20
Xcb vrb 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
* ramps: DC for the offset, PWL for the delay
Vpa pa 0 dc 0.8 pwl(0 0 20n 0 60n {40n*slope/1n})
Vpb pb 0 dc 0.8 pwl(0 0 20n 0 60n {40n*slope/1n})
Rpa pa rampa 1k
Rpb pb rampb 1k
Cpa rampa 0 1p
Cpb rampb 0 1p
XCA vdd 0 rampa vra ca ib_cmpa ovf_comp
XCB vdd 0 rampb vrb cb ib_cmpb ovf_comp
* pulse former's load
XLPA cal ca vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLNA cal ca 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLPB cbl cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLNB cbl cb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cla ca 0 5f
Clb cb 0 5f
.save v(vdd) v(rampa) v(rampb) v(ca) v(cb)
.control
set num_threads=1
* DC trip points
dc vpa 0.74 0.86 0.00005
meas dc vta when v(ca)=0.9 cross=1
dc vpb 0.74 0.86 0.00005
meas dc vtb when v(cb)=0.9 cross=1
* delay past VREF
tran 5p 60n
meas tran xa when v(rampa)=0.8 rise=1
meas tran xb when v(rampb)=0.8 rise=1
meas tran ta when v(ca)={vdd/2} rise=1
meas tran tb when v(cb)={vdd/2} rise=1
meas tran sa1 when v(rampa)=0.75 rise=1
meas tran sa2 when v(rampa)=0.85 rise=1
* figures
let vos_a_mv = (dc1.vta - 0.8)*1e3
let vos_b_mv = (dc2.vtb - 0.8)*1e3
let slope_mv_ps = 0.1/(sa2 - sa1)*1e-9
let dly_a_ps = (ta - xa)*1e12
let dly_b_ps = (tb - xb)*1e12
let dyn_a_ps = dly_a_ps - vos_a_mv/slope_mv_ps
let dyn_b_ps = dly_b_ps - vos_b_mv/slope_mv_ps
let ddly_ps = dly_a_ps - dly_b_ps
let ddyn_ps = dyn_a_ps - dyn_b_ps
let dvos_mv = vos_a_mv - vos_b_mv
print vos_a_mv vos_b_mv dvos_mv slope_mv_ps dly_a_ps dly_b_ps ddly_ps dyn_a_ps ddyn_ps
.endc
.end
