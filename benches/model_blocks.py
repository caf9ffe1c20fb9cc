"""Block benches that give the model its parameters at one corner."""
import concurrent.futures as cf
import math
import os
import re
from pathlib import Path

from oveflux import conv, model, modelfit
from spice_run import HANG_GUARD_S, SPICEINIT, SpiceError, run_deck

# The conv runs' solver settings, so that the parameters carry the same numerical error. The
# conv decks hold trtol at 1 because d_cosim does; at the default of 7 the loop shrinks faster.
OPTIONS = "reltol=3e-5 klu bypass=1 trtol=1"
TRAN = "tran 1n {stop:.9g} 0 2n"

FRONT_FIELDS = (-1.0, -0.5, 0.0, 0.5, 1.0)
DC_FIELDS = (-1.2, -1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0, 1.2)
LIMIT_FIELD = 5.0
# ramp mirror ratio (ip/ramp.sp) and the bench's VREF
MIRROR = 4
VREF = 0.8
# The operating point is taken with the enable low and the blocks start at EN's rise, as in the
# conv decks: with the enable high, the operating point at ss_cold can land on a false state of the
# VREF/R loop (PG low, 0.78 mA in each transconductor half). The conv benches settle in 8 us.
EN_RISE = 10e-9
SETTLE = 8e-6
RELEASE = SETTLE
# the DC figures: each field held for DC_STEP after the settling, read at the step's end
DC_STEP = 2e-6
# the loop's long run carries 1.1 full scales; the dead zone and latch searches are short runs
LONG_SHARE = 1.1
MAX_PASSES = 400
DEAD_RUNS = 2
LATCH_RUNS = 3
LATCH_PASSES = 6
# a failed measure past the last pass is expected in the loop runs
LOOP_ALLOW = (r"measure", r"no such variable")

# the controller's input buffers, the loads of Q0-Q2, SIGN and LOOP_ACT
INPUT_BUFFERS = """* the controller's input buffers
XQ0 q0 0 0 vdd vdd qb0 sky130_fd_sc_hd__buf_2
XQ1 q1 0 0 vdd vdd qb1 sky130_fd_sc_hd__buf_2
XQ2 q2 0 0 vdd vdd qb2 sky130_fd_sc_hd__buf_2
XQS sign 0 0 vdd vdd qbs sky130_fd_sc_hd__buf_2
XQL loop_act 0 0 vdd vdd qbl sky130_fd_sc_hd__buf_2
"""

# the model's scalar parameters; the loop's knots follow them
PARAMS = model.PARAMS


def trim_mid(vdd):
    """TRIM[4:0] held at the mid code 16 through 1 kOhm, as the host holds it."""
    return f"""* TRIM at the mid code
Vtr4 tr40 0 {vdd}
Rtr4 tr40 trim4 1k
Rtr0 0 trim0 1k
Rtr1 0 trim1 1k
Rtr2 0 trim2 1k
Rtr3 0 trim3 1k
"""


def _controls(vdd, release):
    return f"""* controls from kit buffers, as from the controller
Ven en0 0 pwl(0 0 {EN_RISE:.9g} 0 {EN_RISE + 0.1e-9:.9g} {vdd})
XBE en0 0 0 vdd vdd en_a sky130_fd_sc_hd__buf_2
Vrg rg0 0 {{range_level}}
XBR rg0 0 0 vdd vdd range_a sky130_fd_sc_hd__buf_2
Vrst rst0 0 pwl(0 {vdd} {release:.9g} {vdd} {release + 0.1e-9:.9g} 0)
XBS rst0 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Vte te0 0 0
XBT te0 0 0 vdd vdd tdc_en sky130_fd_sc_hd__buf_2
Vcc cc0 0 {vdd}
XBC cc0 0 0 vdd vdd cclr sky130_fd_sc_hd__buf_2
"""


def front_deck(header, netlist, root, vdd, rng, field_fs, dc_fields=None):
    """The front end from sensor to pulse former at one field: the blocks start, settle, and run
    one ramp race. With dc_fields, the ramps stay reset and the field steps through dc_fields."""
    fs_v = conv.FULL_SCALE_MT[rng] * conv.SENS_V_PER_MT
    hv = vdd / 2
    if dc_fields is None:
        v = field_fs * fs_v
        src_p, src_n = f"{0.9 + v / 2:.9g}", f"{0.9 - v / 2:.9g}"
        stop = RELEASE + 150e-9
        t_dc = RELEASE - 10e-9
        runs = f"""{TRAN.format(stop=stop)}
meas tran vp find v(aop) at={t_dc:.9g}
meas tran vn find v(aon) at={t_dc:.9g}
meas tran idp find i(vmp) at={t_dc:.9g}
meas tran idn find i(vmn) at={t_dc:.9g}
let vamp = vp - vn
echo "vamp_v = $&vamp"
echo "idp_a = $&idp"
echo "idn_a = $&idn"
meas tran ta trig v(rst) val={hv:.4g} fall=1 targ v(ca) val={hv:.4g} rise=1
meas tran tb trig v(rst) val={hv:.4g} fall=1 targ v(cb) val={hv:.4g} rise=1
meas tran sa1 when v(xc.rampa)=0.3 rise=1
meas tran sa2 when v(xc.rampa)=0.6 rise=1
meas tran sb1 when v(xc.rampb)=0.3 rise=1
meas tran sb2 when v(xc.rampb)=0.6 rise=1
meas tran pw trig v(pulse_n) val={hv:.4g} fall=1 td={RELEASE:.9g} targ v(pulse_n) val={hv:.4g} rise=1 td={RELEASE:.9g}
meas tran sg find v(sign) at={stop - 1e-9:.9g}
let sa = 0.3/(sa2 - sa1)
let sb = 0.3/(sb2 - sb1)
echo "ta_s = $&ta"
echo "tb_s = $&tb"
echo "sa_vps = $&sa"
echo "sb_vps = $&sb"
echo "pw_s = $&pw"
echo "sign_v = $&sg"
"""
    else:
        points, steps = [(0.0, dc_fields[0] * fs_v)], []
        for k, f in enumerate(dc_fields):
            t0 = SETTLE + k * DC_STEP
            points += [(t0, f * fs_v), (t0 + DC_STEP - 10e-9, f * fs_v)]
            t = t0 + DC_STEP - 20e-9
            steps.append(f"""meas tran vp{k} find v(aop) at={t:.9g}
meas tran vn{k} find v(aon) at={t:.9g}
meas tran idp{k} find i(vmp) at={t:.9g}
meas tran idn{k} find i(vmn) at={t:.9g}
let vamp{k} = vp{k} - vn{k}
echo "dc{k}_vin = {f * fs_v:.9g}"
echo "dc{k}_vamp = $&vamp{k}"
echo "dc{k}_idp = $&idp{k}"
echo "dc{k}_idn = $&idn{k}"
""")
        src_p = "pwl(" + " ".join(f"{t:.9g} {0.9 + v / 2:.9g}" for t, v in points) + ")"
        src_n = "pwl(" + " ".join(f"{t:.9g} {0.9 - v / 2:.9g}" for t, v in points) + ")"
        stop = SETTLE + len(dc_fields) * DC_STEP
        runs = TRAN.format(stop=stop) + "\n" + "".join(steps)
    return f"""* Oveflux front end, {field_fs:+g} FS on the +-{conv.FULL_SCALE_MT[rng]:g} mT range
.include {header}
.include {netlist}
.options {OPTIONS}
.param range_level={vdd if rng == 1 else 0}
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
* sensor, 2 kOhm a side
Vsp sp 0 {src_p}
Vsn sn 0 {src_n}
Rsp sp inp 2k
Rsn sn inn 2k
* VREF pin and the three branches
Vvr vr 0 {VREF}
Rvr vr vref 1k
XCVR vref 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XRVA vref vra 0 sky130_fd_pr__res_high_po_0p35 l=20
XCVA vra 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
XRVB vref vrb 0 sky130_fd_pr__res_high_po_0p35 l=20
XCVB vrb 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
XRVC vref vrc 0 sky130_fd_pr__res_high_po_0p35 l=20
XCVC vrc 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=45
{_controls(vdd, RELEASE)}{trim_mid(vdd)}* blocks, with the transconductor's outputs sensed
XB vdd 0 en_a vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc ir_loop rx rx ovf_bias
XA vdd 0 inp inn aop aon vrc range_a ib_amp en_a ovf_amp
XG vdd 0 aop aon dpg dng ir_gm ovf_gm
Vmp dp dpg 0
Vmn dn dng 0
XC vdd 0 dp dn rst vra vrb ir_tdc ib_cmpa ib_cmpb ca cb ovf_core
XP vdd 0 ca cb pulse_n sign ovf_pulse
XL vdd 0 pulse_n tdc_en cnt loop_act ir_loop trim0 trim1 trim2 trim3 trim4 ovf_tdc_loop
XN vdd 0 cnt cclr q0 q1 q2 ovf_tdc_count
XDT ib_cas ib_cas 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire loads
CWAO aop 0 20f
CWAN aon 0 20f
CWDP dp 0 20f
CWDN dn 0 20f
CWCA ca 0 10f
CWCB cb 0 10f
CWPN pulse_n 0 10f
CWCN cnt 0 5f
{INPUT_BUFFERS}.control
set num_threads=1
save v(rst) v(ca) v(cb) v(pulse_n) v(sign) v(xc.rampa) v(xc.rampb) v(aop) v(aon) vmp#branch vmn#branch
{runs}.endc
.end
"""


def loop_deck(header, netlist, root, vdd, skew, passes, stop):
    """The pulse former, loop and counter, fed comparator edges skew (s) apart; widths at N2.
    The bias block starts at EN's rise and settles before the comparators' edges."""
    t1 = SETTLE + 10e-9
    hv = vdd / 2
    meas = "\n".join(
        f"meas tran w{k} trig v(xl.n2) val={hv:.4g} fall={k} td={t1 - 1e-9:.9g} "
        f"targ v(xl.n2) val={hv:.4g} rise={k} td={t1 - 1e-9:.9g}\n"
        f"meas tran f{k} when v(xl.n2)={hv:.4g} fall={k} td={t1 - 1e-9:.9g}\n"
        f"meas tran c{k} when v(cnt)={hv:.4g} fall={k} td={t1 - 1e-9:.9g}\n"
        f'echo "w{k}_s = $&w{k}"\necho "f{k}_s = $&f{k}"\necho "c{k}_s = $&c{k}"'
        for k in range(1, passes + 1))
    return f"""* Oveflux loop fed by the pulse former, comparator edges {skew * 1e9:.4f} ns apart
.include {header}
.include {netlist}
.options {OPTIONS}
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
* bias block with the loop's loads
Ven en0 0 pwl(0 0 {EN_RISE:.9g} 0 {EN_RISE + 0.1e-9:.9g} {vdd})
XBE en0 0 0 vdd vdd en_a sky130_fd_sc_hd__buf_2
Vvr vr 0 {VREF}
Rvr vr vref 1k
XCVR vref 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XBI vdd 0 en_a vref ib_amp ib_cmpa ib_cmpb ib_cas ir_gm ir_tdc ir_loop rx rx ovf_bias
XLA ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCA ib_cmpa ib_cmpa 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCB ib_cmpb ib_cmpb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCS ib_cas ib_cas 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLGM ir_gm ir_gm 0 0 sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLTD ir_tdc ir_tdc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
{trim_mid(vdd)}* comparator outputs from kit buffers, A first
Vca ca0 0 pwl(0 0 {t1:.9g} 0 {t1 + 0.1e-9:.9g} {vdd})
XBA ca0 0 0 vdd vdd ca sky130_fd_sc_hd__buf_2
Vcb cb0 0 pwl(0 0 {t1 + skew:.9g} 0 {t1 + skew + 0.1e-9:.9g} {vdd})
XBB cb0 0 0 vdd vdd cb sky130_fd_sc_hd__buf_2
CWCA ca 0 10f
CWCB cb 0 10f
Ve e0 0 pwl(0 0 {t1 - 6e-9:.9g} 0 {t1 - 5.9e-9:.9g} {vdd})
XED e0 0 0 vdd vdd tdc_en sky130_fd_sc_hd__buf_2
Vc c0 0 pwl(0 {vdd} {t1 - 7e-9:.9g} {vdd} {t1 - 6.9e-9:.9g} 0)
XCD c0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
XP vdd 0 ca cb pulse_n sign ovf_pulse
XL vdd 0 pulse_n tdc_en cnt loop_act ir_loop trim0 trim1 trim2 trim3 trim4 ovf_tdc_loop
XN vdd 0 cnt clr q0 q1 q2 ovf_tdc_count
CWPN pulse_n 0 10f
CWCN cnt 0 5f
{INPUT_BUFFERS}.control
set num_threads=1
save v(xl.n2) v(pulse_n) v(cnt)
{TRAN.format(stop=stop)}
meas tran win trig v(pulse_n) val={hv:.4g} fall=1 td={t1 - 1e-9:.9g} targ v(pulse_n) val={hv:.4g} rise=1 td={t1 - 1e-9:.9g}
echo "win_s = $&win"
{meas}
.endc
.end
"""


def _numbers(log, pattern):
    """{index: value} of the lines 'name = number' whose name matches pattern (one group)."""
    out = {}
    for m in re.finditer(rf"^\s*{pattern}\s*=\s*(\S+)\s*$", log, flags=re.M):
        try:
            out[int(m.group(1))] = float(m.group(2))
        except ValueError:
            continue
    return out


class Runner:
    """ngspice runs of the block benches in one folder, with their CPU."""

    def __init__(self, work, header, netlist, root, vdd, timeout=HANG_GUARD_S):
        self.work, self.header, self.netlist = Path(work), header, netlist
        self.root, self.vdd, self.timeout = root, vdd, timeout
        self.cpu = 0.0

    def run(self, tag, text, allow=()):
        folder = self.work / tag
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(text)
        log, _, cpu = run_deck((folder / "run.sp", self.timeout), allow=allow)
        self.cpu += cpu
        return log

    def loop(self, tag, skew, passes, loop_s):
        """(w_in, widths at N2 of the passes counted, their fall times) of one loop run; a pass
        is counted when CNT falls, as the counter sees it."""
        stop = SETTLE + 10e-9 + skew + (passes + 2) * loop_s
        log = self.run(tag, loop_deck(self.header, self.netlist, self.root, self.vdd, skew,
                                      passes, stop), allow=LOOP_ALLOW)
        w_in = conv.parse_figures(log, ["win_s"])["win_s"]
        widths = _numbers(log, r"w(\d+)_s")
        falls = _numbers(log, r"f(\d+)_s")
        counted = _numbers(log, r"c(\d+)_s")
        seen = []
        for k in range(1, passes + 1):
            if k not in widths or k not in falls or k not in counted:
                break
            seen.append((widths[k], falls[k]))
        return w_in, [w for w, _ in seen], [f for _, f in seen]


def front(runner, rng, workers):
    """Front-end figures: {field: figures} of the ramp races, and the operating points."""
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=workers) as pool:
        for f in FRONT_FIELDS:
            tag = f"front{rng}_{f:+.2f}".replace("+", "p").replace("-", "m")
            text = front_deck(runner.header, runner.netlist, runner.root, runner.vdd, rng, f)
            jobs[pool.submit(runner.run, tag, text)] = ("race", rng, f)
        for r in (10, 1):
            text = front_deck(runner.header, runner.netlist, runner.root, runner.vdd, r, 0.0,
                              dc_fields=DC_FIELDS + (-LIMIT_FIELD, LIMIT_FIELD))
            jobs[pool.submit(runner.run, f"dc{r}", text)] = ("dc", r, None)
        races, dc = {}, {}
        for fut in cf.as_completed(jobs):
            kind, r, f = jobs[fut]
            log = fut.result()
            if kind == "race":
                races[f] = conv.parse_figures(log, ["vamp_v", "idp_a", "idn_a", "ta_s", "tb_s",
                                                    "sa_vps", "sb_vps", "pw_s", "sign_v"])
            else:
                n = len(DC_FIELDS) + 2
                names = [f"dc{k}_{q}" for k in range(n) for q in ("vin", "vamp", "idp", "idn")]
                figs = conv.parse_figures(log, names)
                dc[r] = [(figs[f"dc{k}_vin"], figs[f"dc{k}_vamp"], figs[f"dc{k}_idp"],
                          figs[f"dc{k}_idn"]) for k in range(n)]
    return races, dc


def extract(work, header, netlist, root, vdd, rng, workers=4, slope_only=False):
    """Model parameters {name: value} and the bench's own figures {name: value}.

    With slope_only, the dead zone comes from the long run alone and the latch limit is not
    searched (it is set to the loop delay): enough for a sensitivity, not for single codes.
    """
    runner = Runner(work, header, netlist, root, vdd)
    races, dc = front(runner, rng, workers)
    params, figs = {"sens_v_per_mt": conv.SENS_V_PER_MT, "vos_v": 0.0, "vref_v": VREF}, {}

    # amplifier gain and the transconductor's split law, from the operating points
    n_lin = len(DC_FIELDS)
    for r, name in ((10, "gain_r0"), (1, "gain_r1")):
        pts = dc[r][:n_lin]
        params[name] = modelfit.gain([p[0] for p in pts if abs(p[0]) <= 1.0001 * conv.FULL_SCALE_MT[r] * conv.SENS_V_PER_MT],
                                     [p[1] for p in pts if abs(p[0]) <= 1.0001 * conv.FULL_SCALE_MT[r] * conv.SENS_V_PER_MT])
    params["gm_xmax"] = max(abs(modelfit.split(p[2], p[3])) for r in (10, 1)
                            for p in dc[r][n_lin:])

    # split law from the ramps' own slopes, which carry the mirrors' share of it
    zero = races[0.0]
    fields = sorted(races)
    v = [races[f]["vamp_v"] for f in fields]
    x = [(races[f]["sa_vps"] / zero["sa_vps"] - races[f]["sb_vps"] / zero["sb_vps"]) / 2
         for f in fields]
    params["gm_k1"], params["gm_k3"], figs["split_resid"] = modelfit.split_law(v, x)

    # ramps: the zero-field current through the mirror, each side's capacitance from its slope
    i_tail = zero["idp_a"] + zero["idn_a"]
    params["ramp_ia_a"] = params["ramp_ib_a"] = MIRROR * i_tail / 2
    params["ramp_ca_f"] = params["ramp_ia_a"] / zero["sa_vps"]
    params["ramp_cb_f"] = params["ramp_ib_a"] / zero["sb_vps"]

    # comparators: crossing time against the model's own slope at each race, a d0 a side and a
    # common slope term, fitted to the pulse's skew
    gain_r = params["gain_r1"] if rng == 1 else params["gain_r0"]
    x_m = [modelfit.split_x(gain_r * conv.SENS_V_PER_MT * f * conv.FULL_SCALE_MT[rng],
                            params["gm_k1"], params["gm_k3"], params["gm_xmax"]) for f in fields]
    (d0a, d0b), d1, figs["comp_resid_s"] = modelfit.comparator_delay(
        VREF, [races[f]["ta_s"] for f in fields], [races[f]["tb_s"] for f in fields],
        [params["ramp_ia_a"] * (1 + x) / params["ramp_ca_f"] for x in x_m],
        [params["ramp_ib_a"] * (1 - x) / params["ramp_cb_f"] for x in x_m])
    params["comp_d0a_s"], params["comp_d0b_s"], params["comp_d1_v"] = d0a, d0b, d1

    # pedestal: the pulse former's width beyond the comparators' skew
    # (at zero field the two comparators trip together and the pulse former adds about 50 ps
    # more, so the pedestal is taken from the fields off zero)
    peds = [races[f]["pw_s"] - abs(races[f]["tb_s"] - races[f]["ta_s"]) for f in fields if f != 0.0]
    params["ped_s"] = sum(peds) / len(peds)
    figs["ped_spread_s"] = max(peds) - min(peds)
    for f in fields:
        want = 1 if f > 0 else 0
        if f != 0 and (races[f]["sign_v"] > 0.5 * vdd) != bool(want):
            raise modelfit.FitError(f"SIGN at {f:+g} FS reads {races[f]['sign_v']:.3f} V")

    # loop: one long pulse for the shrink law and the loop delay
    skew_fs = abs(races[1.0]["tb_s"] - races[1.0]["ta_s"])
    guess = 25e-9
    w_in, widths, falls = runner.loop("loop_long", LONG_SHARE * skew_fs, MAX_PASSES, guess)
    if len(widths) < 20 or len(widths) >= MAX_PASSES:
        raise modelfit.FitError(f"the long loop run counted {len(widths)} passes")
    ped_loop = w_in - LONG_SHARE * skew_fs
    # the knots cover the widths a conversion brings, from the pedestal up
    table, figs["table_resid_passes"] = modelfit.pass_table(w_in, widths, w_min=0.98 * ped_loop)
    dws = [a - b for a, b in zip(widths, widths[1:])]
    figs["shrink_top_s"] = sum(dws[1:9]) / 8
    figs["long_passes"] = len(widths)
    periods = sorted(b - a for a, b in zip(falls, falls[1:]))
    loop_s = periods[len(periods) // 2]
    params["loop_s"] = loop_s

    # the loop's end: half a pass below the long run's last counted pass, checked by runs at the
    # smallest pulse the pulse former makes (zero skew) and a fraction of a pass above it
    runs = [(w_in, len(widths))]
    step = figs["shrink_top_s"]
    for j in range(0 if slope_only else DEAD_RUNS):
        w, ws, _ = runner.loop(f"loop_dead{j}", j * step / DEAD_RUNS, MAX_PASSES, loop_s)
        if not ws:
            raise modelfit.FitError(f"dead-zone run {j} counted no pass")
        runs.append((w, len(ws)))
        figs[f"dead{j}_passes"] = len(ws)
    offset, figs["dead_count_err"] = modelfit.end_offset(runs, table)
    figs["end_offset_passes"] = offset
    params["loop_knots"] = len(table[0])
    for j, (u, a) in enumerate(zip(*table)):
        wn, an = model.knot_names(j)
        params[wn], params[an] = u, a + offset

    # latch limit: the widest pulse that still shrinks over a few passes
    ok, bad = LONG_SHARE * skew_fs, max(loop_s - ped_loop, LONG_SHARE * skew_fs * 1.5)
    ok_w = w_in
    if slope_only:
        ok_w, ok, bad = loop_s, 0.0, 0.0
    for j in range(0 if slope_only else LATCH_RUNS):
        # a bisection: each run halves the interval between a shrinking and a latched pulse
        mid = (ok + bad) / 2
        w, ws, _ = runner.loop(f"loop_latch{j}", mid, LATCH_PASSES, loop_s)
        if len(ws) == LATCH_PASSES and ws[-1] < ws[1]:
            ok, ok_w = mid, w
        else:
            bad = mid
    params["w_latch_s"] = ok_w + (bad - ok) / 2
    figs["cpu_min"] = runner.cpu / 60
    params = {k: float(v) for k, v in params.items()}
    missing = [p for p in param_names(params) if p not in params]
    if missing:
        raise modelfit.FitError(f"no value for {', '.join(missing)}")
    for k, val in params.items():
        if not math.isfinite(val):
            raise modelfit.FitError(f"{k} is not finite: {val!r}")
    return params, figs


def param_names(params):
    """The model's parameter names in file order, the loop's knots last."""
    knots = int(params.get("loop_knots", 0))
    return list(PARAMS) + [n for j in range(knots) for n in model.knot_names(j)]


def write_params(path, params, note):
    """The parameter file that oveflux.model reads: 'name = value' lines."""
    lines = [f"# {note}"] + [f"{k} = {params[k]:.9g}" for k in param_names(params)]
    Path(path).write_text("\n".join(lines) + "\n")
