* tdc_drive: the loop's shrink driver (XDPN/XDPP of ip/tdc_loop.sp, same devices and junctions),
* pull-down against pull-up at VDS = VDD/2 with the gate at the rail: the P-weak ratio that sets
* the sign of the shrink (at least 2 at every corner, sf and fs at -40 and 85 C
* included). Figures: idn_ua, idp_ua, pd_over_pu.
Vsup VDD 0 {vdd}
Vh HN 0 {vdd/2}
Vhp HP 0 {vdd/2}
XDPN HN VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDPP HP 0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.control
op
let idn_ua = abs(i(Vh))*1e6
let idp_ua = abs(i(Vhp))*1e6
let pd_over_pu = idn_ua/idp_ua
print idn_ua idp_ua pd_over_pu
.endc
.end
