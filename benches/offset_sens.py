#!/usr/bin/env python3
"""Offset sensitivity by device."""
import argparse
import json
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "dev" / "sens"

# kit vth0 mismatch slopes (mV.um)
SLOPE = {"nfet_01v8": 3.36, "nfet_01v8_lvt": 5.46, "pfet_01v8": 5.86, "pfet_01v8_lvt": 13.89,
         "pfet_01v8_hvt": 5.5}

BLOCKS = [("ip/amp.sp", "ovf_amp", "ovf_amp_s", "am"),
          ("ip/gm.sp", "ovf_gm", "ovf_gm_s", "gm"),
          ("ip/ramp.sp", "ovf_ramp", "ovf_ramp_s", "ra"),
          ("ip/comp.sp", "ovf_comp", "ovf_comp_sa", "ca"),
          ("ip/comp.sp", "ovf_comp", "ovf_comp_sb", "cb")]
NAMES = {"am": "amplifier", "gm": "transconductor", "ra": "ramp mirrors", "ca": "comparator A",
         "cb": "comparator B"}
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S*fet\S*)\s+(.*)$")

BENCH = """.options reltol=1e-4
.param vdiff=0 rlev=0
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vsp sp 0 {0.9 + vdiff/2}
Vsn sn 0 {0.9 - vdiff/2}
Rsp sp inp 2k
Rsn sn inn 2k
Vvr vr 0 0.8
Rvr vr vref 1k
Ven en 0 {vdd}
Vrg rg0 0 {rlev*vdd}
Rrg rg0 rg 1k
Vrst rst0 0 pulse({vdd} 0 100n 100p 100p 1 2)
Rrst rst0 rst 50
Vtdc tdc 0 0
Vclr clr 0 {vdd}
XAN vdd 0 inp inn vref en rg rst tdc clr q0 q1 q2 sign lact 0 0 0 0 vdd ovf_analog_s
.control
set num_threads=1
save v(xan.ca) v(xan.cb)
let dt0 = vector(2)
let slp = vector(2)
let bh = vector(2)
let bh[0] = 5
let bh[1] = 0.5
"""


def sigma_vth_mv(model, w, l, mult=1.0):
    """The kit's vth0 mismatch sigma of one device (mV), W and L in um."""
    return SLOPE[model] / (w * l * mult) ** 0.5


def copy_netlists():
    """Copy the front end with a source in series with every MOS gate."""
    devices, lines = [], []
    for source, old, new, tag in BLOCKS:
        for line in (ROOT / source).read_text().splitlines():
            if line.lower().startswith((".subckt", ".ends")):
                line = line.replace(old, new)
            match = MOS.match(line)
            if match and match.group(6) in SLOPE:
                inst, d, g, s, b, model, rest = match.groups()
                size = dict(re.findall(r"(\w+)=([\d.eE+-]+)", rest))
                w, l = float(size["w"]), float(size["l"])
                mult = float(size.get("m", size.get("mult", 1)))
                param = f"s_{tag}_{inst.lower()}"
                devices.append(dict(param=param, block=tag, inst=inst, model=model, w=w, l=l,
                                    m=mult, sigma_mv=sigma_vth_mv(model, w, l, mult)))
                lines.append(f"V{param} {g}_{param} {g} {{{param}}}")
                line = f"{inst} {d} {g}_{param} {s} {b} sky130_fd_pr__{model} {rest}"
            lines.append(line)

    lines += [".subckt ovf_core_s VDD VSS DP DN RST VRA VRB IBC IBA IBB CA CB",
              "XR VDD VSS DP DN RAMPA RAMPB RST IBC ovf_ramp_s",
              "XCA VDD VSS RAMPA VRA CA IBA ovf_comp_sa",
              "XCB VDD VSS RAMPB VRB CB IBB ovf_comp_sb",
              ".ends ovf_core_s"]
    for line in (ROOT / "ip/analog.sp").read_text().splitlines():
        line = re.sub(r"\bovf_analog\b", "ovf_analog_s", line)
        line = re.sub(r"\b(ovf_amp|ovf_gm|ovf_core)$", r"\1_s", line)
        lines.append(line)
    return devices, lines


def run(rlev, vdiff):
    return [f"alterparam rlev = {rlev}", f"alterparam vdiff = {vdiff}", "reset",
            "tran 0.2n 200n 90n", "let ta = 0", "let tb = 0",
            "meas tran ta when v(xan.ca)=0.9 rise=1",
            "meas tran tb when v(xan.cb)=0.9 rise=1"]


def deck(devices, params, title):
    """Nominal slope on both ranges, then 1 mV on each gate at zero field."""
    out = [f"* {title}", ".include dev/sens/front_s.sp"]
    out += [f".param {p}=0" for p in params]
    out += BENCH.splitlines()
    for rlev, vhalf in ((0, 0.05), (1, 0.005)):
        out += run(rlev, 0) + [f"let dt0[{rlev}] = tb - ta"]
        out += run(rlev, vhalf) + [f"let slp[{rlev}] = tb - ta - dt0[{rlev}]"]
        out += [f"let ns = slp[{rlev}]*1e12", f'echo "nom_slope_r{rlev}_ps = $&ns"']
    for d in devices:
        # only the amplifier's devices differ between the ranges
        out.append(f"alterparam {d['param']} = 1m")
        for rlev in ((0, 1) if d["block"] == "am" else (0,)):
            out += run(rlev, 0)
            out += [f"let sens = -(tb - ta - dt0[{rlev}])*bh[{rlev}]/slp[{rlev}]*1000",
                    f'echo "{d["param"]}_r{rlev} = $&sens"']
        out.append(f"alterparam {d['param']} = 0")
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def write():
    OUT.mkdir(parents=True, exist_ok=True)
    devices, lines = copy_netlists()
    params = [d["param"] for d in devices]
    (OUT / "front_s.sp").write_text("\n".join(lines) + "\n")
    (OUT / "devices.json").write_text(json.dumps(devices, indent=1))
    amp = [d for d in devices if d["block"] == "am"]
    rest = [d for d in devices if d["block"] != "am"]
    (OUT / "sens_am.sp").write_text(deck(amp, params, "offset sensitivity, amplifier"))
    (OUT / "sens_fe.sp").write_text(deck(rest, params, "offset sensitivity, front end"))
    print(f"wrote {len(devices)} devices to {OUT.relative_to(ROOT)}: sens_am.sp ({len(amp)}), "
          f"sens_fe.sp ({len(rest)})")


def budget(devices, sens, rlev):
    """Sigma (mT) by device and the sum of squares by block, from {param: {range: uT/mV}}.

    Every device must have a sensitivity: a missing one fails rather than reading as zero.
    """
    missing = [p for p in devices if p not in sens]
    if missing:
        raise ValueError(f"no sensitivity for {len(missing)} devices, first {missing[0]}")
    rows, blocks = [], {}
    for param, d in devices.items():
        by_range = sens[param]
        # after the amplifier the 1 mT range divides by its gain of ten
        ut_mv = by_range[rlev] if rlev in by_range else by_range[0] / 10
        sigma = abs(ut_mv) * d["sigma_mv"] / 1000
        blocks[d["block"]] = blocks.get(d["block"], 0.0) + sigma ** 2
        rows.append((sigma, d, ut_mv))
    rows.sort(key=lambda r: -r[0])
    return rows, blocks


def table(logs, rlev, least_ut):
    """Print sigma by device and by block from the decks' logs."""
    devices = {d["param"]: d for d in json.loads((OUT / "devices.json").read_text())}
    sens = {}
    for log in logs:
        print(f"reading {log}")
        for line in Path(log).read_text().splitlines():
            match = re.match(r"^(s_\w+)_r(\d) = (\S+)$", line)
            if match:
                sens.setdefault(match.group(1), {})[int(match.group(2))] = float(match.group(3))
    rows, blocks = budget(devices, sens, rlev)

    print("\n| device | model | W/L (um) | uT/mV | sigma Vth (mV) | sigma (mT) |")
    print("|---|---|---|---|---|---|")
    for sigma, d, ut_mv in rows:
        if sigma * 1000 >= least_ut:
            print(f"| {NAMES[d['block']]} {d['inst']} | {d['model']} | {d['w']:g}/{d['l']:g} | "
                  f"{ut_mv:.0f} | {d['sigma_mv']:.2f} | {sigma:.3f} |")
    print("\n| block | sigma (mT) |\n|---|---|")
    for block in NAMES:
        if block in blocks:
            print(f"| {NAMES[block]} | {blocks[block] ** 0.5:.3f} |")
    print(f"| all | {sum(blocks.values()) ** 0.5:.3f} |")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    sub = ap.add_subparsers(dest="step", required=True)
    sub.add_parser("write", help="netlist copies and decks under dev/sens")
    tab = sub.add_parser("table", help="budget from the decks' run.log files")
    tab.add_argument("logs", nargs="+")
    tab.add_argument("--range", type=int, default=0, help="0: 10 mT, 1: 1 mT")
    tab.add_argument("--least-ut", type=float, default=5.0, help="smallest sigma listed (uT)")
    args = ap.parse_args()
    if args.step == "write":
        write()
    else:
        table(args.logs, args.range, args.least_ut)


if __name__ == "__main__":
    main()
