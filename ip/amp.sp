* Fully differential amplifier, gain 1 or 10
.subckt ovf_amp VDD VSS INP INN OUTP OUTN VRC RANGE IB EN

* ---- bias
* unit nfet_01v8_lvt W=6 L=2: VDSAT 0.11 V, gm/gds 130
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* first-stage tail, 10 uA
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* CMFB tail, 10 uA
XMT3 CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT4 CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* second-stage sinks, 15 uA a side
* three units keep the total under 100 uA at ff_hot's IB of 7.1 uA
XMS1A OA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2A OA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS3A OA IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS1B OB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2B OB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS3B OB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- first stage
* input pair
* 300 um^2 each for sigma(dVth) 0.45 mV, gm/ID 25 in weak inversion
XM1A N1A VGA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=2 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48
XM1B N1B VGB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=2 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48
* loads, four halves on VCM
* L=8 for area at gm/ID 8: 0.31 mV of input offset against the pair's 0.45 mV
* Every half hangs on VCM. A fixed share let a false operating point hold the outputs near
* 0 V at ss_cold.
XMLFA N1A VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMLFB N1B VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMLCA N1A VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMLCB N1B VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* ---- second stage (OA drives OUTP)
* gm2 215 uS at gm/ID 10; its VSG sets the first stage's CM
XM2A OA N1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XM2B OB N1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* zero resistors, 6 kOhm
* about (1 + C_L/Cc)/gm2, past p2
XRZA N1A ZA VSS sky130_fd_pr__res_high_po_0p35 l=5
XRZB N1B ZB VSS sky130_fd_pr__res_high_po_0p35 l=5
* Miller capacitors, 6.4 pF a side
* GBW 3.2 MHz at tt keeps 2 MHz with IB down to 3.5 uA
XCCA1 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA2 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA3 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA4 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA5 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA6 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA7 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCA8 ZA OA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB1 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB2 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB3 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB4 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB5 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB6 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB7 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCB8 ZB OB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* output resistors, about 510 Ohm
* benches/loopgain.sp injects between OA/OB and OUTP/OUTN by name, so keep these nets.
XROA OA OUTP VSS sky130_fd_pr__res_high_po_1p41 l=1
XROB OB OUTN VSS sky130_fd_pr__res_high_po_1p41 l=1

* ---- CMFB
* sense divider, 4:7 units of 50 kOhm
* holds the output CM at 0.8 V x 9/7 = 1.03 V
XRAP1 OUTP RAP1 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAP2 RAP1 RAP2 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAP3 RAP2 RAP3 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAP4 RAP3 CMS VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAN1 OUTN RAN1 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAN2 RAN1 RAN2 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAN3 RAN2 RAN3 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRAN4 RAN3 CMS VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB1 CMS RB1 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po_0p35 l=49.2
XRB7 RB6 VSS VSS sky130_fd_pr__res_high_po_0p35 l=49.2
* CMFB pair, degenerated
* 10 kOhm halves the CM crossover: 72 deg at ff_hot against 58
XMC1 VCM CMS CS1 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=2 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMC2 CD2 VRC CS2 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=2 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XRCS1 CS1 CTAIL VSS sky130_fd_pr__res_high_po_0p35 l=9
XRCS2 CS2 CTAIL VSS sky130_fd_pr__res_high_po_0p35 l=9
* CMFB diodes, two load halves each
XMCD1A VCM VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMCD1B VCM VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMCD2A CD2 CD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMCD2B CD2 CD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* ---- feedback network
* lvt gates W=80/160: 154 Ohm at worst at ss_cold against the 200 Ohm budget
* input resistors, 18 kOhm
XRINA INP RIA VSS sky130_fd_pr__res_high_po_1p41 l=76.8
XRINB INN RIB VSS sky130_fd_pr__res_high_po_1p41 l=76.8
XGINAN VGA VDD RIA VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XGINAP VGA VSS RIA VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XGINBN VGB VDD RIB VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XGINBP VGB VSS RIB VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* gain-1 feedback, 20 kOhm
XRF1A OUTN F1A VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRF1B OUTP F1B VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XG1AN VGA RNGB F1A VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XG1AP VGA RANGE F1A VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XG1BN VGB RNGB F1B VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XG1BP VGB RANGE F1B VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* gain-10 feedback, ten units
* Gain 10 reads 0.4-0.7 % low from the gates' Ron. Calibration takes it.
XRFAA OUTN FA1 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAB FA1 FA2 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAC FA2 FA3 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAD FA3 FA4 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAE FA4 FA5 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAF FA5 FA6 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAG FA6 FA7 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAH FA7 FA8 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAI FA8 FA9 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFAJ FA9 F10A VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBA OUTP FB1 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBB FB1 FB2 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBC FB2 FB3 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBD FB3 FB4 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBE FB4 FB5 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBF FB5 FB6 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBG FB6 FB7 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBH FB7 FB8 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBI FB8 FB9 VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XRFBJ FB9 F10B VSS sky130_fd_pr__res_high_po_1p41 l=85.5
XG10AN VGA RANGE F10A VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XG10AP VGA RNGB F10A VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XG10BN VGB RANGE F10B VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XG10BP VGB RNGB F10B VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* RANGE inverter, minimum size
XINVP RNGB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN RNGB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- power-down
* EN low pulls N1A/N1B to VDD and turns M2A/M2B off. Left alone, the floating VCM holds them
* near 1.3 V, and M2 drives the outputs into the CMFB divider and the sensor.
* VCM and CD2 need no switch: their only path to VSS is the CMFB tail, off with IB. The outputs
* float near the sensor's CM, as a pull-down would draw 22 uA from each sensor pin.
XPDA N1A EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDB N1B EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- wire estimates
* VGA/VGB 100 um, the inner nodes 50 um
CWVGA VGA VSS 10f
CWVGB VGB VSS 10f
CWN1A N1A VSS 5f
CWN1B N1B VSS 5f
CWVCM VCM VSS 5f
CWCMS CMS VSS 5f
* outputs, 200 um each
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
.ends ovf_amp
