#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import io
import math
import re
import resource
import sys
import tempfile
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oveflux import calibrate, conv, kit, tables  # noqa: E402

RUN = ROOT / "build" / "signoff" / "oveflux" / "spec"
RECORDS = ROOT / "build" / "records"
OUT = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
RANGES = (10, 1)
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
# make transfer leaves the calibrated error empty below 5 % FS
LOWEST = 0.05
TRANSFER_HEADER = "field_fs,code,cal_err_pct"
SIZE = (6.0, 4.0)
DPI = 100
FOOT = 6.5
FOOT_WIDTH = 115


class PlotError(ValueError):
    """An input is missing or cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text):
    """The finite float in text, or None."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


# ---- inputs

CODE_LINE = re.compile(r"^\s*code_([pm])(\d+)_(\d+)\s*=\s*(.*?)\s*$")


def read_codes(path):
    """({field_fs: code} within +-1 FS, count of over-range fields) of a conv bench's log."""
    codes = {}
    for n, line in enumerate(read_text(path).splitlines(), 1):
        match = CODE_LINE.match(line)
        if not match:
            continue
        sign, whole, fraction, value = match.groups()
        field = round((1 if sign == "p" else -1) * float(f"{whole}.{fraction}"), 6)
        try:
            code = int(value)
        except ValueError:
            raise PlotError(f"{path}:{n}: code at {field:+g} FS is not an integer: "
                            f"{value!r}") from None
        if field in codes:
            raise PlotError(f"{path}:{n}: code at {field:+g} FS twice")
        codes[field] = code
    inside = {f: c for f, c in codes.items() if abs(f) <= 1.0}
    missing = [f for f in conv.FIELDS_FS if f not in inside]
    if missing:
        raise PlotError(f"{path}: no code at {', '.join(f'{f:+g}' for f in missing)} FS")
    return inside, len(codes) - len(inside)


def netlist_of(path):
    """How a conv bench's cells file holds the core: 'core extracted' or 'schematic'."""
    text = read_text(path)
    if not text.startswith("* The cells of bench"):
        raise PlotError(f"{path}: not a bench's cells file")
    if re.search(r"^\* ovf_core, extracted", text, flags=re.M):
        return "core extracted"
    return "schematic"


def read_transfer(path):
    """Rows (field_fs, code, cal_err_pct or None) of a model transfer curve."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != TRANSFER_HEADER:
        raise PlotError(f"{path}: the first line is not '{TRANSFER_HEADER}'")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        parts = [p.strip() for p in line.split(",")]
        field = number(parts[0]) if len(parts) == 3 else None
        error = number(parts[2]) if len(parts) == 3 and parts[2] else None
        try:
            code = int(parts[1]) if len(parts) == 3 else None
        except ValueError:
            code = None
        if field is None or code is None or (parts[2] and error is None):
            raise PlotError(f"{path}:{n}: not 'field_fs,code,cal_err_pct': {line!r}")
        if error is None and abs(field) >= LOWEST - 1e-9:
            raise PlotError(f"{path}:{n}: no calibrated error at {field:+g} FS")
        if rows and field <= rows[-1][0]:
            raise PlotError(f"{path}:{n}: fields do not rise")
        rows.append((field, code, error))
    if len(rows) < 3:
        raise PlotError(f"{path}: {len(rows)} rows, too few for a curve")
    return rows


LOOP_LINE = re.compile(r"^\s*(win|[wc]\d+)_s\s*=(.*)$")


def read_loop_long(path):
    """(PULSE_N width, widths w<k>_s of the passes counted) of a loop long run, in s."""
    values = {}
    for line in read_text(path).splitlines():
        match = LOOP_LINE.match(line)
        if match:
            values[match.group(1)] = match.group(2).strip()
    win = number(values.get("win"))
    if win is None:
        raise PlotError(f"{path}: no 'win_s = number'")
    widths = []
    # a pass counts while both its width and its CNT fall are numbers
    while True:
        k = len(widths) + 1
        width, fall = number(values.get(f"w{k}")), number(values.get(f"c{k}"))
        if width is None or fall is None:
            break
        widths.append(width)
    if not widths:
        raise PlotError(f"{path}: no pass counted (no numbers for w1_s and c1_s)")
    return win, widths


def remaining_counts(passes):
    """The loop's remaining count at passes 1..passes."""
    return [passes - k + 1 for k in range(1, passes + 1)]


def read_loop_gain(path):
    """Columns (frequency, mag_db, phase_deg) of the loop-gain deck's wrdata table."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != ["frequency", "mag_db", "phase_deg"]:
        raise PlotError(f"{path}: the first line is not 'frequency mag_db phase_deg'")
    columns = ([], [], [])
    for n, line in enumerate(lines[1:], 2):
        values = [number(x) for x in line.split()]
        if len(values) != 3 or None in values:
            raise PlotError(f"{path}:{n}: not three numbers: {line!r}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 10:
        raise PlotError(f"{path}: {len(columns[0])} rows, too few for a curve")
    return columns


# ---- loop gain

def loop_gain_deck(header, amp, vdd, gains=(1, 10)):
    """AC deck of the amplifier's differential loop gain, one wrdata table a gain."""
    runs = []
    for gain in gains:
        runs.append(f"""* gain {gain}
alter vrng dc = {vdd if gain == 10 else 0}
op
let roa = (v(xdut.oa)-v(outp))/@r.xdut.xroa.x0.rbody[i]
let rob = (v(xdut.ob)-v(outn))/@r.xdut.xrob.x0.rbody[i]
let ros = roa + rob
set roav = "$&roa"
set robv = "$&rob"
set rosv = "$&ros"
alter isa acmag = 1
alter isb acmag = 1
alter iia acmag = 0
alter iib acmag = 0
ac dec 20 10 1e8
let vy = v(outp) - v(outn)
let tv = -(vy - $rosv)/vy
set pv = $curplot
alter isa acmag = 0
alter isb acmag = 0
alter iia acmag = 1
alter iib acmag = 1
ac dec 20 10 1e8
let iro = (v(xdut.oa)-v(outp))/$roav - (v(xdut.ob)-v(outn))/$robv
let ti = -iro/(2 + iro)
let tvx = {{$pv}}.tv
let t = (tvx*ti - 1)/(tvx + ti + 2)
let mag_db = db(t)
let phase_deg = cph(t)*180/pi
wrdata gain{gain}.dat mag_db phase_deg""")
    body = "\n".join(runs)
    return f"""* Amplifier differential loop gain
{header}
.include {amp}
vdd vdd 0 {vdd}

* sensor, 2 kOhm a side
vcm scm 0 0.9
rsp scm inp 2k
rsn scm inn 2k
vref vref 0 0.8
rvrc vref vrc 20k
cvrc vrc 0 4p
ib vdd ib 5u
vrng rng0 0 0
rrng rng0 rng 1k
xdut vdd 0 inp inn outp outn vrc rng ib vdd ovf_amp

* transconductor pair as load
xlp vdd outp lsp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln vdd outn lsn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd1 lsp lsc 0 sky130_fd_pr__res_high_po_0p35 l=38.5
xrd2 lsc lsn 0 sky130_fd_pr__res_high_po_0p35 l=38.5
ilp lsp 0 10u
iln lsn 0 10u

* Current sources across the output resistors RO inject a series voltage (Norton form); those
* into the outputs inject a current. Tian's two-run form combines them; the sides are opposite.
isa xdut.oa outp dc 0 ac 0
isb xdut.ob outn dc 0 ac 0 180
iia 0 outp dc 0 ac 0
iib 0 outn dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def run_loop_gain(gains=(1, 10)):
    """{gain: (frequency, mag_db, phase_deg)} from the loop-gain deck at tt, and its CPU seconds."""
    corner = tables.read_corners()["tt"]
    amp = ROOT / "ip" / "amp.sp"
    if not amp.is_file():
        raise PlotError(f"{amp} is missing")
    with tempfile.TemporaryDirectory(prefix="plots_loopgain_") as work:
        deck = Path(work) / "loopgain.sp"
        deck.write_text(loop_gain_deck(kit.header(corner), amp, corner["vdd"], gains))
        before = child_cpu()
        kit.run_ngspice(deck, timeout=120)
        cpu = child_cpu() - before
        return {g: read_loop_gain(Path(work) / f"gain{g}.dat") for g in gains}, cpu


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---- drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 6.5,
                         "figure.titlesize": 10})
    return plt


def finish(plt, fig, title, foot, path, legend=None):
    """Title, caption and an optional figure legend; saved as a palette PNG."""
    fig.suptitle(title)
    lines = textwrap.wrap(foot, FOOT_WIDTH)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=FOOT, ha="left", va="bottom")
    bottom = 0.025 + 0.03 * len(lines)
    if legend:
        handles, labels = legend
        fig.legend(handles, labels, loc="lower center", ncol=3, frameon=False,
                   bbox_to_anchor=(0.5, bottom))
        bottom += 0.1
    fig.tight_layout(rect=(0, bottom, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    # a palette keeps the antialiased curves small
    from PIL import Image
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE).save(
        path, optimize=True)
    size = Path(path).stat().st_size
    print(f"plots: wrote {path} ({size / 1024:.0f} kB)", flush=True)


def plot_codes(plt, codes, netlists, transfer, path, run_label, records_label):
    fig, axes = plt.subplots(1, 2, figsize=SIZE)
    for ax, rng in zip(axes, RANGES):
        fs = conv.FULL_SCALE_MT[rng]
        rows = transfer[(rng, "tt")]
        ax.plot([f * fs for f, _, _ in rows], [c for _, c, _ in rows], color="0.3", lw=1,
                label="model, tt")
        for corner in CORNERS:
            got = codes[(rng, corner)]
            fields = sorted(got)
            ax.plot([f * fs for f in fields], [got[f] for f in fields], ls="none",
                    marker=MARKERS[corner], ms=4, mfc="none", color=COLOURS[corner],
                    label=f"{corner}, transistors")
        ax.set_title(f"±{rng} mT range")
        ax.set_xlabel("field (mT)")
        ax.set_ylabel("code (counts)")
        ax.grid(True, lw=0.3)
        ax.legend(loc="upper left")
    finish(plt, fig, "Code against field",
           f"Markers: whole converter on transistors ({netlist_text(netlists)}), conv benches of "
           f"{run_label}. Line: model at tt, {records_label}.", path)


def plot_cal_errors(plt, codes, netlists, transfer, path, run_label, records_label):
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ax, rng in zip(axes, RANGES):
        fs = conv.FULL_SCALE_MT[rng]
        for corner in CORNERS:
            rows = transfer[(rng, corner)]
            for side in (-1, 1):
                part = [(f, e) for f, _, e in rows if e is not None and f * side > 0]
                ax.plot([f * fs for f, _ in part], [e for _, e in part], lw=0.8,
                        color=COLOURS[corner], label=f"{corner}, model" if side > 0 else None)
            errors = calibrate.errors_pct(codes[(rng, corner)])
            fields = sorted(errors)
            ax.plot([f * fs for f in fields], [errors[f] for f in fields], ls="none",
                    marker=MARKERS[corner], ms=5, mfc="none", mew=1.2, color=COLOURS[corner],
                    label=f"{corner}, transistors")
        ax.axhline(0, color="0.5", lw=0.5)
        ax.set_title(f"±{rng} mT range")
        ax.set_xlabel("field (mT)")
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("calibrated error (% FS)")
    legend = axes[0].get_legend_handles_labels()
    finish(plt, fig, "Calibrated error against field",
           f"Two-point line a sign (±0.5, ±1 FS). Lines: model in 1 % FS steps, "
           f"{records_label}. Markers: transistors ({netlist_text(netlists)}) at ±0.3 and "
           f"±0.75 FS, conv benches of {run_label}.", path, legend)


def plot_counts(plt, loops, path, run_label):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        win, widths = loops[corner]
        ax.plot([w * 1e9 for w in widths], remaining_counts(len(widths)), lw=0.8, marker=".",
                ms=2.5, color=COLOURS[corner],
                label=f"{corner}: {len(widths)} passes from {win * 1e9:.2f} ns")
    ax.set_xlabel("pulse width at the pass (ns)")
    ax.set_ylabel("remaining count")
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left")
    finish(plt, fig, "Loop count against pulse width",
           f"Pulse former, loop and counter on transistors (schematic), one long pulse: "
           f"loop_long runs of the model's block benches (conv10 benches), {run_label}.", path)


def plot_loop_gain(plt, curves, path, script):
    fig, (mag, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for gain, style in zip(sorted(curves), ("-", "--")):
        freq, db, deg = curves[gain]
        mag.semilogx(freq, db, ls=style, color="k", lw=1, label=f"gain {gain}")
        phase.semilogx(freq, deg, ls=style, color="k", lw=1, label=f"gain {gain}")
    mag.axhline(0, color="0.5", lw=0.5)
    phase.axhline(-180, color="0.5", lw=0.5)
    mag.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_yticks(range(-360, 1, 90))
    for ax in (mag, phase):
        ax.grid(True, lw=0.3)
    mag.legend(loc="upper right")
    finish(plt, fig, "Amplifier loop gain, differential loop",
           f"Schematic, tt, {script} run: ip/amp.sp with the 2 kOhm sensor and the transconductor "
           f"pair as load; double injection at the output resistors.", path)


def netlist_text(netlists):
    kinds = set(netlists.values())
    if len(kinds) == 1:
        return kinds.pop()
    return ", ".join(f"±{rng} mT {corner} {kind}" for (rng, corner), kind in netlists.items())


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# ---- main

def read_inputs(run, records):
    codes, netlists, transfer, loops = {}, {}, {}, {}
    for rng in RANGES:
        for corner in CORNERS:
            folder = Path(run) / f"conv{rng}" / corner
            log = folder / "command.log"
            codes[(rng, corner)], over = read_codes(log)
            netlists[(rng, corner)] = netlist_of(folder / "cells.spice")
            print(f"plots: read {log}: {len(codes[(rng, corner)])} codes, {over} over-range "
                  f"left out, {netlists[(rng, corner)]}", flush=True)
            table = Path(records) / f"transfer{rng}_{corner}.csv"
            transfer[(rng, corner)] = read_transfer(table)
            print(f"plots: read {table}: {len(transfer[(rng, corner)])} fields", flush=True)
    for corner in CORNERS:
        log = Path(run) / "conv10" / corner / "model" / "loop_long" / "run.log"
        loops[corner] = read_loop_long(log)
        win, widths = loops[corner]
        print(f"plots: read {log}: {len(widths)} passes from {win * 1e9:.3f} ns", flush=True)
    return codes, netlists, transfer, loops


def main(argv=None):
    ap = argparse.ArgumentParser(description="The datasheet's plots from a sign-off run.")
    ap.add_argument("--run", default=str(RUN), help="the sign-off run's spec folder")
    ap.add_argument("--records", default=str(RECORDS), help="make transfer's folder")
    ap.add_argument("--out", default=str(OUT), help="folder of the PNG files")
    ap.add_argument("--label", help="the run's name in the captions (default: its folder)")
    args = ap.parse_args(argv)
    run_label = args.label or f"sign-off run {shown(args.run)}"
    records_label = f"make transfer ({shown(args.records)})"
    out = Path(args.out)
    try:
        codes, netlists, transfer, loops = read_inputs(args.run, args.records)
        plt = pyplot()
        print("plots: loop-gain deck at tt", flush=True)
        curves, cpu = run_loop_gain()
        print(f"plots: loop gain read, {cpu:.1f} s CPU", flush=True)
        out.mkdir(parents=True, exist_ok=True)
        plot_codes(plt, codes, netlists, transfer, out / "code_vs_field.png", run_label,
                   records_label)
        plot_cal_errors(plt, codes, netlists, transfer, out / "cal_error.png", run_label,
                        records_label)
        plot_counts(plt, loops, out / "count_vs_width.png", run_label)
        plot_loop_gain(plt, curves, out / "loop_gain.png", "doc/plots.py")
    except (PlotError, calibrate.CalibrationError, RuntimeError, OSError) as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
