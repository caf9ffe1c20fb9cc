* Loop fixture: bias and TRIM
* b0..b4 are the TRIM bits, mid code 16 unless the deck alters them
.param b0=0 b1=0 b2=0 b3=0 b4=1
* VREF and bias block
Vvr vr 0 0.8
Rvr vr vref 1k
XCVR vref 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XBI VDD 0 VDD vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc IR_LOOP rx rx ovf_bias
XLA ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCA ib_cmpa ib_cmpa 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCB ib_cmpb ib_cmpb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCS ib_cas ib_cas 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLGM ir_gm ir_gm 0 0 sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLTD ir_tdc ir_tdc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* TRIM pins through 1 kOhm
Vtr0 tr00 0 {b0*vdd}
Rtr0 tr00 TRIM0 1k
Vtr1 tr10 0 {b1*vdd}
Rtr1 tr10 TRIM1 1k
Vtr2 tr20 0 {b2*vdd}
Rtr2 tr20 TRIM2 1k
Vtr3 tr30 0 {b3*vdd}
Rtr3 tr30 TRIM3 1k
Vtr4 tr40 0 {b4*vdd}
Rtr4 tr40 TRIM4 1k
