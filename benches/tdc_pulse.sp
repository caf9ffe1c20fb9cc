* Pulse former and arbiter

* supply
Vsup VDD 0 {vdd}
* A first, B first, both together
Vsa SA 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 80.5n 0 80.6n {vdd} 110n {vdd} 110.1n 0 150n 0 150.1n {vdd} 180n {vdd} 180.1n 0)
Vsb SB 0 pwl(0 0 10.5n 0 10.6n {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 110n {vdd} 110.1n 0 150n 0 150.1n {vdd} 180n {vdd} 180.1n 0)
Rsa SA SA1 1k
Rsb SB SB1 1k
XDA SA1 0 0 VDD VDD CA sky130_fd_sc_hd__buf_2
XDB SB1 0 0 VDD VDD CB sky130_fd_sc_hd__buf_2
CWCA CA 0 10f
CWCB CB 0 10f
* pulse former, loop at rest, SIGN buffer
XP VDD 0 CA CB PULSE_N SIGN ovf_pulse
CWPN PULSE_N 0 10f
XL VDD 0 PULSE_N 0 CNT LOOP_ACT IRL 0 0 0 0 0 ovf_tdc_loop
XBS SIGN 0 0 VDD VDD SGB sky130_fd_sc_hd__buf_2
.options reltol=1e-5
.save v(VDD) v(CA) v(CB) v(PULSE_N) v(SIGN)
.control
tran 0.1n 200n
let hv = v(VDD)[0]/2
meas tran ta1 when v(CA)=$&hv rise=1
meas tran tb1 when v(CB)=$&hv rise=1
meas tran ta2 when v(CA)=$&hv rise=2
meas tran tb2 when v(CB)=$&hv rise=2
meas tran width_a trig v(PULSE_N) val=$&hv fall=1 targ v(PULSE_N) val=$&hv rise=1
meas tran width_b trig v(PULSE_N) val=$&hv fall=2 targ v(PULSE_N) val=$&hv rise=2
meas tran width_0 trig v(PULSE_N) val=$&hv fall=3 targ v(PULSE_N) val=$&hv rise=3
meas tran vsa find v(SIGN) at=30.5n
meas tran vsb find v(SIGN) at=100.5n
* figures
let width_a_ps = width_a*1e12
let width_b_ps = width_b*1e12
let width_0_ps = width_0*1e12
let ab_diff_ps = (width_a - width_b)*1e12
let delta_ps = ((width_a - (tb1 - ta1)) + (width_b - (ta2 - tb2)))/2*1e12
let delta0_ps = width_0_ps
let sign_a = vsa/(2*hv)
let sign_b = vsb/(2*hv)
print width_a_ps width_b_ps ab_diff_ps delta_ps delta0_ps sign_a sign_b
.endc
.end
