* ovf_gm: source-degenerated transconductor that splits its tail into I +- di.
*
* Ports: VDD VSS INP INN DP DN IB
*   INP, INN: the amplifier's outputs (CM about 1.0 V, +-50 mV each side at full scale)
*   DP, DN  : sink I+di and I-di from the ramp's PMOS mirror diodes (I = 10 uA each side)
*   IB      : 10 uA sourced by the bias block's VREF/R copy into the tail diode here
* di = (INP-INN)/(R_DEG + 2/gm): with R_DEG = 77 kOhm and 2/gm of about 20 kOhm, di/I = 0.10 at
* +100 mV. The bias's I = VREF/R_B (80 kOhm of the same res_high_po) makes di/I a resistor ratio
* (design review B2).
.subckt ovf_gm VDD VSS INP INN DP DN IB
* tail diode and the two 10 uA sinks: nfet_01v8 L=12 W=12 (144 um^2 each, design review B4: the
* sinks' mismatch is a direct offset term); at 0.8 uA/um and L=12 they sit near gm/ID 6-7 and
* VDSAT 0.2 V, below the 0.45 V that the pair's sources give them at ss_cold
XMT IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSP SP IB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN SN IB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pair: nfet_01v8_lvt W=20 L=1, 0.5 uA/um, gm/ID ~ 17 (build/tables gmid_nfet_01v8_lvt_L1.0_tt):
* gm ~ 170 uS, 2/gm ~ 12 kOhm; 20 um^2 each for a pair offset well under 1 mV (1 sigma)
XMP DP INP SP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN DN INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* degeneration: res_high_po_0p35, 1.0 kOhm/um at tt, two halves of 38.5 um (77 kOhm: di/I = 0.091 with 87 kOhm in benches/ramp_comp.sp, so R_DEG moved down) about a centre tap
XRDA SP RC VSS sky130_fd_pr__res_high_po_0p35 l=38.5
XRDB RC SN VSS sky130_fd_pr__res_high_po_0p35 l=38.5
.ends ovf_gm
