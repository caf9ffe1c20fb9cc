* ovf_comp: continuous-time comparator, ramp against its own VREF branch. No hysteresis.
*
* Ports: VDD VSS INP INM OUT IB
*   INP: the ramp; INM: VREF through this comparator's own RC branch (design review O4/B5)
*   OUT rises when INP passes INM; IB takes 5 uA from the bias block
.subckt ovf_comp VDD VSS INP INM OUT IB
* bias: 5 uA diode, tail 2 units (10 uA), second-stage sink 2 units (10 uA): 25 uA total with IB
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT1 TS IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT2 TS IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: nfet_01v8_lvt W=6 L=0.5, 0.8 uA/um: gm/ID ~ 15, gm ~ 75 uS each; 3 um^2 keeps the gate
* load on the ramp node near 8 fF; inputs near 0.8 V leave the tail 0.25 V at ss_cold
XNA X1 INP TS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB2 X2 INM TS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* load mirror, pfet_01v8_lvt W=2 L=0.35 at 2.5 uA/um (gm/ID ~ 6): small, so that the first
* stage's output X2 carries little capacitance and slews fast (diode on the INP side: X2 rises as
* INP passes INM)
XPA X1 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB X2 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage: PMOS common source at the load's current density (same VGS, so its trip point is
* systematic) into a 10 uA sink; Y falls as X2 rises
XPS Y X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS1 Y IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS2 Y IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output inverter, sized to drive the pulse former's gates with sub-100 ps edges
XPO OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ovf_comp
