* Amplifier dead start
* CPU at tt: 1.6 s

* fixture as benches/amp_dc.sp, ramped from 0
vdd vdd 0 pwl(0 0 1u {vdd})
vcm scm 0 0.9
vsd sdp scm dc 5m
rsp sdp inp 2k
rsn scm inn 2k
vref vref 0 0.8
rvrc vref vrc 20k
cvrc vrc 0 4p
.param ib_amp = 5u
ib vdd ib pwl(0 0 1u {ib_amp})
vrng rng0 0 pwl(0 0 30u 0 30.001u {vdd})
rrng rng0 rng 1k
xdut vdd 0 inp inn outp outn vrc rng ib vdd ovf_amp
xlp vdd outp lsp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln vdd outn lsn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd1 lsp lsc 0 sky130_fd_pr__res_high_po_0p35 l=38.5
xrd2 lsc lsn 0 sky130_fd_pr__res_high_po_0p35 l=38.5
ilp lsp 0 pwl(0 0 1u 10u)
iln lsn 0 pwl(0 0 1u 10u)
.save v(outp) v(outn)
.control
set num_threads=1
tran 10n 60u 0 20n uic
* CM and gain on each range
let vo = v(outp)-v(outn)
let cmo = (v(outp)+v(outn))/2
meas tran cm1 find cmo at=29u
meas tran vo1 find vo at=29u
meas tran cm10 find cmo at=59u
meas tran vo10 find vo at=59u
let g1 = vo1/5m
let g10 = vo10/5m
echo "startup_cm_g1 = $&cm1"
echo "startup_gain_g1 = $&g1"
echo "startup_cm_g10 = $&cm10"
echo "startup_gain_g10 = $&g10"
* CM rise time
let t5 = -1
meas tran t5 when cmo=0.98 rise=1
if t5 > 0
  let t5u = t5*1e6
  echo "startup_cm_up_us = $&t5u"
end
.endc
.end
