ctrl probe: how signoff passes the kit cells and $ROOT
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vdd 0 {vdd}
xc vdd 0 clk en rng 0 0 0 0 0 en_a rng_a rrst tdc cclr c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 valid ovf_ctrl_x
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
ven en 0 pwl(0 0 3.2u 0 3.201u {vdd})
vrng rng 0 0
* probe: $ROOT in a deck line
.model ctrl_probe_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ovf_ctrl.vvp"]
.param probe_root_len=1

.control
set num_threads=1
tran 1n 10u
meas tran x find v(tdc) at=6u
shell env | grep -i root
echo root is $ROOT
.endc
.end
