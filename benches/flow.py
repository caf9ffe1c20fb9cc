#!/usr/bin/env python3
"""Controller place-and-route bench."""
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_FILES = ("flow/config.mk", "flow/constraint.sdc", "flow/sta.tcl", "rtl/ovf_ctrl.sv")
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# the flow's own corners (flow/config.mk)
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
THREADS = 2
INFINITE_NS = 1e20


class FlowError(Exception):
    pass


# ---- report parsers ----

def read(path):
    if not Path(path).is_file():
        raise FlowError(f"missing {path}")
    return Path(path).read_text()


def route_violations(report, log):
    """Violations left by detailed routing, from its DRC report and its log.

    An empty report means no violation only where the log's last count says 0, so a report that
    was never written or a log that ended early is an error, never zero.
    """
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("no violation count in the detailed-route log")
    final = int(counts[-1])

    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if entries == 0 and report.strip():
        raise FlowError("detailed-route report has text but no violation entry")
    if entries != final:
        raise FlowError(f"detailed-route report lists {entries} violations, the log {final}")
    return final


def corner_slack(text):
    """Worst setup and hold slack (ns) from one corner's STA log (flow/sta.tcl)."""
    block = re.search(r"^ovf: check_setup begin\n(.*?)^ovf: check_setup end$", text,
                      re.MULTILINE | re.DOTALL)
    if block is None:
        raise FlowError("no check_setup section")
    if block.group(1).strip():
        raise FlowError("check_setup: " + block.group(1).strip().splitlines()[0])

    partial = re.search(r"^Found (\d+) partially unannotated drivers\.", text, re.MULTILINE)
    if partial is None:
        raise FlowError("no parasitic annotation report")
    if int(partial.group(1)):
        raise FlowError(f"{partial.group(1)} drivers partially without parasitics")

    slack = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^ovf: {name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name}: {len(found)} values")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{name}: unreadable value {found[0]!r}") from None
        # an unconstrained design reports an infinite slack
        if not abs(value) < INFINITE_NS:
            raise FlowError(f"{name}: no constrained path ({found[0]})")
        slack[name] = value
    return slack


# ---- runs ----

def run(command, log, **kwargs):
    print(f"flow: {' '.join(str(c) for c in command[:3])} ... > {log}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **kwargs)
    if result.returncode:
        raise FlowError(f"{command[0]} exit {result.returncode}, see {log}")


def stage(run_dir):
    """Copy what the flow reads into the run folder."""
    if run_dir.exists():
        shutil.rmtree(run_dir / "work", ignore_errors=True)
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FILES:
        shutil.copy(ROOT / name, run_dir / Path(name).name)


def run_flow(run_dir, flow_home):
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={run_dir / 'config.mk'}",
         f"WORK_HOME={run_dir / 'work'}", f"NUM_CORES={THREADS}", "finish"],
        run_dir / "flow.log")
    return run_dir / "work/results/sky130hd/ovf_ctrl/base"


def run_sta(run_dir, results, corner, lib):
    env = dict(os.environ, OVF_LIB=str(lib), OVF_ODB=str(results / "6_final.odb"),
               OVF_SPEF=str(results / "6_final.spef"), OVF_SDC=str(run_dir / "constraint.sdc"))
    log = run_dir / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(run_dir / "sta.tcl")],
        log, env=env)
    return corner_slack(read(log))


def main():
    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        print("flow: FLOW_HOME and PDK_ROOT must be set", file=sys.stderr)
        return 1
    if os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        run_dir = Path(tempfile.mkdtemp(prefix="ovf_flow_"))

    try:
        stage(run_dir)
        results = run_flow(run_dir, flow_home)
        logs = run_dir / "work/logs/sky130hd/ovf_ctrl/base"
        reports = run_dir / "work/reports/sky130hd/ovf_ctrl/base"
        violations = route_violations(read(reports / "5_route_drc.rpt"),
                                      read(logs / "5_2_route.log"))
        slack = {corner: run_sta(run_dir, results, corner, Path(pdk_root) / LIB_DIR / lib)
                 for corner, lib in CORNERS.items()}
    except (FlowError, OSError) as exc:  # any failure is a failed bench, never a figure
        print(f"flow: {exc}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {min(s[name] for s in slack.values()):.4f}")
        for corner, figures in slack.items():
            print(f"{name.replace('_ns', '')}_{corner}_ns = {figures[name]:.4f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"wall_min = {(time.monotonic() - started) / 60:.2f}")
    print(f"flow: reports in {run_dir}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
