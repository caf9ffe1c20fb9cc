* Amplifier DC figures
* CPU at tt: 3.0 s

* sensor, 2 kOhm a side
vdd vdd 0 {vdd}
vcm scm 0 0.9
vdif sdp scm 0
edn sdn scm sdp scm -1
rsp sdp inp 2k
rsn sdn inn 2k
* VRC branch and bias
vref vref 0 0.8
rvrc vref vrc 20k
cvrc vrc 0 4p
.param ib_amp = 5u
ib vdd ib {ib_amp}
* RANGE and amplifier
vrng rng0 0 0
rrng rng0 rng 1k
xdut vdd 0 inp inn outp outn vrc rng ib vdd ovf_amp
* transconductor pair load
xlp vdd outp lsp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln vdd outn lsn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd1 lsp lsc 0 sky130_fd_pr__res_high_po_0p35 l=38.5
xrd2 lsc lsn 0 sky130_fd_pr__res_high_po_0p35 l=38.5
ilp lsp 0 10u
iln lsn 0 10u
* tight tolerance for tenths of a mV on 1 V nodes
.options reltol=1e-6 vntol=1e-9
.control
set num_threads=1
op
* supply current less the load pair's 20 uA
let idd = -i(vdd)
let iamp = idd - 20u
let iamp_ua = 1e6*iamp
echo "supply_ua = $&iamp_ua"
* operating point
let cm = (v(outp)+v(outn))/2
let gm1 = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm]
let id1 = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]
let gmid1 = gm1/id1
let gm2 = @m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[gm]
let id2 = @m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[id]
let gml = @m.xdut.xmlfa.msky130_fd_pr__pfet_01v8_lvt[gm]
let idl = @m.xdut.xmlfa.msky130_fd_pr__pfet_01v8_lvt[id]
let gmc = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmdc = @m.xdut.xmcd1a.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "M1A gm $&gm1 S at $&id1 A (gm/ID $&gmid1); M2A gm $&gm2 S at $&id2 A; load half gm $&gml S at $&idl A"
echo "CMFB pair gm $&gmc S, its diode half $&gmdc S"
echo "cm_out = $&cm"
let vga = v(xdut.vga)
let vtail = v(xdut.tail)
let vn1 = v(xdut.n1a)
let vvcm = v(xdut.vcm)
let vcms = v(xdut.cms)
let vctail = v(xdut.ctail)
echo "nodes (V): VGA $&vga TAIL $&vtail N1A $&vn1 VCM $&vvcm CMS $&vcms CTAIL $&vctail"
* gain at +-full scale
* The sensor's differential voltage is 2*vdif.
dc vdif -0.05 0.05 0.005
let vo = v(outp)-v(outn)
let vin = v(sdp)-v(sdn)
let gain_g1 = (vo[20]-vo[0])/(vin[20]-vin[0])
let cmfs_g1 = (v(outp)[20]+v(outn)[20])/2
echo "gain_g1 = $&gain_g1"
echo "cm_out_fs_g1 = $&cmfs_g1"
let vddx = v(vdd)[0]
set vddv = "$&vddx"
alter vrng dc = $vddv
dc vdif -0.005 0.005 0.0005
let vo = v(outp)-v(outn)
let vin = v(sdp)-v(sdn)
let gain_g10 = (vo[20]-vo[0])/(vin[20]-vin[0])
echo "gain_g10 = $&gain_g10"
op
let cm10 = (v(outp)+v(outn))/2
echo "cm_out_g10 = $&cm10"
* gate on-resistance over the sensor CM
save all @m.xdut.xginan.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xginap.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xdut.xg10an.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xg10ap.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xdut.xg1an.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xg1ap.msky130_fd_pr__pfet_01v8_lvt[gds]
dc vcm 0.8 1.0 0.01
let ron_in = 1/(@m.xdut.xginan.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xginap.msky130_fd_pr__pfet_01v8_lvt[gds])
let ron_10 = 1/(@m.xdut.xg10an.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xg10ap.msky130_fd_pr__pfet_01v8_lvt[gds])
let rmax_in = vecmax(ron_in)
let rmax_10 = vecmax(ron_10)
let vgmin = vecmin(v(xdut.vga))
let tailmin = vecmin(v(xdut.tail))
echo "gain 10: VG from $&vgmin V, tail down to $&tailmin V"
echo "ron_in_g10_ohm = $&rmax_in"
echo "ron_sw_g10_ohm = $&rmax_10"
alter vrng dc = 0
dc vcm 0.8 1.0 0.01
let ron_in = 1/(@m.xdut.xginan.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xginap.msky130_fd_pr__pfet_01v8_lvt[gds])
let ron_1 = 1/(@m.xdut.xg1an.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xg1ap.msky130_fd_pr__pfet_01v8_lvt[gds])
let rmax_in = vecmax(ron_in)
let rmax_1 = vecmax(ron_1)
echo "ron_in_g1_ohm = $&rmax_in"
echo "ron_sw_g1_ohm = $&rmax_1"
* saturation margins
set mminv = 10000
foreach gsel 0 1
  if $gsel = 1
    alter vrng dc = $vddv
  else
    alter vrng dc = 0
  end
  foreach cmv 0.8 1.0
    alter vcm dc = $cmv
    op
    let mmin = $mminv
    let m_m1a = 1e3*(abs(@m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if m_m1a < mmin
      let mmin = m_m1a
    end
    let m_mt1 = 1e3*(abs(@m.xdut.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if m_mt1 < mmin
      let mmin = m_mt1
    end
    let m_mlfa = 1e3*(abs(@m.xdut.xmlfa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmlfa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if m_mlfa < mmin
      let mmin = m_mlfa
    end
    let m_m2a = 1e3*(abs(@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if m_m2a < mmin
      let mmin = m_m2a
    end
    let m_ms1a = 1e3*(abs(@m.xdut.xms1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xms1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if m_ms1a < mmin
      let mmin = m_ms1a
    end
    let m_mc1 = 1e3*(abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if m_mc1 < mmin
      let mmin = m_mc1
    end
    let m_mt3 = 1e3*(abs(@m.xdut.xmt3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmt3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if m_mt3 < mmin
      let mmin = m_mt3
    end
    let m_mcd1a = 1e3*(abs(@m.xdut.xmcd1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmcd1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if m_mcd1a < mmin
      let mmin = m_mcd1a
    end
    echo "gain select $gsel, sensor CM $cmv V, |VDS|-|VDSAT| mV: M1A $&m_m1a MT1 $&m_mt1 MLFA $&m_mlfa M2A $&m_m2a MS1A $&m_ms1a MC1 $&m_mc1 MT3 $&m_mt3 MCD1A $&m_mcd1a"
    set mminv = "$&mmin"
  end
end
echo "sat_margin_min_mv = $mminv"
.endc
.end
