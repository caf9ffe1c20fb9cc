"""Loop-alone runs of the trim search bench.

The loop, its counter and the bias block run alone, fed one pulse from a kit buffer, and the
shrink per pass is taken over passes FIRST_PASS to LAST_PASS.
"""
import re
from pathlib import Path

from oveflux import calibrate, conv, trim
from oveflux.trim import TrimError, bits, shrink_per_pass
from spice_run import HANG_GUARD_S, SPICEINIT, run_deck

FIRST_PASS = 2
LAST_PASS = 6
MID_CODE = 16
# the pulse, as a share of the loop delay: the flat middle of the loop
WIDTH_SHARE = 0.45
# the first run's pulse, which only measures the loop delay
START_WIDTH = 8e-9
OPTIONS = "reltol=3e-5"
FIXTURE = Path(__file__).resolve().parent / "loop_fixture.inc"


def deck(header, netlist, vdd, code, width, loop=None, title="trim"):
    """ngspice deck of the loop alone at one trim code, fed one pulse of the given width (s).

    The run lasts past LAST_PASS at the given loop delay (s), or 160 ns when it is not known.
    """
    levels = bits(code)
    params = " ".join(f"b{k}={levels[k]}" for k in range(5))
    meas = "" if loop is None else "\n".join(
        f"meas tran w{n} trig v(xl.n2) val={vdd / 2:.4g} fall={n} targ v(xl.n2) val={vdd / 2:.4g} rise={n}\n"
        f'echo "width_{n} = $&w{n}"' for n in range(FIRST_PASS, LAST_PASS + 1))
    t_stop = 10e-9 + (160e-9 if loop is None else (LAST_PASS + 1.5) * loop)
    return f"""* Oveflux loop alone, {title}, trim code {code}
.include {header}
.include {netlist}
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
* the bias block and the TRIM pins, at this code
.include {FIXTURE}
.param {params}
* the pulse (active low) from a kit buffer, as the pulse former drives it
Vp p0 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 {10.1e-9 + width:.6g} 0 {10.2e-9 + width:.6g} {vdd})
XPD p0 0 0 vdd vdd pulse_n sky130_fd_sc_hd__buf_2
CWPN pulse_n 0 10f
Ve e0 0 pwl(0 0 4n 0 4.1n {vdd})
XED e0 0 0 vdd vdd tdc_en sky130_fd_sc_hd__buf_2
Vc c0 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
XCD c0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
XL vdd 0 pulse_n tdc_en cnt loop_act ir_loop trim0 trim1 trim2 trim3 trim4 ovf_tdc_loop
XN vdd 0 cnt clr q0 q1 q2 ovf_tdc_count
CWCN cnt 0 5f
.options {OPTIONS}
.control
set num_threads=1
save v(xl.n2) v(cnt)
tran 0.2n {t_stop:.6g} 0 2n
meas tran tfa when v(cnt)={vdd / 2:.4g} fall=2
meas tran tfb when v(cnt)={vdd / 2:.4g} fall=3
let loop_s = tfb - tfa
echo "loop_s = $&loop_s"
{meas}
.endc
.end
"""


def measure(work, tag, header, netlist, vdd, code, width, loop=None, timeout=HANG_GUARD_S):
    """Run one deck; return (loop delay s, shrink per pass s, CPU s)."""
    folder = Path(work) / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "run.sp"
    path.write_text(deck(header, netlist, vdd, code, width, loop, title=tag))
    log, _, cpu = run_deck((path, timeout))
    names = ["loop_s"] + ([] if loop is None else [f"width_{n}" for n in range(FIRST_PASS, LAST_PASS + 1)])
    try:
        figs = conv.parse_figures(log, names)
    except conv.ConvError as exc:
        raise TrimError(f"{tag}: {exc}") from None
    if loop is None:
        return figs["loop_s"], None, cpu
    widths = {n: figs[f"width_{n}"] for n in range(FIRST_PASS, LAST_PASS + 1)}
    return figs["loop_s"], shrink_per_pass(widths), cpu


def nominal_header(header_text):
    """The same corner's header with the mismatch switched off."""
    text, n = re.subn(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)1\b", r"\g<1>0", header_text)
    if n == 0 and not re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\b", header_text):
        raise TrimError("the header sets no MC_MM_SWITCH")
    return text


def search(work, header, netlist, vdd):
    """Trim search of one die: figures as {name: value} and the reads in order."""
    work = Path(work)
    cpu = 0.0
    loop_s, _, c = measure(work, "start", header, netlist, vdd, MID_CODE, START_WIDTH)
    cpu += c
    width = WIDTH_SHARE * loop_s
    nominal = work / "header_nominal.spice"
    nominal.write_text(nominal_header(Path(header).read_text()))
    _, dw_nom, c = measure(work, "nominal", nominal, netlist, vdd, MID_CODE, width, loop_s)
    cpu += c
    if not dw_nom > 0:
        raise TrimError(f"the nominal die shrinks {dw_nom * 1e12:.2f} ps a pass: no target")

    def read(code):
        nonlocal cpu
        _, dw, c = measure(work, f"code_{code:02d}", header, netlist, vdd, code, width, loop_s)
        cpu += c
        return dw * 1e12

    result = calibrate.search_trim(read, dw_nom * 1e12, rising=True)
    dw_mid = dict(result.reads)[MID_CODE]
    figures = {
        "loop_ns": loop_s * 1e9,
        "width_ns": width * 1e9,
        "dw_nom_ps": dw_nom * 1e12,
        "dw_mid_ps": dw_mid,
        "trim_code": result.code,
        "dw_trim_ps": result.figure,
        "trim_err_pct": 100.0 * (result.figure / (dw_nom * 1e12) - 1.0),
        "cpu_min": cpu / 60.0,
    }
    return figures, result.reads
