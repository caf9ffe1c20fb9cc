"""Crossings table (benches/crossings.py)"""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "crossings", Path(__file__).resolve().parents[1] / "benches/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

DRIVE = [("loop drive", "tdc_drive", ["fs_hot", "sf_cold"], ["idn_ua", "pd_over_pu"],
          [("pd_over_pu", 2, None)])]


def write_log(root, bench, corner, text):
    log = root / f"crossings.sim.{bench}" / "spec" / bench / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return log


def test_reads_the_last_value_of_each_figure(tmp_path):
    log = write_log(tmp_path, "tdc", "fs_cold", "Circuit: tdc\n"
                    "loop_ns = 1.728000e+01\n"
                    "pwin                =  7.050000e-09 targ=  1.7e-08 trig=  1.0e-08\n"
                    "dw_ps = 3.18e+01\n"
                    "M1A gm 1e-5 S\n"
                    "loop_ns = 1.447e+01\n")
    figures = crossings.read_figures(log, ["loop_ns", "dw_ps", "pwin"])
    assert figures == {"loop_ns": 14.47, "dw_ps": 31.8, "pwin": 7.05e-9}


def test_table_of_known_runs(tmp_path):
    write_log(tmp_path, "tdc_drive", "fs_hot", "idn_ua = 293.35\npd_over_pu = 2.2356\n")
    write_log(tmp_path, "tdc_drive", "sf_cold", "idn_ua = 424.87\npd_over_pu = 1.9\n")
    table, found, complete = crossings.rows(tmp_path, DRIVE)
    assert complete
    assert found["tdc_drive", "sf_cold"]["pd_over_pu"] == 1.9
    assert table[0] == ["loop drive", "tdc_drive", "fs_hot", "idn_ua 293.4, pd_over_pu 2.236",
                        "yes", ""]
    assert table[1][4:] == ["no", "pd_over_pu 1.9 under 2"]


def test_judge_both_bounds():
    checks = [("q_13", 5, 5), ("ab_diff_ps", -10, 10)]
    assert crossings.judge({"q_13": 5, "ab_diff_ps": 9.9}, checks) == []
    assert crossings.judge({"q_13": 4, "ab_diff_ps": -12}, checks) == [
        "q_13 4 under 5", "ab_diff_ps -12 under -10"]
    assert crossings.judge({"q_13": 6, "ab_diff_ps": 12}, checks) == [
        "q_13 6 over 5", "ab_diff_ps 12 over 10"]


def test_missing_run_fails(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        crossings.read_figures(tmp_path / "run.log", ["dw_ps"])
    write_log(tmp_path, "tdc_drive", "fs_hot", "idn_ua = 293.35\npd_over_pu = 2.2356\n")
    table, found, complete = crossings.rows(tmp_path, DRIVE)
    assert not complete
    assert table[1][4] == "no run"
    assert crossings.main(["--root", str(tmp_path)]) == 1
    assert "| loop trim | tdc_trim | sf_cold |  | no run |" in capsys.readouterr().out


def test_each_supply_of_a_sweep_is_a_row(tmp_path):
    plan = [("bias", "startup", ["ss_cold_hv"], ["t95_us"], [("t95_us", None, 10)])]
    write_log(tmp_path, "startup", "ss_cold_hv_vdd_1.62", "t95_us = 1.4389\n")
    write_log(tmp_path, "startup", "ss_cold_hv_vdd_1.98", "t95_us = 12.5\n")
    table, found, complete = crossings.rows(tmp_path, plan)
    assert complete
    assert [row[2] for row in table] == ["ss_cold_hv_vdd_1.62", "ss_cold_hv_vdd_1.98"]
    assert [row[4] for row in table] == ["yes", "no"]


def tt_figures(dw_ps=31.8):
    # tt: ramp pulse 4.9535 ns at full scale, pedestal 6.08 ns, loop 17.28 ns, dead zone 4.48 ns
    return {("comp_ramp", "tt"): {"pulse_ns": 4.9535}, ("tdc_pulse", "tt"): {"delta_ps": 6080},
            ("tdc", "tt"): {"dead_ps": 4480, "dw_ps": dw_ps, "loop_ns": 17.28}}


def test_estimate_of_full_scale():
    row = crossings.estimate(tt_figures(), ["tt"])[0]
    # (4953.5 + 6080 - 4480) / 31.8 = 206.1; 4953.5 / 31.8 = 155.8; 1600 / 31.8 = 50.3;
    # (17280 - 4480 - 6080) / 4953.5 = 1.357
    assert row[6:10] == ["206", "156", "50", "1.36"]
    assert row[10:] == ["no", "latches at 1.36 FS"]
    # half the shrink doubles every count and takes full scale over the span
    row = crossings.estimate(tt_figures(15.9), ["tt"])[0]
    assert row[6] == "412"
    assert row[11] == "full scale 412 counts over 255; latches at 1.36 FS"


def test_estimate_catches_a_pedestal_inside_the_dead_zone():
    figures = tt_figures()
    figures["tdc_pulse", "tt"]["delta_ps"] = 4400
    row = crossings.estimate(figures, ["tt"])[0]
    assert row[8] == "-3"
    assert row[11].startswith("pedestal inside the dead zone")


def test_estimate_refuses_a_loop_that_stretches():
    assert crossings.estimate(tt_figures(-3.4), ["tt"])[0][10:] == [
        "no estimate", "dW or S not positive"]


def test_estimate_names_what_is_missing():
    figures = tt_figures()
    del figures["tdc_pulse", "tt"]
    assert crossings.estimate(figures, ["tt"])[0][10:] == ["no estimate", "no tdc_pulse.delta_ps"]


def test_missing_figure_fails(tmp_path):
    log = write_log(tmp_path, "tdc", "sf_hot", "loop_ns = 19.91\n")
    with pytest.raises(ValueError, match="no figure dw_ps"):
        crossings.read_figures(log, ["loop_ns", "dw_ps"])


@pytest.mark.parametrize("line", ["dw_ps = 3.1.8e+01", "dw_ps = nan", "dw_ps = failed"])
def test_garbled_line_fails(tmp_path, line):
    log = write_log(tmp_path, "tdc", "sf_hot", f"loop_ns = 19.91\n{line}\n")
    with pytest.raises(ValueError, match="garbled"):
        crossings.read_figures(log, ["loop_ns", "dw_ps"])


def test_plan_lists_for_make(capsys):
    assert crossings.main(["--benches"]) == 0
    assert capsys.readouterr().out.split() == [
        "startup", "bias_loop", "loopgain", "amp_dc", "comp_ramp", "headroom", "tdc_pulse", "tdc",
        "tdc_trim", "tdc_count"]
    assert crossings.main(["--corners", "tdc_count"]) == 0
    assert capsys.readouterr().out.strip() == ",".join(crossings.LOGIC)
    assert crossings.main(["--corners", "conv10"]) == 2
