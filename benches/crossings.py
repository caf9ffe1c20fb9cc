#!/usr/bin/env python3
# Crossings table
import argparse
import math
import re
import sys
from pathlib import Path

ANALOG = ["ss_cold_hv", "ff_hot_lv", "ff_hot_rc_high", "ss_cold_rc_low"]
LOGIC = ["ss_cold_hv", "ff_hot_lv", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
TIMED = LOGIC + ["ff_hot_rc_high", "ss_cold_rc_low"]

# block, bench, crossings, figures shown, checks as (figure, least, greatest)
PLAN = [
    ("bias", "startup", ANALOG,
     ["t95_us", "ib_final_ua", "ir_final_ua"],
     [("t95_us", None, 10)]),
    ("bias", "bias_loop", ANALOG,
     ["pm_bias", "fu_bias_mhz", "t0_bias"],
     [("pm_bias", 55, None)]),
    ("amplifier", "loopgain", ANALOG,
     ["pm_dm_g1", "pm_dm_g10", "pm_cm_g1", "pm_cm_g10"],
     [("pm_dm_g1", 55, None), ("pm_dm_g10", 55, None), ("pm_cm_g1", 55, None),
      ("pm_cm_g10", 55, None)]),
    ("amplifier", "amp_dc", ANALOG,
     ["gain_g1", "gain_g10", "cm_out", "sat_margin_min_mv"],
     [("gain_g1", 0.95, 1.05), ("gain_g10", 9.5, 10.5), ("sat_margin_min_mv", 0, None)]),
    ("ramp and comparator", "comp_ramp", TIMED,
     ["dly_a_ps", "dly_b_ps", "pulse_ns", "pulse_err_ps", "icomp_rest_ua"],
     [("pulse_err_ps", -200, 200)]),
    ("headroom", "headroom", ANALOG,
     ["min_margin_mv", "mirror_out_mv", "casc_out_mv", "pair_mv"],
     [("min_margin_mv", 0, None)]),
    ("pulse former", "tdc_pulse", TIMED,
     ["width_a_ps", "ab_diff_ps", "delta_ps", "delta0_ps", "sign_a", "sign_b"],
     [("ab_diff_ps", -10, 10), ("sign_a", 0.9, None), ("sign_b", None, 0.1)]),
    ("loop", "tdc", TIMED,
     ["loop_ns", "dw_ps", "dead_ps", "nl_counts", "rest_ok", "latched_act", "en_rest_ok"],
     [("dw_ps", 0, None), ("rest_ok", 1, None), ("latched_act", 0.9, None),
      ("en_rest_ok", 1, None)]),
    ("loop trim", "tdc_trim", TIMED,
     ["loop_ns", "dw_c0_ps", "dw_c16_ps", "dw_c31_ps", "step_ps"],
     [("dw_c16_ps", 0, None), ("step_ps", 0, None)]),
    ("counter", "tdc_count", LOGIC,
     ["q_13", "q_clr", "q_5", "ck_min_ps"],
     [("q_13", 5, 5), ("q_clr", 0, 0), ("q_5", 5, 5)]),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_figures(log, names):
    """Last value printed under each name in an ngspice log; a missing or bad one raises."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{log}: garbled figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise ValueError(f"{log}: garbled figure line: {line.strip()}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{log}: no figure {', '.join(missing)}")
    return found


def judge(figures, checks):
    """Reasons that the figures fail their checks; empty when the block works."""
    reasons = []
    for name, least, greatest in checks:
        value = figures[name]
        if least is not None and value < least:
            reasons.append(f"{name} {value:.4g} under {least:g}")
        if greatest is not None and value > greatest:
            reasons.append(f"{name} {value:.4g} over {greatest:g}")
    return reasons


def run_logs(root, bench, corner):
    """(label, log) of each run of a bench at a crossing; a row's 'at' sweep gives several."""
    folder = Path(root) / f"crossings.sim.{bench}" / "spec" / bench
    if not (folder / corner).is_dir() and folder.is_dir():
        sweep = re.compile(re.escape(corner) + r"(_[a-z][a-z0-9]*_[-+0-9.e]+)+")
        runs = sorted(path.name for path in folder.iterdir() if sweep.fullmatch(path.name))
        if runs:
            return [(name, folder / name / "run.log") for name in runs]
    return [(corner, folder / corner / "run.log")]


def rows(root, plan):
    """One table row a run, the figures of each (bench, run), and whether every run was read."""
    table = []
    found = {}
    complete = True
    for block, bench, crossings, shown, checks in plan:
        wanted = list(dict.fromkeys(shown + [check[0] for check in checks]))
        for corner in crossings:
            for label, log in run_logs(root, bench, corner):
                print(f"reading {bench} at {label}", file=sys.stderr)
                try:
                    figures = read_figures(log, wanted)
                except (OSError, ValueError) as error:
                    complete = False
                    table.append([block, bench, label, "", "no run", str(error)])
                    continue
                found[bench, label] = figures
                text = ", ".join(f"{name} {figures[name]:.4g}" for name in shown)
                reasons = judge(figures, checks)
                table.append([block, bench, label, text, "no" if reasons else "yes",
                              "; ".join(reasons)])
    return table, found, complete


# figures that the estimate takes, and the span it must hold
ESTIMATE_FROM = [("comp_ramp", "pulse_ns"), ("tdc_pulse", "delta_ps"), ("tdc", "dead_ps"),
                 ("tdc", "dw_ps"), ("tdc", "loop_ns")]
SPAN_COUNTS = 255
SPAN_FS = 2


def estimate(found, crossings):
    """Full scale on the loop at each crossing, from the ramp pulse, pedestal and loop figures.

    A full-scale field enters the loop as S + delta and counts (S + delta - DZ) / dW passes; a
    pulse longer than the loop delay less about one dead zone latches the loop.
    """
    table = []
    for corner in crossings:
        missing = [f"{bench}.{name}" for bench, name in ESTIMATE_FROM
                   if name not in found.get((bench, corner), {})]
        if missing:
            table.append([corner] + [""] * 9 + ["no estimate", "no " + ", ".join(missing)])
            continue
        pulse = found["comp_ramp", corner]["pulse_ns"] * 1e3
        delta = found["tdc_pulse", corner]["delta_ps"]
        dead = found["tdc", corner]["dead_ps"]
        dw = found["tdc", corner]["dw_ps"]
        loop = found["tdc", corner]["loop_ns"] * 1e3
        if dw <= 0 or pulse <= 0:
            table.append([corner] + [""] * 9 + ["no estimate", "dW or S not positive"])
            continue
        fs_count = (pulse + delta - dead) / dw
        zero_count = (delta - dead) / dw
        latch_fs = (loop - dead - delta) / pulse
        reasons = []
        if fs_count > SPAN_COUNTS:
            reasons.append(f"full scale {fs_count:.0f} counts over {SPAN_COUNTS}")
        if zero_count <= 0:
            reasons.append("pedestal inside the dead zone")
        if latch_fs < SPAN_FS:
            reasons.append(f"latches at {latch_fs:.2f} FS")
        table.append([corner, f"{pulse / 1e3:.2f}", f"{delta / 1e3:.2f}", f"{dead / 1e3:.2f}",
                      f"{dw:.1f}", f"{loop / 1e3:.2f}", f"{fs_count:.0f}",
                      f"{pulse / dw:.0f}", f"{zero_count:.0f}", f"{latch_fs:.2f}",
                      "no" if reasons else "yes", "; ".join(reasons)])
    return table


def markdown(table, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in table]
    return "\n".join(lines)


RUN_HEADER = ["block", "bench", "crossing", "figures", "works", "reason"]
ESTIMATE_HEADER = ["crossing", "S (ns)", "delta (ns)", "dead zone (ns)", "dW (ps)", "loop (ns)",
                   "FS count", "field share", "zero-field count", "latch (FS)", "holds",
                   "reason"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="table of the crossings runs")
    parser.add_argument("--root", default="build/signoff", help="folder of the run folders")
    parser.add_argument("--benches", action="store_true", help="print the benches and stop")
    parser.add_argument("--corners", metavar="BENCH", help="print a bench's crossings and stop")
    args = parser.parse_args(argv)

    if args.benches:
        print(" ".join(dict.fromkeys(entry[1] for entry in PLAN)))
        return 0
    if args.corners:
        for entry in PLAN:
            if entry[1] == args.corners:
                print(",".join(entry[2]))
                return 0
        print(f"no bench {args.corners} in the crossings plan", file=sys.stderr)
        return 2

    table, found, complete = rows(args.root, PLAN)
    print(markdown(table, RUN_HEADER))
    print()
    print("Full scale on the loop (estimate from the figures above, not a converter run):")
    print()
    print(markdown(estimate(found, TIMED), ESTIMATE_HEADER))
    if not complete:
        print("some runs could not be read (see 'no run')", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
