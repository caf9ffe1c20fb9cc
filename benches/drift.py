#!/usr/bin/env python3
"""Sensitivity drift over temperature (drift), on the model."""
# CPU at tt: 27.6 core-minutes (three temperatures, sign-off run of commit 5842eb5)
import concurrent.futures as cf
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_blocks  # noqa: E402
from oveflux import calibrate, conv, model  # noqa: E402

TEMPS = (-40, 27, 85)
REFERENCE = 27
RANGE = 10
FIELDS = (-1.0, -0.75, -0.5, -0.3, 0.3, 0.5, 0.75, 1.0)


def header_at(text, temp):
    """The corner's header at another temperature; a header without one line .temp fails."""
    out, n = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    if n != 1:
        raise RuntimeError(f"the header has {n} .temp lines, not one")
    return out


def sensitivity(codes):
    """Counts per full scale of each sign, from the two calibration fields."""
    out = {}
    for sign in (1, -1):
        slope, _ = calibrate.line(codes, sign)
        out[sign] = 1.0 / slope
    return out


def drift_pct(by_temp, reference=REFERENCE):
    """Largest sensitivity change (%) against the reference temperature, both signs."""
    ref = sensitivity(by_temp[reference])
    worst = 0.0
    for temp, codes in by_temp.items():
        if temp == reference:
            continue
        s = sensitivity(codes)
        for sign in (1, -1):
            worst = max(worst, abs(100.0 * (s[sign] / ref[sign] - 1.0)))
    return worst


def main():
    env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                          "SIGNOFF_VDD")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"drift: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    work = Path(env["SIGNOFF_DIR"])
    root = Path.cwd().resolve()
    try:
        base = Path(env["SIGNOFF_HEADER"]).read_text()
        jobs = {}
        with cf.ThreadPoolExecutor(max_workers=len(TEMPS)) as pool:
            for temp in TEMPS:
                folder = work / f"t{temp:+d}".replace("+", "p").replace("-", "m")
                folder.mkdir(parents=True, exist_ok=True)
                header = folder / "header.spice"
                header.write_text(header_at(base, temp))
                print(f"drift: block benches at {temp} C", flush=True)
                jobs[temp] = pool.submit(model_blocks.extract, folder, str(header),
                                         env["SIGNOFF_NETLIST"], root, float(env["SIGNOFF_VDD"]),
                                         RANGE, workers=2, slope_only=True)
            results = {temp: job.result() for temp, job in jobs.items()}
        by_temp, cpu = {}, 0.0
        for temp in TEMPS:
            params, figs = results[temp]
            cpu += figs["cpu_min"]
            folder = work / f"t{temp:+d}".replace("+", "p").replace("-", "m")
            model_blocks.write_params(folder / "model.params", params, f"tt at {temp} C")
            got = model.run_model(params, 0, [f * conv.FULL_SCALE_MT[RANGE] for f in FIELDS],
                                  folder / "icarus")
            by_temp[temp] = dict(zip(FIELDS, got))
        result = drift_pct(by_temp)
    except Exception as exc:  # any failure is a failed bench, never a figure
        print(f"drift: {exc}", file=sys.stderr)
        return 1
    for temp in TEMPS:
        s = sensitivity(by_temp[temp])
        tag = f"{temp:+d}".replace("+", "p").replace("-", "m")
        print(f"sens_pos_{tag} = {s[1]:.3f}")
        print(f"sens_neg_{tag} = {s[-1]:.3f}")
    print(f"sens_drift_pct = {result:.3f}")
    print(f"cpu_min = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
