* Transconductor and ramp mirror headroom

* Run with --schematic: the deck reads device parameters by name.
* reference and loads
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_pin 0 0.8
Rref vref_pin vref 1k
Xb vdd 0 en vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc ir_loop rx rx ovf_bias
Xda ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdt ib_cas ib_cas 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdl ir_loop ir_loop 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=6.4 ad=7.42 as=7.42 pd=51.78 ps=51.78
Xdca ib_cmpa ib_cmpa 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdcb ib_cmpb ib_cmpb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inputs at the amplifier CM, +2 FS
Vip ip 0 1.14
Vin in 0 0.94
Xg vdd 0 ip in dp dn ir_gm ovf_gm
* ramps held at 0.9 V
Vra ra 0 0.9
Vrb rb 0 0.9
Vrst rst 0 0
Xr vdd 0 dp dn ra rb rst ir_tdc ovf_ramp
.control
set num_threads=1
op
* margins of each device
  let mg = vector(12)
  let mg[0] = (abs(@m.xg.xmp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xmp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
  let mg[1] = (abs(@m.xg.xmn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xmn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
  let mg[2] = (abs(@m.xg.xmsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xmsp.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  let mg[3] = (abs(@m.xg.xmsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xmsn.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  let mg[4] = (abs(@m.xr.xma0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr.xma0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  let mg[5] = (abs(@m.xr.xmb0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr.xmb0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  let mg[6] = (abs(@m.xr.xca0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr.xca0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  let mg[7] = (abs(@m.xr.xcb0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr.xcb0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  let mg[8] = (abs(@m.xr.xma1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  let mg[9] = (abs(@m.xr.xmb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr.xmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  let mg[10] = (abs(@m.xr.xca1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr.xca1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  let mg[11] = (abs(@m.xr.xcb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr.xcb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
* least margin of each stack
  let g_pair = (mg[0] + mg[1] - abs(mg[0] - mg[1]))/2
  echo "pair_mv = $&g_pair"
  let g_sink = (mg[2] + mg[3] - abs(mg[2] - mg[3]))/2
  echo "sink_mv = $&g_sink"
  let g_mirror_in = (mg[4] + mg[5] - abs(mg[4] - mg[5]))/2
  echo "mirror_in_mv = $&g_mirror_in"
  let g_casc_in = (mg[6] + mg[7] - abs(mg[6] - mg[7]))/2
  echo "casc_in_mv = $&g_casc_in"
  let g_mirror_out = (mg[8] + mg[9] - abs(mg[8] - mg[9]))/2
  echo "mirror_out_mv = $&g_mirror_out"
  let g_casc_out = (mg[10] + mg[11] - abs(mg[10] - mg[11]))/2
  echo "casc_out_mv = $&g_casc_out"
* output unit and nodes
  let gmid_unit = @m.xr.xma1.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xr.xma1.msky130_fd_pr__pfet_01v8_lvt[id])
  echo "gmid_unit = $&gmid_unit"
  let vdsat_unit_mv = abs(@m.xr.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
  echo "vdsat_unit_mv = $&vdsat_unit_mv"
  let dp_v = v(dp)
  echo "dp_v = $&dp_v"
  let vcp_v = v(xr.vcp)
  echo "vcp_v = $&vcp_v"
  let mworst = vecmin(mg)
  echo "min_margin_mv = $&mworst"

.endc
.end
