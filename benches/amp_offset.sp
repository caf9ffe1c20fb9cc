* Amplifier offset with mismatch
* CPU at tt: 0.8 s a sample

* fixture as benches/amp_dc.sp
vdd vdd 0 {vdd}
vcm scm 0 0.9
vsd sdp scm dc 0
rsp sdp inp 2k
rsn scm inn 2k
vref vref 0 0.8
rvrc vref vrc 20k
cvrc vrc 0 4p
ib vdd ib 5u
vrng rng0 0 0
rrng rng0 rng 1k
xdut vdd 0 inp inn outp outn vrc rng ib vdd ovf_amp
xlp vdd outp lsp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln vdd outn lsn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd1 lsp lsc 0 sky130_fd_pr__res_high_po_0p35 l=38.5
xrd2 lsc lsn 0 sky130_fd_pr__res_high_po_0p35 l=38.5
ilp lsp 0 10u
iln lsn 0 10u
* tight tolerance for tenths of a mV on 1 V nodes
.options reltol=1e-6 vntol=1e-9
.control
set num_threads=1
op
* gain 1
let vos = 1e3*(v(xdut.vga)-v(xdut.vgb))
let vs1 = 1e3*(v(outp)-v(outn))/0.995
let cm1 = (v(outp)+v(outn))/2
echo "vos_amp_mv = $&vos"
echo "vos_sens_g1_mv = $&vs1"
echo "cm_out = $&cm1"
* gain 10
let vddx = v(vdd)
alter vrng dc = $&vddx
op
let vs10 = 1e3*(v(outp)-v(outn))/9.91
echo "vos_sens_g10_mv = $&vs10"
.endc
.end
