* Bias block loads
* NMOS diodes behind 0 V ammeters
VM_AMP ib_amp l_amp 0
XL_AMP l_amp l_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM_CMPA ib_cmpa l_cmpa 0
XL_CMPA l_cmpa l_cmpa 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM_CMPB ib_cmpb l_cmpb 0
XL_CMPB l_cmpb l_cmpb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM_CAS ib_cas l_cas 0
XL_CAS l_cas l_cas 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM_GM ir_gm l_gm 0
XL_GM l_gm l_gm 0 0 sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
VM_TDC ir_tdc l_tdc 0
XL_TDC l_tdc l_tdc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM_LOOP ir_loop l_loop 0
XL_LOOP l_loop l_loop 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=6.4 ad=7.42 as=7.42 pd=51.78 ps=51.78
