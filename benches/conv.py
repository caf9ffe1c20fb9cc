#!/usr/bin/env python3
"""Whole-converter conversion bench (conv10, conv1)."""
# CPU a corner in the sign-off run of commit b3c7dec (reltol 3e-5, KLU, bypass, extracted core,
# 24 runs sharing 8 cores): conv10 93 / 97 / 84 core-minutes at tt / ss_cold / ff_hot, conv1
# 92 / 93 / 84. A field alone takes 3-10 CPU minutes at tt.
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oveflux import conv  # noqa: E402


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
    ap.add_argument("--options", default=None,
                    help="ngspice .options for a design run (default: oveflux.conv.SPICE_OPTIONS)")
    args = ap.parse_args()
    try:
        fields = conv.FIELDS_FS if args.fields is None else tuple(
            float(f) for f in args.fields.split(","))
        corner = os.environ.get("SIGNOFF_CORNER")
        over = args.over if corner == args.over_at else None
        power = not args.no_power and corner == args.power_at
        if over is not None:
            fields = fields + (over, -over)
        codes, seconds, pwr = conv.convert(args.range, fields=fields, workers=args.workers,
                                            options=args.options, power=power)
        fig = conv.figures({f: c for f, c in codes.items() if abs(f) <= 1.0}) \
            if args.fields is None else None
    except Exception as exc:  # any failure is a failed bench, never a figure
        print(f"conv{args.range}: {exc}", file=sys.stderr)
        return 1
    for f in sorted(codes):
        tag = f"{f:+.2f}".replace("+", "p").replace("-", "m").replace(".", "_")
        wall, cpu = seconds[f]
        print(f"code_{tag} = {codes[f]}")
        print(f"secs_{tag} = {wall:.1f}")
        print(f"cpu_{tag} = {cpu:.1f}")
    print(f"cpu_min = {sum(cpu for _, cpu in seconds.values()) / 60:.2f}")
    if over is not None:
        for f in (over, -over):
            print(f"over_code = {abs(codes[f])}")
    if fig is None:
        return 0
    for v in fig["fs_code"]:
        print(f"fs_code = {v:g}")
    print(f"function_ok = {fig['function_ok']}")
    print(f"cal_err_pct = {fig['cal_err_pct']:.4f}")
    if pwr is not None:
        print(f"power_mw = {pwr:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
