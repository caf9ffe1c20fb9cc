* Whole-chain noise estimate, 1 mT range
* CPU at tt: about 1 min

.include ip/core.sp
.include ip/analog.sp
.param vhold=0.4

* ---- chain: sensor, amplifier (gain 10), transconductor, ramp mirrors held at mid-ramp
vdd vdd 0 {vdd}
ven ben 0 {vdd}
vbr bvref 0 0.8
xb vdd 0 ben bvref bib_amp bib_cmpa bib_cmpb bib_cas bir_gm bir_tdc bir_loop brx brx ovf_bias
vm_amp bib_amp cib_amp 0
vm_cmpa bib_cmpa lcmpa 0
xlcmpa lcmpa lcmpa 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcmpb bib_cmpb bib_cmpb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcas bib_cas bib_cas 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdl bir_loop bir_loop 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=6.4 ad=7.42 as=7.42 pd=51.78 ps=51.78
vm_gm bir_gm cir_gm 0
vm_tdc bir_tdc cir_tdc 0
* sensor, 2 kOhm a side
vcm scm 0 0.9
vsd sdp scm dc 0 ac 1
rsp sdp inp 2k
rsn scm inn 2k
* amplifier VREF branch
rvrc bvref vrc 20k
cvrc vrc 0 4p
vrng rng0 0 {vdd}
rrng rng0 rng 1k
xa vdd 0 inp inn aop aon vrc rng cib_amp ben ovf_amp
xg vdd 0 aop aon cdpg cdng cir_gm ovf_gm
vm_dp cdp cdpg 0
vm_dn cdn cdng 0
xr vdd 0 cdp cdn cra crb 0 cir_tdc ovf_ramp
vha cra 0 {vhold}
vhb crb 0 {vhold}
* ramp currents as voltages (1 V/A)
hha ha 0 vha 1
hhb hb 0 vhb 1
bcm hcm 0 v = 0.5*(v(ha) + v(hb))

* ---- transconductor alone
vgcm gcm 0 1.0
vgdp ggp gcm dc 0 ac 0.5
vgdn ggn gcm dc 0 ac 0.5 180
igt vdd gib 10u
xgg vdd 0 ggp ggn gdp gdn gib ovf_gm
vgh_p gdp 0 0.8
vgh_n gdn 0 0.8
hgp hgp 0 vgh_p 1
hgn hgn 0 vgh_n 1

* ---- ramp mirrors alone
ims_p mdp 0 10u ac 1
ims_n mdn 0 10u ac 1 180
imbc vdd mibc 5u
xrm vdd 0 mdp mdn mra mrb 0 mibc ovf_ramp
vmha mra 0 {vhold}
vmhb mrb 0 {vhold}
hmha mha 0 vmha 1
hmhb mhb 0 vmhb 1

* ---- ramps released at I(1 +- 0.1)
itp tdp 0 11u
itn tdn 0 9u
itbc vdd tibc 5u
itba vdd tiba 5u
itbb vdd tibb 5u
vtvr tvr 0 0.8
vtrst trst 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xtc vdd 0 tdp tdn trst tvr tvr tibc tiba tibb tca tcb ovf_core
ctla tca 0 5f
ctlb tcb 0 5f

* ---- one comparator at its trip point
* vkn drives a noiseless loop, so inoise is the comparator's own input noise.
vkm kinm 0 0.8
bkf kfb 0 v = 0.8 + 0.5*v(vdd) - v(kout)
vkn kinp kfb dc 0 ac 1
ikb vdd kib 5u
xk vdd 0 kinp kinm kout kib ovf_comp
ckl kout 0 5f

* ---- analog block at rest (VREF network)
vrp rvp 0 dc 0.8 ac 1
rrp rvp rvref 1k
vrs rsp rsc 0
vrcm rsc 0 0.9
rrsp rsp rinp 2k
rrsn rsc rinn 2k
xan vdd 0 rinp rinn rvref ben 0 ben 0 ben rq0 rq1 rq2 rsign rlact 0 0 0 0 vdd ovf_analog

* ---- loop delay stage replica
* Replace the replica when the loop's stage changes.
* trip voltage
xsmn sm sm 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmp sm sm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stages under noise, one per edge
vsir sir 0 0 ac 1
xsrn srd sir 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrp srd sir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vshr srd 0 0.9
hshr shr 0 vshr 1
vsif sif 0 0 ac 1
xsfn sfd sif 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfp sfd sif vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vshf sfd 0 0.9
hshf shf 0 vshf 1
* edge chains, nominal and 10 mV stronger n or p
vss0 s0 0 pwl(0 0 1n 0 1.3n {vdd} 12n {vdd} 12.3n 0)
xss1n s1 s0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss1p s1 s0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss1c s1 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xss2n s2 s1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss2c s2 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xss3n s3d s2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss3p s3d s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vis3 s3d s3 0
xss3c s3 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xss4n s4 s3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xss4p s4 s3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss4c s4 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
vgn n2g n2 10m
xsn1n n1 s0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1p n1 s0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1c n1 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xsn2n n2 n1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2c n2 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xsn3n n3d n2g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3p n3d n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vin3 n3d n3 0
xsn3c n3 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xsn4n n4 n3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn4p n4 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4c n4 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
vgp p2 p2g 10m
xsp1n p1 s0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1p p1 s0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1c p1 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xsp2n p2 p1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2p p2 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2c p2 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xsp3n p3d p2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3p p3d p2g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vip3 p3d p3 0
xsp3c p3 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xsp4n p4 p3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4p p4 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4c p4 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

.options sparse
.control
set num_threads=1
* loop and pedestal stages, full-scale passes
set loop_stages = 14
set fs_passes = 205
set ped_stages = 6

* ---- chain operating point
op
let i_gm = i(vm_gm)
let i_tdc = i(vm_tdc)
let i_cmp = i(vm_cmpa)
let i_dp = i(vm_dp)
let i_dn = i(vm_dn)
let v_acm = 0.5*(v(aop) + v(aon))
let v_dp = v(cdp)
let v_dn = v(cdn)
let ki = 0.5*(i(vha) + i(vhb))
let v_trip = v(sm)
let vhalf = 0.5*v(vdd)
set vhv = "$&vhalf"
let rrin = (v(inp) - v(xa.ria))/@r.xa.xrina.x0.rbody[i]
set rrinv = "$&rrin"
set kiv = "$&ki"
set tripv = "$&v_trip"
let koff_mv = (v(kinp) - 0.8)*1e3
let kout_v = v(kout)
echo "comparator trip: INP $&koff_mv mV from VREF, OUT $&kout_v V"
echo "chain: IR_GM $&i_gm A, IR_TDC $&i_tdc, IB_CMP $&i_cmp, drains $&i_dp $&i_dn"
echo "amp CM $&v_acm V, DP $&v_dp, ramp current $&ki A, stage trip $&v_trip V"
alter vgcm dc = $&v_acm
alter igt dc = $&i_gm
alter vgh_p dc = $&v_dp
alter vgh_n dc = $&v_dn
alter ims_p dc = $&i_dp
alter ims_n dc = $&i_dn
alter imbc dc = $&i_tdc
let i_tp = 1.1*i_dp
let i_tn = 0.9*i_dn
alter itp dc = $&i_tp
alter itn dc = $&i_tn
alter itbc dc = $&i_tdc
alter itba dc = $&i_cmp
alter itbb dc = $&i_cmp
alter ikb dc = $&i_cmp
alter vshr dc = $&v_trip
alter vshf dc = $&v_trip

* ---- ramps released at +-10 %: T0, slopes, comparator delay; stage edges
tran 10p 60n
meas tran tca_x when v(xtc.rampa)=0.8 rise=1
meas tran tcb_x when v(xtc.rampb)=0.8 rise=1
meas tran tca_o when v(tca)=$vhv rise=1
let dra = deriv(v(xtc.rampa))
let drb = deriv(v(xtc.rampb))
meas tran s_a find dra at=$&tca_x
meas tran s_b find drb at=$&tcb_x
let t_a = tca_x - 10.05n
let t_b = tcb_x - 10.05n
let t0 = 0.5*(1.1*t_a + 0.9*t_b)
let t_cd = tca_o - tca_x
meas tran ts_r when v(s3)=$tripv rise=1
meas tran ts_f when v(s3)=$tripv fall=1
meas tran t2_f when v(s2)=$tripv fall=1
meas tran t2_r when v(s2)=$tripv rise=1
meas tran ie_r find i(vis3) at=$&ts_r
meas tran ie_f find i(vis3) at=$&ts_f
meas tran vi_r find v(s2) at=$&ts_r
meas tran tn_f when v(n3)=$tripv fall=1
meas tran tp_r when v(p3)=$tripv rise=1
let sn_f = (ts_f - tn_f)/10m
let sp_r = (ts_r - tp_r)/10m
set snfv = "$&sn_f"
set sprv = "$&sp_r"
meas tran vi_f find v(s2) at=$&ts_f
alter vsir dc = $&vi_r
alter vsif dc = $&vi_f
set t0v = "$&t0"
let t_st = 0.5*(ts_r - t2_f + ts_f - t2_r)
set tstv = "$&t_st"
set sav = "$&s_a"
set sbv = "$&s_b"
set tcdv = "$&t_cd"
set ierv = "$&ie_r"
set iefv = "$&ie_f"
let t0_ns = t0*1e9
let sa_mv = s_a*1e-6
let sb_mv = s_b*1e-6
let tcd_ns = t_cd*1e9
echo "T0 $&t0_ns ns; slopes at VREF $&sa_mv / $&sb_mv mV/ns; comparator delay $&tcd_ns ns"
echo "stage edges: current $&ie_r / $&ie_f A at the trip voltage"

* ---- transfers on the noise grid (ac1)
ac dec 20 10 10g
let g_chain = mag(ha - hb)
let g0 = g_chain[0]
set g0v = "$&g0"
let dxdb = g0*0.01/(2*$kiv)
set dxdbv = "$&dxdb"
let x_fs = dxdb
let dwdb = $t0v*(1/(1 - x_fs)^2 + 1/(1 + x_fs)^2)*dxdb
set dwdbv = "$&dwdb"
let dwdb_ns = dwdb*1e9
echo "chain gain $&g0 A/V at the sensor, x = $&x_fs at 1 mT, dW/dB $&dwdb_ns ns/mT"


* ---- 1. the whole chain's differential ramp current
noise v(ha,hb) vsd dec 20 10 10g
setplot noise1
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let u = pi*f*$t0v
let lo = u lt pi
let w = lo*(sin(u)/u)^2 + (1 - lo)*0.5/u^2
let y = w
let window_check = 2*$t0v*mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
echo "window_check = $&window_check"
let y = w*onoise_spectrum^2
let q2 = $t0v^2*mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
let chain_uT = 1e3*sqrt(q2)/($t0v*$g0v*0.01)
set chainv = "$&chain_uT"

* ---- 2. sensor and amplifier: their output noise through the transconductor and mirrors
noise v(aop,aon) vsd dec 20 10 10g 1
setplot noise3
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let u = pi*f*$t0v
let lo = u lt pi
let w = lo*(sin(u)/u)^2 + (1 - lo)*0.5/u^2
let gmf = mag(ac1.hgp - ac1.hgn)
let kf = 0.5*mag(ac1.mha - ac1.mhb)
let y = w*(onoise_spectrum*gmf*kf)^2
let q2 = $t0v^2*mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
let amp_uT = 1e3*sqrt(q2)/($t0v*$g0v*0.01)
set ampv = "$&amp_uT"
* gain check at 10 Hz
let a0 = mag(ac1.aop - ac1.aon)
let gain_check = a0[0]*gmf[0]*kf[0]/$g0v
echo "gain_check = $&gain_check"
* amplifier band noise, unaliased
let b = f le 10.001k
let y = b*inoise_spectrum^2
let amp_band_uT = 1e3*sqrt(mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1))/10e-3
echo "amp_band_uT = $&amp_band_uT"
* poly noise check at 1 kHz, should read 1
let rpoly2 = onoise_r.xa.xrina.x0.rbody[40]^2 + onoise_r.xa.xrina.x0.rhead[40]^2
let poly_noise_ratio = (rpoly2/$rrinv)/(onoise_rsp[40]^2/2000)
echo "poly_noise_ratio = $&poly_noise_ratio"

* ---- 3. transconductor alone, through the mirrors
noise v(hgp,hgn) vgdp dec 20 10 10g
setplot noise5
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let u = pi*f*$t0v
let lo = u lt pi
let w = lo*(sin(u)/u)^2 + (1 - lo)*0.5/u^2
let kf = 0.5*mag(ac1.mha - ac1.mhb)
let y = w*(onoise_spectrum*kf)^2
let q2 = $t0v^2*mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
let gm_uT = 1e3*sqrt(q2)/($t0v*$g0v*0.01)
set gmv = "$&gm_uT"

* ---- 4. ramp mirrors alone
noise v(mha,mhb) ims_p dec 20 10 10g
setplot noise7
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let u = pi*f*$t0v
let lo = u lt pi
let w = lo*(sin(u)/u)^2 + (1 - lo)*0.5/u^2
let y = w*onoise_spectrum^2
let q2 = $t0v^2*mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
let mirror_uT = 1e3*sqrt(q2)/($t0v*$g0v*0.01)
set mirv = "$&mirror_uT"

* ---- 5. the chain's common-mode ramp current (bias currents): gain error of the FS pulse
noise v(hcm) vsd dec 20 10 10g
setplot noise9
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let u = pi*f*$t0v
let lo = u lt pi
let w = lo*(sin(u)/u)^2 + (1 - lo)*0.5/u^2
let y = w*onoise_spectrum^2
let q2 = $t0v^2*mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
let dw_cm = 2*$dxdbv*sqrt(q2)/$kiv
set dwcmv = "$&dw_cm"

* ---- 6. comparator input noise over its delay
noise v(kout) vkn dec 20 10 10g
setplot noise11
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let u = pi*f*$tcdv
let lo = u lt pi
let w = lo*(sin(u)/u)^2
let y = w*inoise_spectrum^2
let vk2 = mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
let dw_comp = sqrt(vk2*(1/$sav^2 + 1/$sbv^2))
let comp_uT = 1e3*dw_comp/$dwdbv
let comp_uv = 1e6*sqrt(vk2)
echo "comparator input noise $&comp_uv uV rms over its delay"
set compv = "$&comp_uT"

* ---- 7. VREF branches and common-mode current
noise v(xan.vra,xan.vrb) vrp dec 20 10 10g
setplot noise13
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let y = onoise_spectrum^2
let vab2 = mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
set vab2v = "$&vab2"
noise v(xan.vra) vrp dec 20 10 10g
setplot noise15
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let y = onoise_spectrum^2
let va2 = mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
let s0 = 0.5*($sav + $sbv)
let dw_ref = sqrt($vab2v/s0^2 + va2*(1/$sbv - 1/$sav)^2 + $dwcmv^2)
let ref_uT = 1e3*dw_ref/$dwdbv
let vab_uv = 1e6*sqrt($vab2v)
let va_uv = 1e6*sqrt(va2)
let dwcm_ps = 1e12*$dwcmv
echo "VREF: branch difference $&vab_uv uV, one branch $&va_uv uV rms"
echo "common-mode ramp current: $&dwcm_ps ps at full scale"
set refv = "$&ref_uT"

* ---- 8. loop stage current noise at each edge
noise v(shr) vsir dec 20 10 10g
setplot noise17
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let gr = mag(ac1.shr)
let tr = $sprv*abs($ierv)/gr[0]
set terv = "$&tr"
let u = pi*f*tr
let lo = u lt pi
let sr = onoise_spectrum^2*(tr/$ierv)^2*(lo*(sin(u)/u)^2 + (1 - lo)*0.5/u^2)
let t_loop = $loop_stages*$tstv
let np = $fs_passes
let u = pi*f*np*t_loop
let lo = u lt pi
let wn = lo*(sin(u)/u)^2 + (1 - lo)*0.5/u^2
let y = sr
let jr2 = mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
let y = sr*wn
let jr2s = mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
set jr2v = "$&jr2"
set jr2sv = "$&jr2s"
noise v(shf) vsif dec 20 10 10g
setplot noise19
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let gf = mag(ac1.shf)
let tf = $snfv*abs($iefv)/gf[0]
set tefv = "$&tf"
let u = pi*f*tf
let lo = u lt pi
let sf = onoise_spectrum^2*(tf/$iefv)^2*(lo*(sin(u)/u)^2 + (1 - lo)*0.5/u^2)
let t_loop = $loop_stages*$tstv
let np = $fs_passes
let u = pi*f*np*t_loop
let lo = u lt pi
let wn = lo*(sin(u)/u)^2 + (1 - lo)*0.5/u^2
let y = sf
let jf2 = mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
let y = sf*wn
let jf2s = mean(0.5*(y[0,n-2] + y[1,n-1])*df)*(n-1)
let v_walk = ($loop_stages*np + 0.5*$ped_stages)*($jr2v + jf2)
let v_slow = $loop_stages*np^2*($jr2sv + jf2s)
let loop_walk_uT = 1e3*sqrt(v_walk)/$dwdbv
let loop_slow_uT = 1e3*sqrt(v_slow)/$dwdbv
let loop_uT = 1e3*sqrt(v_walk + v_slow)/$dwdbv
let jr_fs = sqrt($jr2v)*1e15
let jf_fs = sqrt(jf2)*1e15
let tl_ns = t_loop*1e9
let dwl_ps = 1e12*sqrt(v_walk + v_slow)
let ter_ns = $terv*1e9
let tef_ns = $tefv*1e9
echo "loop: edge windows $&ter_ns / $&tef_ns ns, edge jitter $&jr_fs / $&jf_fs fs (rise / fall)"
echo "loop delay $&tl_ns ns, $&dwl_ps ps at full scale"
echo "loop_walk_uT = $&loop_walk_uT"
echo "loop_slow_uT = $&loop_slow_uT"
set loopv = "$&loop_uT"

* ---- figures
let chain_uT = $chainv
let amp_uT = $ampv
let gm_uT = $gmv
let mirror_uT = $mirv
let comp_uT = $compv
let ref_uT = $refv
let loop_uT = $loopv
let parts_uT = sqrt(amp_uT^2 + gm_uT^2 + mirror_uT^2)
let in_noise_uT = sqrt(chain_uT^2 + comp_uT^2 + ref_uT^2 + loop_uT^2)
let t0_ns = $t0v*1e9
let sa_mvns = $sav*1e-6
let tcd_ns = $tcdv*1e9
echo "t0_ns = $&t0_ns"
echo "slope_a_mv_ns = $&sa_mvns"
echo "comp_delay_ns = $&tcd_ns"
echo "amp_uT = $&amp_uT"
echo "gm_uT = $&gm_uT"
echo "mirror_uT = $&mirror_uT"
echo "parts_uT = $&parts_uT"
echo "chain_uT = $&chain_uT"
echo "comp_uT = $&comp_uT"
echo "ref_uT = $&ref_uT"
echo "loop_uT = $&loop_uT"
if in_noise_uT > 0
  echo "in_noise_uT = $&in_noise_uT"
end
.endc
.end
