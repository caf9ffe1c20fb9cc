* Ramp comparator
* Preamplifier with resistor loads, then a five-transistor OTA switched fully by it, a PMOS
* common source that copies the OTA's mirror (so it trips at the OTA's balance), two inverters.
* No hysteresis. 28.7 uA at tt, 29.3 uA with OUT high (benches/comp_ramp.sp).
.subckt ovf_comp VDD VSS INP INM OUT IB
* ---- bias. IB diode W=8 L=4 (W/L 2, 0.625 uA/um: gm/ID 16, gmid_nfet_01v8_lvt_L2.0); every
* NMOS mirror is a width ratio of it at L=4: 32 um^2 keeps the diode's own Vth error, which
* moves every current of this comparator against the other's, near 1% of current (6 ps delay)
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- preamplifier: tail 2.6 units (13.3 uA at tt, 9.2 uA at ss_cold's 3.55 uA IB)
XNT1 TS IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20.8 l=4 ad=6.032 as=6.032 pd=42.18 ps=42.18
* pair W=12 L=1 (12 um^2): 0.54 uA/um, gm/ID 19 (tt) / 23 (ss_cold), gm about 125 uS
* (gmid_nfet_01v8_lvt_L1.0). Sized for offset: sigma(dVth) = 5.46 mV.um*sqrt(2/12) = 2.2 mV.
* Its gate raises the ramp node's capacitance from 1.03 to 1.15 pF (benches/ramp_comp.sp,
* cnode_pf at tt; the full-scale slope falls from 40.7 to 37 mV/ns), and its channel charge,
* drawn through the drain as the gate ramps, costs about 0.24 ns of delay.
* The tail sits at 0.25 V (tt) / 0.2 V (ss_cold) with VREF at 0.8 V.
XM1 D1 INP TS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 D2 INM TS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascodes W=2 L=0.15 (3.3 uA/um, gm/ID 20, fT 16 GHz): keep the pair's drain and Miller
* capacitance off the resistor nodes; D1/D2 near 0.53 V
XMC1 X1 VCN D1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 X2 VCN D2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bleeds, 0.06 unit (0.3 uA): hold the cascode sources at their level while the ramp is low
XNBL1 D1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.48 l=4 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
XNBL2 D2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.48 l=4 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
* loads: res_high_po_0p35 l=55, about 51 kOhm: differential gain gm*R about 6; X at 1.46 V
* balanced (tt); 19 um^2 each, 0.5% (1 sigma) -> 0.2 mV at the input
XR1 VDD X1 VSS sky130_fd_pr__res_high_po_0p35 l=55
XR2 VDD X2 VSS sky130_fd_pr__res_high_po_0p35 l=55

* ---- cascode gate: 0.2 unit (1 uA) into PMOS diode PX, mirrored 1:1 into two stacked NMOS
* diodes: VCN about 1.2 V (tt) / 1.3 V (ss_cold), tracking the NMOS VGS as the pair's tail does
* (a PMOS-referenced VCN left the pair in triode at ss_cold). PX, PY W=1 L=4 (1 uA/um, gm/ID 9)
XNX PX IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPX PX PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPY VCN PX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNY1 VCN VCN VY VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNY2 VY VY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- five-transistor OTA: tail 1.6 units (8.2 uA). The preamplifier's +-0.7 V swing switches
* it fully; O rests at VDD and falls as the ramp passes VREF. Pair W=1 L=0.5 (4 uA/um at
* balance: gm/ID 14, fT 3.6 GHz, gmid_nfet_01v8_lvt_L0.5); mirror PA/PB W=1 L=0.5 (gm/ID 7,
* gmid_pfet_01v8_lvt_L0.5): small, so O and YA stay near 5 fF; their 7.7 and 15 mV Vth
* errors reach the input divided by the preamplifier's gain (about 1 mV each)
XNT2 T2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.8 l=4 ad=3.712 as=3.712 pd=26.18 ps=26.18
XMA YA X1 T2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB O X2 T2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA YA YA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB O YA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- common source: PC is a copy of PB (same W, L), so it carries T2/2 when O reaches the
* OTA's balance (O = YA); its sink is 0.15 of that (0.12 unit, 0.6 uA), so Y trips just before
* the balance: systematic offset -1.7 mV (tt), -1.1 (ss_cold), -6.4 (ff_hot), common to both
* comparators. A weaker sink or a stronger PC trips earlier, with O still in PB's triode
* region, and the systematic offset then grows at ff_hot (PC's low Vth there). The sink also
* holds Y low against PC's leakage at ff_hot.
XPC Y O VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC Y IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.96 l=4 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
* first inverter skewed low (lvt NMOS W=1 against a 0.42 um PMOS, trip near 0.45 V): Y need
* not rise to mid-supply
XI1P Z Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N Z Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter 2/1: 57 ps 10-90% rise into the pulse former's gate and 5 fF (tt)
XI2P OUT Z VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N OUT Z VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ovf_comp
