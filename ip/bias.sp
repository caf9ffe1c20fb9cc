* Bias reference
.subckt ovf_bias VDD VSS EN VREF IB_AMP IB_CMPA IB_CMPB IB_CAS IR_GM IR_TDC IR_LOOP RXF RXS
* Sizes from build/tables: pfet_01v8_lvt L=2 gives about 0.5 uA/um at gm/ID 8.5, so W=10 puts
* 5 uA there; nfet_01v8_lvt L=2 gives 1.2 uA/um at gm/ID 13.

* ---- enable: ENB = not EN (minimum inverter, it switches once per power-up)
XEI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- beta multiplier, I = 5 uA: N1 diode 1 unit, N2 four units over RS (ratio 4, finding: the
* 4 units are separate instances so they mismatch independently)
XN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2A PB NB NS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2B PB NB NS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2C PB NB NS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2D PB NB NS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RS: dVGS of a 1:4 pair in moderate inversion (gm/ID 13-18 at 5 uA) is about 65 mV: RS ~ 13 kOhm;
* res_high_po_0p35 measures 1.0 kOhm per um of length at tt (dev sweep), so l=15 (5.0 uA at tt in benches/bias.sp)
XRS NS VSS VSS sky130_fd_pr__res_high_po_0p35 l=15
* PMOS mirror: P3 feeds N1, P4 is the diode on the N2 side; L=2 for output resistance
XP3 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP4 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* decoupling of the PMOS gate line against supply steps (MIM, 0.5 pF)
XCPB PB VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ---- start-up: SU sits high (weak always-on PMOS) until the multiplier runs; then N1's gate
* line (NB ~ 0.5 V) turns on NSU2, which pulls SU low and turns the injector NSU3 off.
* PSU1: W/L = 0.42/20, a few hundred nA at most: the start-up's only standing current
XPSU0 SUP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPSU1 SU VSS SUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNSU2 SU NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NSU3 injects into the PMOS diode line PB (pulls it down), which starts both branches
XNSU3 PB SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-down (EN low): PB to VDD by a PMOS gated by EN, NB and SU to VSS by NMOS gated by ENB
XPPD1 PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNPD1 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNPD2 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- copies, 5 uA each (same device as P3/P4)
XPAMP IB_AMP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCA IB_CMPA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCB IB_CMPB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCAS IB_CAS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPOTA OTAT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- VREF/R loop. A PMOS pass device (PG) forces VREF across R_B: an NMOS follower with a PMOS
* diode above it would need |VGS_P| + VDS_N + 0.8 V, which 1.62 V at ss_cold does not give (the
* first cut did that and lost its loop gain there: doc/notes/bias-vref-loop-headroom.md).
* The OTA takes its 5 uA tail from the PMOS copy above into an NMOS tail mirror.
XNOTD OTAT OTAT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNOTT OTS OTAT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, lvt NMOS, gm/ID ~ 18 at 2.5 uA each (W=8 L=1): inputs near 0.8 V; the diode side senses
* RXS, so PG rises (less current) when RXS is above VREF
XNOA OTM RXS OTS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNOB PG VREF OTS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load mirror, lvt PMOS L=1
XPOA OTM OTM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOB PG OTM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole on the PMOS gate line PG (to VDD, so supply steps move gate and source together):
* 2 pF MIM puts unity gain near 10 MHz, well below the R_B node's pole (80 kOhm with ~50 fF)
XCPG PG VDD sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* pass device: pfet_01v8_lvt W=20 L=2 at 10 uA (gm/ID ~ 8.5, gmid_pfet_01v8_lvt_L2.0_tt), its
* drain at 0.8 V leaves it 0.8 V of VDS at 1.62 V
XPR RXF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* R_B: I_R = 0.8 V / 80 kOhm = 10 uA (res_high_po_0p35 at 1.0 kOhm/um)
XRB RXF VSS VSS sky130_fd_pr__res_high_po_0p35 l=80
XPRPD PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* copies of the pass device: 10 uA to the transconductor's tail, 5 uA to the ramp's cascode
* bias, 5 uA to the loop's shrink trim
XPGM IR_GM PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPTDC IR_TDC PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPLOOP IR_LOOP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ovf_bias
