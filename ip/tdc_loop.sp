* Cyclic pulse-shrinking loop
.subckt ovf_tdc_loop VDD VSS PULSE_N TDC_EN CNT LOOP_ACT IR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* ---- half A
* entry NAND, FB on top
* fast gate (tens of ps), so its own skew is small
XENA N1 FB EX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENB EX PULSE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEPA N1 FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEPB N1 PULSE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* enable NAND
XGNA N2 N1 GX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNB GX TDC_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPA N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPB N2 TDC_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* shrink edge, RC fall
XDPP HA N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRA HA JA VSS sky130_fd_pr__res_high_po_0p35 l=34
XDPN JA N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCHA HA VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* trim DAC, 1 to 16 fingers
* whole fingers of one 61 nA unit keep the narrow-width effect out of the ratio
XTA0 DA0 IR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTA1 DA1 IR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=6.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XTA2 DA2 IR VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=6.4 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XTA3 DA3 IR VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=6.4 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XTA4 DA4 IR VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=6.4 nf=16 ad=0.9744 as=1.096 pd=11.36 ps=12.78
XSA0 TA TRIM0 DA0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA1 TA TRIM1 DA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA2 TA TRIM2 DA2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA3 TA TRIM3 DA3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA4 TA TRIM4 DA4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DAC cascode and steering
* SA draws from HA only during the fall and from VDD otherwise. The units then never leave
* saturation, so the shrink does not depend on the pulse width.
XKA SA IR TA VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XQA QA N2C HA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQAH SA A0 QA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQAD SA N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQAE SA A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XICN N2C N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XICP N2C N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* HA reader
* threshold at 0.46-0.52 VDD, off the slow tail of the RC fall
XXAN A0 HA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXAP A0 HA VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* delay stages A
* 67 fF MIM a stage for about 1.2 ns
XSA0N A1 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA0P A1 A0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA1 A1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA1N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA1P A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA2 A2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA2N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA2P A3 A2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA3 A3 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA3N A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA3P A4 A3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA4 A4 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA4N A5 A4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA4P A5 A4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA5 A5 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA5N A6 A5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA5P A6 A5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA6 A6 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSA6N A7 A6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA6P A7 A6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA7 A7 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
* A7 load, standing in for the LOOP_ACT tap
XCA7T A7 VSS sky130_fd_pr__cap_mim_m3_1 w=0.75 l=0.75
* ---- half B, half A's twin
* entry and enable NANDs
XEBNA N1B A7 EBX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEBNB EBX VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEBPA N1B A7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEBPB N1B VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGBNA N2B N1B GBX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGBNB GBX VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGBPA N2B N1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGBPB N2B VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* shrink edge B
XDNP HB N2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRB HB JB VSS sky130_fd_pr__res_high_po_0p35 l=34
XDNN JB N2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCHB HB VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* trim DAC, held off
XTB0 DB0 IR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB1 DB1 IR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=6.4 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XTB2 DB2 IR VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=6.4 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XTB3 DB3 IR VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=6.4 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XTB4 DB4 IR VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=6.4 nf=16 ad=0.9744 as=1.096 pd=11.36 ps=12.78
XSB0 TB VSS DB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1 TB VSS DB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB2 TB VSS DB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB3 TB VSS DB3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB4 TB VSS DB4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DAC cascode and steering
XKB SB IR TB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XQB QB N2BC HB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBH SB B0 QB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQBD SB N2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQBE SB B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XICBN N2BC N2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XICBP N2BC N2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* HB reader
XXBN B0 HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXBP B0 HB VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* delay stages B
XSB0N B1 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB0P B1 B0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB1 B1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB1N B2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1P B2 B1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB2 B2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB2N B3 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB2P B3 B2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB3 B3 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB3N B4 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB3P B4 B3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB4 B4 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB4N B5 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB4P B5 B4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB5 B5 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB5N B6 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB5P B6 B5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB6 B6 VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XSB6N FB B6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB6P FB B6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCFB FB VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
* ---- trim reference
* 82 fingers like the DAC's; the MIM holds the gate line still while HA and HB swing
XDD IR IR VSS VSS sky130_fd_pr__nfet_01v8 w=34.44 l=6.4 nf=82 ad=4.994 as=5.116 pd=58.22 ps=59.64
XCBD IR VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* ---- taps
* CNT driver
* minimum first gate, so N2 sees about 1 fF
XC1N CN1 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1P CN1 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2N CNT CN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2P CNT CN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* dummy inverter on N2B, keeps the halves twins
XC1BN CN1B N2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1BP CN1B N2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* LOOP_ACT = NOT FB
XA1N LOOP_ACT FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1P LOOP_ACT FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ovf_tdc_loop
