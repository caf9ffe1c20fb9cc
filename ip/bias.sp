* Bias reference
.subckt ovf_bias VDD VSS EN VREF IB_AMP IB_CMPA IB_CMPB IB_CAS IR_GM IR_TDC IR_LOOP RXF RXS

* ---- enable inverter
XEI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- beta multiplier, 5 uA
* N2 as four separate units, so they mismatch independently
XN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2A PB NB NS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2B PB NB NS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2C PB NB NS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2D PB NB NS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RS, 15 kOhm for the 1:4 pair's dVGS at 5 uA
XRS NS VSS VSS sky130_fd_pr__res_high_po_0p35 l=15
* PMOS mirror, L=2 for output resistance
XP3 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP4 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PB decoupling, 0.5 pF
XCPB PB VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ---- start-up
* PSU1 W/L 0.42/20 limits the standing current to a few hundred nA
XPSU0 SUP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPSU1 SU VSS SUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNSU2 SU NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* injector into PB
XNSU3 PB SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-down switches
XPPD1 PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNPD1 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNPD2 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- copies, 5 uA each
XPAMP IB_AMP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCA IB_CMPA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCB IB_CMPB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCAS IB_CAS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPOTA OTAT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- VREF/R loop
* A PMOS pass device holds VREF across R_B. An NMOS follower under a PMOS diode has no headroom
* at 1.62 V.
* OTA tail mirror
XNOTD OTAT OTAT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNOTT OTS OTAT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OTA pair (RXS on the diode side)
XNOA OTM RXS OTS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNOB PG VREF OTS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* OTA load mirror
XPOA OTM OTM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOB PG OTM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* compensation on PG, 2 pF to VDD
* unity gain near 10 MHz, below the R_B node's pole
XCPG PG VDD sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* pass device, 0.8 V of VDS at 1.62 V
XPR RXF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* R_B, 80 kOhm for 10 uA
XRB RXF VSS VSS sky130_fd_pr__res_high_po_0p35 l=80
* PG power-down
XPRPD PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* copies: gm tail, ramp cascode, trim
XPGM IR_GM PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPTDC IR_TDC PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XPLOOP at 0.96 of a 5 uA copy: the mid trim code then counts full scale near 205 at tt
XPLOOP IR_LOOP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78
.ends ovf_bias
