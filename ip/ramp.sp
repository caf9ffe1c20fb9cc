* Ramp pair
.subckt ovf_ramp VDD VSS DP DN RAMPA RAMPB RST IBC
* ---- cascode bias
* W=2 diode: mirror margin at +-2 FS and the input cascode saturated at ff_hot
XNB IBC IBC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBM VCP IBC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBC VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- side A
* input diode and cascode
* diode at four units' area, so its Vth error weighs as the four units' together
XMA0 SA0 DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
XCA0 DP VCP SA0 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* output units, 600 um^2 each
* lvt, because pfet_01v8 needs 1.3 V of |VGS|
XMA1 SA DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA2 SA DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA3 SA DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMA4 SA DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
* output cascode, L=0.5 (its mismatch only moves VDS)
XCA1 RAMPA VCP SA VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
* ramp capacitor, 4 x 0.25 pF
* sized for a full-scale count near 210 at tt, common-centroid with side B
XCRA1 RAMPA VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRA2 RAMPA VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRA3 RAMPA VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRA4 RAMPA VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
* reset switch, within 50 mV of VSS at 44 uA
XSA RAMPA RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- side B, mirror image
XMB0 SB0 DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=20 ad=34.8 as=34.8 pd=240.58 ps=240.58
XCB0 DN VCP SB0 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB1 SB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMB2 SB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMB3 SB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMB4 SB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCB1 RAMPB VCP SB VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
XCRB1 RAMPB VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRB2 RAMPB VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRB3 RAMPB VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XCRB4 RAMPB VSS sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XSB RAMPB RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ovf_ramp
