#!/usr/bin/env python3
"""Model records: the transfer curve and the front end's mismatch."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oveflux import calibrate, conv, model  # noqa: E402

RUN = ROOT / "build" / "signoff" / "oveflux" / "spec"
CORNERS = ("tt", "ss_cold", "ff_hot")
OFFSET_CORNERS = ("tt", "ss_cold")
STEPS = 100
# the dead zone below 5 % of full scale is outside the calibrated range
LOWEST = 0.05


def params_of(run, rng, corner):
    """The model parameters that the conv bench of this range wrote at this corner."""
    path = Path(run) / f"conv{rng}" / corner / "model" / "model.params"
    if not path.is_file():
        raise model.ModelError(f"{path} is missing: run the sign-off (make check) first")
    return model.read_params(path), path


def cal_errors(codes):
    """Calibrated error (% FS) of every field, by the two-point lines of its sign."""
    out = {}
    for f, n in codes.items():
        if abs(f) < LOWEST:
            continue
        sign = 1 if f > 0 else -1
        out[f] = 100.0 * (calibrate.field_of(codes, n, sign) - f)
    return out


def transfer(run, out, work):
    """Model codes at 1 % FS steps on both ranges at each corner; returns the summary rows."""
    fields = [k / STEPS for k in range(-STEPS, STEPS + 1)]
    rows = []
    for rng in (10, 1):
        for corner in CORNERS:
            params, path = params_of(run, rng, corner)
            print(f"records: transfer, +-{rng} mT at {corner} ({path})", flush=True)
            fs = conv.FULL_SCALE_MT[rng]
            got = model.run_model(params, 1 if rng == 1 else 0, [f * fs for f in fields],
                                  Path(work) / f"transfer{rng}_{corner}")
            codes = dict(zip(fields, got))
            errs = cal_errors(codes)
            worst = max(errs, key=lambda f: abs(errs[f]))
            table = Path(out) / f"transfer{rng}_{corner}.csv"
            table.write_text("field_fs,code,cal_err_pct\n" + "".join(
                f"{f:.2f},{codes[f]},{errs[f]:.4f}\n" if f in errs else f"{f:.2f},{codes[f]},\n"
                for f in fields))
            rows.append((rng, corner, codes[1.0], codes[-1.0], worst, errs[worst]))
    return rows


def offsets(run, corner):
    """Each offset sample's offset on both ranges (mT), from the offset bench's run logs."""
    found = {}
    for log in sorted(Path(run, "offset").glob(f"{corner}_sample_*/run.log")):
        k = int(log.parent.name.rsplit("_", 1)[1])
        text = log.read_text()
        vals = {}
        for name in ("offset10_mT", "offset1_mT"):
            hits = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, flags=re.M)
            if not hits:
                raise model.ModelError(f"{log}: no '{name} = number'")
            vals[name] = float(hits[-1])
        found[k] = vals
    if not found:
        raise model.ModelError(f"no offset samples at {corner} under {run}/offset")
    return found


def mismatch(run, out, work):
    """Codes and calibrated errors of the conv test fields over the offset samples."""
    fields = sorted(calibrate.TEST_POINTS + calibrate.CAL_POINTS)
    fields = [-f for f in reversed(fields)] + fields + [0.0]
    rows = []
    for corner in OFFSET_CORNERS:
        samples = offsets(run, corner)
        for rng in (10, 1):
            params, path = params_of(run, rng, corner)
            fs = conv.FULL_SCALE_MT[rng]
            name = "offset10_mT" if rng == 10 else "offset1_mT"
            print(f"records: mismatch, +-{rng} mT at {corner}, {len(samples)} samples", flush=True)
            lines, worst, zero = ["sample,offset_mt,code_0,worst_cal_err_pct\n"], 0.0, []
            for k, vals in sorted(samples.items()):
                p = dict(params)
                # the pulse crosses zero at the offset field: vos = -offset * sensitivity
                p["vos_v"] = -vals[name] * p["sens_v_per_mt"]
                got = model.run_model(p, 1 if rng == 1 else 0, [f * fs for f in fields],
                                      Path(work) / f"mismatch{rng}_{corner}")
                codes = dict(zip(fields, got))
                errs = calibrate.errors_pct({f: c for f, c in codes.items() if f != 0.0})
                e = max(abs(v) for v in errs.values())
                worst = max(worst, e)
                zero.append(codes[0.0])
                lines.append(f"{k},{vals[name]:.4f},{codes[0.0]},{e:.4f}\n")
            (Path(out) / f"mismatch{rng}_{corner}.csv").write_text("".join(lines))
            rows.append((rng, corner, len(samples), min(zero), max(zero), worst))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("record", choices=("transfer", "mismatch"))
    ap.add_argument("--run", default=str(RUN), help="the sign-off run's spec folder")
    ap.add_argument("--out", default=str(ROOT / "build" / "records"))
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    work = out / "work"
    try:
        if args.record == "transfer":
            print("| range | corner | code at +FS | code at -FS | worst calibrated error |")
            print("|---|---|---|---|---|")
            for rng, corner, pos, neg, f, e in transfer(args.run, out, work):
                print(f"| +-{rng} mT | {corner} | {pos} | {neg} | {e:+.2f} % FS at {f:+.2f} FS |")
        else:
            print("| range | corner | samples | code at zero field | worst calibrated error |")
            print("|---|---|---|---|---|")
            for rng, corner, n, lo, hi, e in mismatch(args.run, out, work):
                print(f"| +-{rng} mT | {corner} | {n} | {lo} to {hi} | {e:.2f} % FS |")
    except (model.ModelError, calibrate.CalibrationError, OSError) as exc:
        print(f"records: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
