#!/usr/bin/env python3
"""Whole-converter conversion bench (conv10, conv1)."""
# CPU at tt: 101 core-minutes for conv10 (87 of conversions, 14 of the model's block benches) and
# 99 for conv1, sign-off run of commit 5842eb5 with one ngspice a core; 75 in a design run.
import argparse
import concurrent.futures as cf
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import conv_run  # noqa: E402
import model_blocks  # noqa: E402
from oveflux import calibrate, conv, model, modelfit  # noqa: E402


def field_tag(field):
    """A field's name in figure names: +0.30 FS is p0_30."""
    return f"{field:+.2f}".replace("+", "p").replace("-", "m").replace(".", "_")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", type=int, choices=(10, 1), required=True, help="full scale in mT")
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--fields", default=None,
                    help="comma-separated fields in FS for a design run (figures need all ten)")
    ap.add_argument("--over", type=float, default=None,
                    help="also convert +-OVER full scale and print over_code = |code| for each")
    ap.add_argument("--over-at", default="tt",
                    help="the corner at which the over-range fields run (default tt)")
    ap.add_argument("--no-power", action="store_true",
                    help="no whole-frame run for power (the power row is conv10's)")
    ap.add_argument("--power-at", default="tt",
                    help="the corner at which the +FS run lasts a whole frame for power (default tt)")
    ap.add_argument("--no-model", action="store_true",
                    help="no block benches and no model (a design run)")
    ap.add_argument("--options", default=None,
                    help="ngspice .options for a design run (default: conv_run.SPICE_OPTIONS)")
    args = ap.parse_args()
    try:
        fields = conv_run.FIELDS_FS if args.fields is None else tuple(
            float(f) for f in args.fields.split(","))
        corner = os.environ.get("SIGNOFF_CORNER")
        over = args.over if corner == args.over_at else None
        power = not args.no_power and corner == args.power_at
        if over is not None:
            fields = fields + (over, -over)
        with_model = args.fields is None and not args.no_model
        with cf.ThreadPoolExecutor(max_workers=1) as side:
            # the model's block benches run beside the conversions, at the same corner
            blocks = side.submit(
                model_blocks.extract, Path(os.environ["SIGNOFF_DIR"]) / "model",
                os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path.cwd().resolve(),
                float(os.environ["SIGNOFF_VDD"]), args.range, workers=2) if with_model else None
            codes, seconds, pwr = conv_run.convert(args.range, fields=fields, workers=args.workers,
                                                   options=args.options, power=power)
            in_range = {f: c for f, c in codes.items() if abs(f) <= 1.0}
            fig = conv.figures(in_range) if args.fields is None else None
            params = mfigs = None
            if blocks is not None:
                try:
                    params, mfigs = blocks.result()
                except modelfit.FitError as exc:
                    # no model_err_pct: its row reads as not measured
                    print(f"conv{args.range}: model parameters: {exc}", file=sys.stderr)
        model_codes = None
        if params is not None:
            work = Path(os.environ["SIGNOFF_DIR"]) / "model"
            work.mkdir(parents=True, exist_ok=True)
            model_blocks.write_params(work / "model.params", params,
                                      f"block benches of conv{args.range} at {corner}")
            model_fields = sorted(in_range)
            fs = conv.FULL_SCALE_MT[args.range]
            try:
                got = model.run_model(params, 1 if args.range == 1 else 0,
                                      [f * fs for f in model_fields], work / "icarus")
                model_codes = dict(zip(model_fields, got))
            except model.ModelError as exc:
                # the conversions stand; model_err_pct reads as not measured
                print(f"conv{args.range}: model: {exc}", file=sys.stderr)
    except Exception as exc:  # any failure is a failed bench, never a figure
        print(f"conv{args.range}: {exc}", file=sys.stderr)
        return 1
    for f in sorted(codes):
        tag = field_tag(f)
        wall, cpu = seconds[f]
        print(f"code_{tag} = {codes[f]}")
        print(f"secs_{tag} = {wall:.1f}")
        print(f"cpu_{tag} = {cpu:.1f}")
    conv_cpu = sum(cpu for _, cpu in seconds.values()) / 60
    model_cpu = mfigs["cpu_min"] if mfigs else 0.0
    print(f"conv_cpu_min = {conv_cpu:.2f}")
    print(f"model_cpu_min = {model_cpu:.2f}")
    print(f"cpu_min = {conv_cpu + model_cpu:.2f}")
    if params is not None:
        for name in model_blocks.PARAMS:
            print(f"model_{name} = {params[name]:.6g}")
        for name, value in mfigs.items():
            if name != "cpu_min":
                print(f"model_fit_{name} = {value:.6g}")
    if model_codes is not None:
        for f in sorted(model_codes):
            tag = field_tag(f)
            print(f"model_code_{tag} = {model_codes[f]}")
    if over is not None:
        for f in (over, -over):
            print(f"over_code = {abs(codes[f])}")
    if fig is None:
        return 0
    for v in fig["fs_code"]:
        print(f"fs_code = {v:g}")
    print(f"function_ok = {fig['function_ok']}")
    # the count's step from 0.75 to 1 FS against its step from 0.5 to 0.75 FS, each sign
    for sign, name in ((1, "pos"), (-1, "neg")):
        c = {f: abs(codes[sign * f]) for f in (0.5, 0.75, 1.0)}
        if c[0.75] != c[0.5]:
            print(f"top_step_ratio_{name} = {(c[1.0] - c[0.75]) / (c[0.75] - c[0.5]):.4f}")
    print(f"cal_err_pct = {fig['cal_err_pct']:.4f}")
    if pwr is not None:
        print(f"power_mw = {pwr:.5f}")
    if model_codes is not None:
        print(f"model_err_pct = {calibrate.model_error_pct(in_range, model_codes):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
