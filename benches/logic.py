#!/usr/bin/env python3
"""Controller logic bench (logic): the bench on the model and the reset test, in Icarus."""
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oveflux import model  # noqa: E402

# Sources are taken from the working directory, so that a patched copy is what runs.
CTRL = "rtl/ovf_ctrl.sv"
LOGIC_SOURCES = (CTRL, "model/ovf_model.sv", "tb/ovf_logic_tb.sv")
RESET_SOURCES = (CTRL, "tb/ovf_reset_tb.sv")
SUITES = (("main", "tests/cases/model_tt.params"),
          ("overflow", "tests/cases/model_slow.params"))

# Wall-clock guard only. Both benches stop themselves after a fixed number of frames.
TIMEOUT_S = 600


class BenchError(RuntimeError):
    """A compile or run that failed, or a log without its result line."""


def run(cmd, log_path, label):
    print(f"logic: {label}", flush=True)
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{cmd[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{cmd[0]} ran past {TIMEOUT_S} s") from None
    log = proc.stdout + proc.stderr
    Path(log_path).write_text(log)
    if proc.returncode != 0:
        raise BenchError(f"{cmd[0]} exited with {proc.returncode} (log {log_path}):\n{log}")
    for line in log.splitlines():
        if line.startswith(("ERROR", "FATAL")):
            raise BenchError(f"{log_path}: {line}")
    return log


def result(log, name, where):
    """The one `name = N` line of a log."""
    values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{where}: expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def compile_bench(top, sources, out):
    for s in sources:
        if not Path(s).is_file():
            raise BenchError(f"{s} is missing (run from the project's root)")
    run(["iverilog", "-g2012", "-s", top, "-o", str(out)] + list(sources),
        out.with_suffix(".compile.log"), f"compiling {top}")


def bench(work):
    logic_image = work / "ovf_logic_tb.vvp"
    reset_image = work / "ovf_reset_tb.vvp"
    compile_bench("ovf_logic_tb", LOGIC_SOURCES, logic_image)
    compile_bench("ovf_reset_tb", RESET_SOURCES, reset_image)

    # Bench on the model, one suite a parameter set
    failures = 0
    for suite, params_path in SUITES:
        args = model.plusargs(model.read_params(params_path))
        log = run(["vvp", "-n", str(logic_image), f"+suite={suite}"] + args,
                  work / f"logic_{suite}.log", f"suite {suite} on {params_path}")
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(f"logic {suite}: {line}")
        n = result(log, "failures", f"logic suite {suite}")
        checks = sum(line.startswith(("PASS", "FAIL")) for line in log.splitlines())
        print(f"logic: suite {suite}, {checks} checks, {n} failed", flush=True)
        failures += n

    # Reset test
    log = run(["vvp", "-n", str(reset_image)], work / "reset.log", "reset test")
    unknowns = result(log, "unknown_outputs", "reset test")
    return failures, unknowns


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"])
            work.mkdir(parents=True, exist_ok=True)
            failures, unknowns = bench(work)
        else:
            with tempfile.TemporaryDirectory(prefix="ovf_logic_") as tmp:
                failures, unknowns = bench(Path(tmp))
    except (BenchError, model.ModelError, OSError) as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
