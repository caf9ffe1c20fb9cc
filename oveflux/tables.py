"""Sizing tables from ngspice sweeps of the kit's devices (python3 -m oveflux.tables).

gm/ID tables: one device of W = 5 um a row of VGS, at |VDS| = 0.6 V, source and bulk at the rail,
for each device and length below, at each corner. Columns: vgs, id_per_w (A/um), gm_id (1/V),
gm_gds (intrinsic gain), ft_ghz, vth (V), vdsat (V).

Delay table: a chain of equal inverters (each loaded by the next, fan-out 1, and by 2 fF of wire)
for each channel length and P/N width ratio, at each corner. Columns: corner, l, wn, wp, tphl_ps,
tplh_ps, tp_ps (mean), skew_ps (tplh - tphl), the figure the pulse-shrinking loop lives on.
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

from .kit import PARAMETER_FILE, header, run_ngspice

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "oveflux.limits.toml"

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}
W = 5.0
VDS = 0.6


def read_corners(path=LIMITS):
    """The corners of the locked limits file, by name: process, vdd, temp, res and cap."""
    with open(path, "rb") as f:
        data = tomllib.load(f)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path}: no [[corner]] tables")
    corners = {}
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise ValueError(f"{path}: a corner lacks {', '.join(missing)}")
        name = entry["name"]
        if name in corners:
            raise ValueError(f"{path}: corner {name!r} twice")
        if not isinstance(entry["vdd"], (int, float)) or not isinstance(entry["temp"], (int, float)):
            raise ValueError(f"{path}: corner {name!r} needs numeric vdd and temp")
        # a corner that names no res or cap takes the typical ones
        corner = {"name": name, "process": entry["process"], "vdd": float(entry["vdd"]),
                  "temp": entry["temp"], "res": entry.get("res", "typical"),
                  "cap": entry.get("cap", "typical")}
        for key in ("res", "cap"):
            if corner[key] not in PARAMETER_FILE:
                raise ValueError(f"{path}: corner {name!r} has unknown {key} {corner[key]!r}")
        corners[name] = corner
    return corners


def gmid_deck(dev, pol, length, corner):
    vd = f"{VDS}" if pol == "n" else f"{{vdd-{VDS}}}"
    vb = "0" if pol == "n" else "{vdd}"
    ad = W * 0.29
    pd = 2 * (W + 0.29)
    name = f"sky130_fd_pr__{dev}"
    # the kit's devices are subcircuits: internal instance m.xm1.m<model>
    inst = f"m.xm1.m{name}"
    vdd = corner["vdd"]
    sweep = f"vg 0 {vdd} 0.01" if pol == "n" else f"vg {vdd} 0 -0.01"
    return f"""* gm/ID sweep {dev} L={length} {corner["name"]}
{header(corner)}
vd d 0 {vd}
vg g 0 0
vs s 0 {vb}
xm1 d g s s {name} w={W} l={length} ad={ad} as={ad} pd={pd} ps={pd}
.control
set num_threads=1
save @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth] @{inst}[vdsat]
dc {sweep}
let idd = abs(@{inst}[id])
let gmx = @{inst}[gm]
let gdsx = @{inst}[gds]
let cggx = abs(@{inst}[cgg])
let vthx = abs(@{inst}[vth])
let vdsx = abs(@{inst}[vdsat])
wrdata sweep.dat idd gmx gdsx cggx vthx vdsx
.endc
.end
"""


def read_wrdata(path, ncols):
    rows = []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        vals = [float(x) for x in parts]
        # wrdata writes x, y pairs for every vector
        if len(vals) != 2 * ncols:
            raise ValueError(f"{path}: expected {2 * ncols} columns, got {len(vals)}")
        rows.append([vals[0]] + vals[1::2])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def gmid_table(dev, pol, length, corner, work):
    d = work / f"gmid_{dev}_L{length}_{corner['name']}"
    d.mkdir(parents=True, exist_ok=True)
    deck = d / "sweep.sp"
    deck.write_text(gmid_deck(dev, pol, length, corner))
    run_ngspice(deck)
    out = []
    vdd = corner["vdd"]
    for vg, idd, gm, gds, cgg, vth, vdsat in read_wrdata(d / "sweep.dat", 6):
        vgs = vg if pol == "n" else vdd - vg
        if idd <= 0 or gm <= 0:
            continue
        out.append({
            "vgs": round(vgs, 4), "id_per_w": idd / W, "gm_id": gm / idd,
            "gm_gds": gm / gds if gds > 0 else float("inf"),
            "ft_ghz": gm / (2 * 3.141592653589793 * cgg) / 1e9 if cgg > 0 else 0.0,
            "vth": vth, "vdsat": vdsat,
        })
    return out


def delay_deck(length, wn, wp, corner):
    vh = corner["vdd"] / 2
    ad_n, pd_n = wn * 0.29, 2 * (wn + 0.29)
    ad_p, pd_p = wp * 0.29, 2 * (wp + 0.29)
    stage = []
    nodes = [f"n{i}" for i in range(7)]
    for i in range(6):
        a, y = nodes[i], nodes[i + 1]
        stage.append(f"xp{i} {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={length} "
                     f"ad={ad_p} as={ad_p} pd={pd_p} ps={pd_p}")
        stage.append(f"xn{i} {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={length} "
                     f"ad={ad_n} as={ad_n} pd={pd_n} ps={pd_n}")
        stage.append(f"cw{i} {y} 0 2f")
    body = "\n".join(stage)
    return f"""* inverter chain delay L={length} wn={wn} wp={wp} {corner["name"]}
{header(corner)}
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 1n 100p 100p 10n 20n)
rin in n0 1k
{body}
.control
set num_threads=1
tran 2p 30n
meas tran tf trig v(n2) val={vh} rise=1 targ v(n3) val={vh} fall=1
meas tran tr trig v(n3) val={vh} fall=1 targ v(n4) val={vh} rise=1
echo "tphl $&tf"
echo "tplh $&tr"
.endc
.end
"""


def delay_table(corners, work):
    rows = []
    for corner in corners:
        for length in (0.15, 0.5, 1.0):
            for wn, wp in ((0.42, 0.42), (0.42, 0.84), (0.42, 1.26), (0.84, 0.42)):
                d = work / f"delay_L{length}_{wn}_{wp}_{corner['name']}"
                d.mkdir(parents=True, exist_ok=True)
                deck = d / "chain.sp"
                deck.write_text(delay_deck(length, wn, wp, corner))
                log = run_ngspice(deck)
                vals = {}
                for line in log.splitlines():
                    p = line.split()
                    if len(p) == 2 and p[0] in ("tphl", "tplh"):
                        vals[p[0]] = float(p[1])
                if set(vals) != {"tphl", "tplh"}:
                    raise RuntimeError(f"delay sweep {d} gave no delay")
                tphl, tplh = vals["tphl"] * 1e12, vals["tplh"] * 1e12
                rows.append({"corner": corner["name"], "l": length, "wn": wn, "wp": wp,
                             "tphl_ps": round(tphl, 2), "tplh_ps": round(tplh, 2),
                             "tp_ps": round((tphl + tplh) / 2, 2),
                             "skew_ps": round(tplh - tphl, 2)})
    return rows


def write_csv(path, rows, note):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        f.write(f"# {note}\n")
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()})


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/tables")
    ap.add_argument("--limits", default=str(LIMITS), help="limits file that holds the corners")
    ap.add_argument("--corners", help="comma-separated corner names (default: every corner)")
    args = ap.parse_args(argv)
    known = read_corners(args.limits)
    names = args.corners.split(",") if args.corners else list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        ap.error(f"unknown corner(s) {', '.join(unknown)}; {args.limits} has {', '.join(known)}")
    corners = [known[name] for name in names]
    out = Path(args.out)
    work = out / "work"

    for dev, (pol, lengths) in DEVICES.items():
        for length in lengths:
            for corner in corners:
                print(f"gm/ID {dev} L={length} at {corner['name']}", flush=True)
                rows = gmid_table(dev, pol, length, corner, work)
                write_csv(out / f"gmid_{dev}_L{length}_{corner['name']}.csv", rows,
                          f"generated by oveflux/tables.py: {dev} W={W} um L={length} um "
                          f"|VDS|={VDS} V at {corner['name']}")

    print(f"inverter delay at {', '.join(names)}", flush=True)
    rows = delay_table(corners, work)
    write_csv(out / "inv_delay.csv", rows,
              "generated by oveflux/tables.py: fan-out-1 inverter chain with 2 fF wire per stage")
    print(f"tables written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
