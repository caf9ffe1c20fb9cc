#!/usr/bin/env python3
"""Trim search bench: one die's shrink per pass over its trim codes (loop alone)."""
# CPU of the 20 samples in the sign-off run of commit 5842eb5: 19.5 core-minutes (eight
# loop-alone runs a sample).
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim_run  # noqa: E402


def main():
    env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"trim: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        figures, reads = trim_run.search(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"],
                                     env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]))
    except Exception as exc:  # any failure is a failed bench, never a figure
        print(f"trim: {exc}", file=sys.stderr)
        return 1
    for code, dw in reads:
        print(f"dw_code{code:02d}_ps = {dw:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name != "trim_code" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
