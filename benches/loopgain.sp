* Amplifier loop gain, differential and CMFB
* CPU at tt: 1.0 s

* fixture as benches/amp_dc.sp
vdd vdd 0 {vdd}
.param vcm_sens = 0.9
vcm scm 0 {vcm_sens}
rsp scm inp 2k
rsn scm inn 2k
vref vref 0 0.8
rvrc vref vrc 20k
cvrc vrc 0 4p
.param ib_amp = 5u
ib vdd ib {ib_amp}
vrng rng0 0 0
rrng rng0 rng 1k
xdut vdd 0 inp inn outp outn vrc rng ib vdd ovf_amp
xlp vdd outp lsp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln vdd outn lsn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd1 lsp lsc 0 sky130_fd_pr__res_high_po_0p35 l=38.5
xrd2 lsc lsn 0 sky130_fd_pr__res_high_po_0p35 l=38.5
ilp lsp 0 10u
iln lsn 0 10u
* injection sources, 0 at DC
isa xdut.oa outp dc 0 ac 0
isb xdut.ob outn dc 0 ac 0
iia 0 outp dc 0 ac 0
iib 0 outn dc 0 ac 0
.control
set num_threads=1
foreach gsel 0 1
  if $gsel = 1
    alter vrng dc = $vddv
  end
  op
  if $gsel = 0
    let vddx = v(vdd)
    set vddv = "$&vddx"
  end
* RO from the operating point
  let roa = (v(xdut.oa)-v(outp))/@r.xdut.xroa.x0.rbody[i]
  let rob = (v(xdut.ob)-v(outn))/@r.xdut.xrob.x0.rbody[i]
  let ros = roa + rob
  set rosv = "$&ros"
  set roav = "$&roa"
  set robv = "$&rob"
  echo "gain select $gsel: RO = $&roa $&rob Ohm"
  if $gsel = 0
    set gname = g1
  else
    set gname = g10
  end
* mode 0 differential, mode 1 common mode
  foreach mode 0 1
    if $mode = 0
      set mname = dm
      alter isb acphase = 180
      alter iib acphase = 180
    else
      set mname = cm
      alter isb acphase = 0
      alter iib acphase = 0
    end
    * run 1: voltage injection
    alter isa acmag = 1
    alter isb acmag = 1
    alter iia acmag = 0
    alter iib acmag = 0
    ac dec 25 10 1e9
    if $mode = 0
      let vy = v(outp) - v(outn)
    else
      let vy = v(outp) + v(outn)
    end
    let va = vy - $rosv
    let tv = -va/vy
    set p1 = $curplot
    * run 2: current injection
    alter isa acmag = 0
    alter isb acmag = 0
    alter iia acmag = 1
    alter iib acmag = 1
    ac dec 25 10 1e9
    if $mode = 0
      let iro = (v(xdut.oa)-v(outp))/$roav - (v(xdut.ob)-v(outn))/$robv
    else
      let iro = (v(xdut.oa)-v(outp))/$roav + (v(xdut.ob)-v(outn))/$robv
    end
    let ti = -iro/(2 + iro)
    let tvx = {$p1}.tv
* combined return ratio and margin
    let tt = (tvx*ti - 1)/(tvx + ti + 2)
    let tdb = db(tt)
    let tph = 180 + cph(tt)*180/pi
    let fc = -1
    meas ac fc when tdb=0 fall=1
    let pm = -999
    if fc > 0
      meas ac pm find tph at=fc
    end
    let gdc = tdb[0]
    let phdc = tph[0] - 180
    if fc > 0
      if pm > -999
        let fck = fc/1e3
        echo "loop $mname $gname: T(dc) = $&gdc dB at phase $&phdc deg, crossover $&fck kHz"
        echo "pm_{$mname}_{$gname} = $&pm"
      end
    else
      echo "loop $mname $gname: no crossover found"
    end
* GBW from the gain-10 crossover
    if $mode = 0
      if $gsel = 1
        if fc > 0
          let gbw = 11*fc/1e6
          echo "gbw_mhz = $&gbw"
        end
      end
    end
  end
end
.endc
.end
