* Transconductor split at full scale
* CPU at tt: 1 s

.include ip/core.sp
.options reltol=1e-5

* ---- supply, VREF and its comparator branches
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_pin 0 0.8
Rref vref_pin vref 1k
Xb vdd 0 en vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc ir_loop rx rx ovf_bias
Xda ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt ib_cas ib_cas 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdl ir_loop ir_loop 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=6.4 ad=7.42 as=7.42 pd=51.78 ps=51.78
Xra vref vra 0 sky130_fd_pr__res_high_po_0p35 l=20
Xca vra 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
Xrb vref vrb 0 sky130_fd_pr__res_high_po_0p35 l=20
Xcb vrb 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45

* ---- transconductor at the amplifier's output CM, outputs sensed into the ramp mirrors
.param vdiff=0.1
Vip ip 0 {1.0+vdiff/2}
Vin in 0 {1.0-vdiff/2}
Xg vdd 0 ip in dpg dng ir_gm ovf_gm
Vmp dp dpg 0
Vmn dn dng 0
Vrst rst 0 {vdd}
Xc vdd 0 dp dn rst vra vrb ir_tdc ib_cmpa ib_cmpb ca cb ovf_core

.control
set num_threads=1
* full scale of either range at the amplifier's output (gain 1 at 10 mV/mT, gain 10 at 1 mT)
op
let split_pos = (i(vmp) - i(vmn))/(i(vmp) + i(vmn))
alterparam vdiff=-0.1
reset
op
let split_neg = (i(vmn) - i(vmp))/(i(vmp) + i(vmn))
echo "split_fs = $&op1.split_pos"
echo "split_fs = $&split_neg"
.endc
.end
