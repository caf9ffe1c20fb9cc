* bias: operating currents of the reference, each output into an NMOS diode like its block's
* (design bench; prints uA and the supply current)
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_pin 0 0.8
Rref vref_pin vref 20k
Cref vref 0 4p
Xb vdd 0 en vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc ovf_bias
* loads: 0 V ammeters into NMOS diodes (lvt W=4 L=2, the receiving blocks' unit)
Vma ib_amp da 0
Xda da da 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmca ib_cmpa dca 0
Xdca dca dca 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmcb ib_cmpb dcb 0
Xdcb dcb dcb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmcs ib_cas dcs 0
Xdcs dcs dcs 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmgm ir_gm dgm 0
Xdgm dgm dgm 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vmtd ir_tdc dtd 0
Xdtd dtd dtd 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
op
let i_amp_ua = i(vma)*1e6
let i_cmpa_ua = i(vmca)*1e6
let i_cas_ua = i(vmcs)*1e6
let ir_gm_ua = i(vmgm)*1e6
let ir_tdc_ua = i(vmtd)*1e6
let idd_ua = -i(vdd)*1e6
let own_ua = idd_ua - i_amp_ua - i_cmpa_ua - i(vmcb)*1e6 - i_cas_ua - ir_gm_ua - ir_tdc_ua
print i_amp_ua i_cmpa_ua i_cas_ua ir_gm_ua ir_tdc_ua idd_ua own_ua
print v(xb.nb) v(xb.pb) v(xb.rx) v(xb.su) v(xb.oto) v(xb.pr)
alter ven dc=0
op
let off_ua = -i(vdd)*1e6
print off_ua
.endc
.end
