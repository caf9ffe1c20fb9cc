* Drawn core systematic offset
* CPU at tt: 0.33 min

* tight tolerance for crossing differences of a few ps
.options reltol=1e-4
.param iu=10u x=0.005
Vdd vdd 0 {vdd}

* bias currents, 5 uA each
Iibc vdd ibc 5u
Iiba vdd iba 5u
Iibb vdd ibb 5u

* VREF pin and branches
Vref vref_pin 0 0.8
Rref vref_pin vref 1k
Cref vref 0 2p
Xra vref vra 0 sky130_fd_pr__res_high_po_0p35 l=20
Xca vra 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
Xrb vref vrb 0 sky130_fd_pr__res_high_po_0p35 l=20
Xcb vrb 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45

* transconductor outputs, split by x
Idp dp 0 {iu*(1+x)}
Idn dn 0 {iu*(1-x)}

* reset and core
Vrst rst0 0 pulse({vdd} 0 20n 100p 100p 1u 2u)
Rrst rst0 rst 50
Xc vdd 0 dp dn rst vra vrb ibc iba ibb ca cb ovf_core

* pulse former's load
XLPA cal ca vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLNA cal ca 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLPB cbl cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLNB cbl cb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cla ca 0 5f
Clb cb 0 5f
.save v(vdd) v(ca) v(cb)

.control
set num_threads=1

* split +0.5 %
tran 5p 90n
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
meas tran ta1 when v(ca)=$&vh rise=1
meas tran tb1 when v(cb)=$&vh rise=1
let dt1 = tb1 - ta1

* split -0.5 %
alterparam x=-0.005
reset
tran 5p 90n
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
meas tran ta2 when v(ca)=$&vh rise=1
meas tran tb2 when v(cb)=$&vh rise=1
let dt2 = tb2 - ta2
let dt1 = tran1.dt1
let ta1 = tran1.ta1
let tb1 = tran1.tb1

* zero crossing in x (x = 0.1 at 10 mT full scale)
let x0 = 0.005 - dt1*(-0.01)/(dt2 - dt1)
let offset = x0/0.1*10
let t_ns = (ta1 + tb1)/2*1e9 - 20
let dt1_ps = dt1*1e12
let dt2_ps = dt2*1e12
echo "offset_mT = $&offset"
echo "tcross_ns = $&t_ns"
echo "dt_plus_ps = $&dt1_ps"
echo "dt_minus_ps = $&dt2_ps"
.endc
.end
