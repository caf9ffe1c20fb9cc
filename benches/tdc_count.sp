* Counter stages alone

* supply
Vsup VDD 0 {vdd}
* CK: 13 pulses, clear, 5 short pulses
Vck C0 0 pwl(0.000n {vdd} 10.000n {vdd} 10.050n 0 11.050n 0 11.100n {vdd} 16.000n {vdd} 16.050n 0 17.050n 0 17.100n {vdd} 22.000n {vdd} 22.050n 0 23.050n 0 23.100n {vdd} 28.000n {vdd} 28.050n 0 29.050n 0 29.100n {vdd} 34.000n {vdd} 34.050n 0 35.050n 0 35.100n {vdd} 40.000n {vdd} 40.050n 0 41.050n 0 41.100n {vdd} 46.000n {vdd} 46.050n 0 47.050n 0 47.100n {vdd} 52.000n {vdd} 52.050n 0 53.050n 0 53.100n {vdd} 58.000n {vdd} 58.050n 0 59.050n 0 59.100n {vdd} 64.000n {vdd} 64.050n 0 65.050n 0 65.100n {vdd} 70.000n {vdd} 70.050n 0 71.050n 0 71.100n {vdd} 76.000n {vdd} 76.050n 0 77.050n 0 77.100n {vdd} 82.000n {vdd} 82.050n 0 83.050n 0 83.100n {vdd} 120.000n {vdd} 120.030n 0 120.230n 0 120.260n {vdd} 123.000n {vdd} 123.030n 0 123.230n 0 123.260n {vdd} 126.000n {vdd} 126.030n 0 126.230n 0 126.260n {vdd} 129.000n {vdd} 129.030n 0 129.230n 0 129.260n {vdd} 132.000n {vdd} 132.030n 0 132.230n 0 132.260n {vdd})
Rck C0 C1 1k
XCD C1 0 0 VDD VDD CK sky130_fd_sc_hd__buf_2
CWCN CK 0 5f
* CLR
Vcl L0 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0)
XLD L0 0 0 VDD VDD CLR sky130_fd_sc_hd__buf_2
* counter and buffered outputs
XN VDD 0 CK CLR Q0 Q1 Q2 ovf_tdc_count
XB0 Q0 0 0 VDD VDD QB0 sky130_fd_sc_hd__buf_2
XB1 Q1 0 0 VDD VDD QB1 sky130_fd_sc_hd__buf_2
XB2 Q2 0 0 VDD VDD QB2 sky130_fd_sc_hd__buf_2
.options reltol=1e-5
.control
tran 20p 140n
let hv = v(VDD)[0]/2
* Q after each phase
meas tran v0a find v(Q0) at=95n
meas tran v1a find v(Q1) at=95n
meas tran v2a find v(Q2) at=95n
meas tran v0b find v(Q0) at=115n
meas tran v1b find v(Q1) at=115n
meas tran v2b find v(Q2) at=115n
meas tran v0c find v(Q0) at=138n
meas tran v1c find v(Q1) at=138n
meas tran v2c find v(Q2) at=138n
* narrowest CK pulse
meas tran ckw trig v(CK) val=$&hv fall=14 targ v(CK) val=$&hv rise=14
let q_13 = (v0a gt hv) + 2*(v1a gt hv) + 4*(v2a gt hv)
let q_clr = (v0b gt hv) + 2*(v1b gt hv) + 4*(v2b gt hv)
let q_5 = (v0c gt hv) + 2*(v1c gt hv) + 4*(v2c gt hv)
let ck_min_ps = ckw*1e12
print q_13 q_clr q_5 ck_min_ps
.endc
.end
