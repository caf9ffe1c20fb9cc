* Amplifier settling after RANGE
* CPU at tt: 2.5 s

* fixture as benches/amp_dc.sp, +1 mT
vdd vdd 0 {vdd}
vcm scm 0 0.9
vsd sdp scm dc 10m
rsp sdp inp 2k
rsn scm inn 2k
vref vref 0 0.8
rvrc vref vrc 20k
cvrc vrc 0 4p
ib vdd ib 5u
vrng rng0 0 pulse(0 {vdd} 5u 1n 1n 25u 100u)
rrng rng0 rng 1k
xdut vdd 0 inp inn outp outn vrc rng ib vdd ovf_amp
xlp vdd outp lsp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln vdd outn lsn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd1 lsp lsc 0 sky130_fd_pr__res_high_po_0p35 l=38.5
xrd2 lsc lsn 0 sky130_fd_pr__res_high_po_0p35 l=38.5
ilp lsp 0 10u
iln lsn 0 10u
.save v(outp) v(outn) v(rng)
* tight tolerance: the default leaves 50-120 uV of ripple
.options reltol=1e-5 vntol=1e-8
.control
set num_threads=1
tran 5n 55u 0 10n
let vo = v(outp)-v(outn)
* gain 1 to 10 at 5 us
meas tran vf10 find vo at=29.9u
meas tran vi1 find vo at=4.9u
let err = abs(vo - vf10)
let tol = 100u
let ts = -1
meas tran ts when err=tol fall=last from=5u to=29.9u
if ts > 0
  let tsu = (ts-5u)*1e6
  echo "settle_g1_g10_us = $&tsu"
end
* gain 10 to 1 at 30 us
meas tran vf1 find vo at=54.9u
let err2 = abs(vo - vf1)
let ts2 = -1
meas tran ts2 when err2=tol fall=last from=30u to=54.9u
if ts2 > 0
  let tsu2 = (ts2-30u)*1e6
  echo "settle_g10_g1_us = $&tsu2"
end
* swing and CM
meas tran vomax max vo from=5u to=29.9u
meas tran vomin min vo from=30u to=54.9u
let cmo = (v(outp)+v(outn))/2
meas tran cmmax max cmo from=5u to=55u
meas tran cmmin min cmo from=5u to=55u
let g10 = vf10/10m
let g1 = vf1/10m
echo "gain after settling: $&g10 (range high), $&g1 (range low); before: $&vi1 V"
.endc
.end
