* tdc_inv: inverter delay probe
Vdd vdd 0 {vdd}
Vin in0 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
Rin in0 in 100
xb in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_1
XM1 o b1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2 o b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
C1 o 0 2f
.tran 1p 6n
.control
run
let hv = v(vdd)[0]/2
meas tran tphl trig v(b1) val=$&hv rise=1 targ v(o) val=$&hv fall=1
meas tran tplh trig v(b1) val=$&hv fall=1 targ v(o) val=$&hv rise=1
print tphl tplh
.endc
.end
