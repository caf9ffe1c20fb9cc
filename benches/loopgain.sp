* Amplifier loop gain, differential and CMFB
* Run time at tt: about 1 CPU second for both gains.
*
* Method: double injection (Middlebrook; Tian's two-run form) at the amplifier's outputs, where
* both global loops pass: each output leaves the second stage through a series poly resistor RO
* (xdut.xroa, xdut.xrob, about 510 Ohm) and nothing else joins the stage to its loads, while the
* Miller branch stays on the stage side (a local loop inside the forward path).
*  - voltage injection: a floating current source Is across RO (stage side xdut.oa -> port OUTP) is
*    the Norton form of a series source Is*RO at RO's port end, RO counted in the driver:
*    v_a = v(OUTP) - Is*RO, Tv = -v_a/v(OUTP)
*  - current injection: Ii into OUTP, Is = 0: i_RO = (v(xdut.oa)-v(OUTP))/RO,
*    Ti = -i_RO/(Ii + i_RO)
*  - T = (Tv*Ti - 1)/(Tv + Ti + 2), exact for a linear loop: benches/amp_lgcheck.sp runs the same
*    steps on a loop with a closed-form return ratio and agrees to 1e-13
*    (doc/notes/amp-loopgain-method.md).
* RO comes from the operating point (voltage across it over the current in its body), so it
* carries the corner's and the temperature's value. The operating point is untouched: every
* injection source is 0 at DC.
* Differential loop: injections of opposite sign on the two sides, differences taken; common-mode
* loop: the same sign on both sides, sums taken. The CM break also opens the small CM path through
* Rf and the input pair, so T_cm is the whole CM loop (CMFB plus that path).
* Phase margin = 180 + phase(T) at |T| = 1; every measure starts from a sentinel and is checked.
* gbw_mhz: 11 x the differential crossover in gain 10 (feedback factor 20k/220k): the loaded
* open-loop unity-gain frequency as long as the Miller pole alone acts up to it (PM 85-87 deg at
* that crossover says the other poles sit above 3 MHz); for the record.
*
* Fixture as benches/amp_dc.sp: sensor 2 kOhm a side at CM 0.9 V; load = the transconductor's
* nfet_01v8_lvt pair 20 um x 2 um biased as its source-coupled pair (two 10 uA sinks, R_deg);
* VRC through the 20 kOhm / 4 pF VREF branch; IB 5 uA (ib_amp); RANGE through 1 kOhm; sensor CM
* vcm_sens (0.9 V; 0.8 and 1.0 V checked with --at).
* Run time at tt: 1.0 s (one thread; 8 AC analyses of 176 points).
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
xdut vdd 0 inp inn outp outn vrc rng ib ovf_amp
xlp vdd outp lsp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln vdd outn lsn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd1 lsp lsc 0 sky130_fd_pr__res_high_po_0p35 l=38.5
xrd2 lsc lsn 0 sky130_fd_pr__res_high_po_0p35 l=38.5
ilp lsp 0 10u
iln lsn 0 10u
* injection sources (0 at DC)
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
  * mode 0: differential loop (opposite injections); mode 1: common-mode loop (equal injections)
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
