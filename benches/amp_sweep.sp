* Load device sizing points
* CPU at tt: 0.9 s

* pfet_01v8_lvt W=16 at L=4 and L=8
vsp sp 0 {vdd}
vsg sp gp 0.7
vdp0 dp0 0 {vdd-0.6}
xp0 dp0 gp sp sp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
vdp1 dp1 0 {vdd-0.6}
xp1 dp1 gp sp sp sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
.control
set num_threads=1
save sp gp i(vdp0) i(vdp1) @m.xp0.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gm]
+ @m.xp0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vsg 0.2 1.2 0.002
let i0 = abs(i(vdp0))
let i1 = abs(i(vdp1))
let g0 = @m.xp0.msky130_fd_pr__pfet_01v8_lvt[gm]/i0
let g1 = @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gm]/i1
let d0 = abs(@m.xp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let d1 = abs(@m.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vsgx = v(sp)-v(gp)
* figures at 2.5 uA
let vs4 = -1
let vs8 = -1
meas dc vs4 find vsgx when i0=2.5u
meas dc vs8 find vsgx when i1=2.5u
if vs4 > 0
  meas dc gm4 find g0 when i0=2.5u
  meas dc ds4 find d0 when i0=2.5u
  echo "vsg_l4 = $&vs4"
  echo "gmid_l4 = $&gm4"
  echo "vdsat_l4 = $&ds4"
end
if vs8 > 0
  meas dc gm8 find g1 when i1=2.5u
  meas dc ds8 find d1 when i1=2.5u
  echo "vsg_l8 = $&vs8"
  echo "gmid_l8 = $&gm8"
  echo "vdsat_l8 = $&ds8"
end
.endc
.end
