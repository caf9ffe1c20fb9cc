"""Datasheet plots' input readers (doc/plots.py)"""
import importlib.util
from pathlib import Path

import pytest

from oveflux import calibrate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# conv bench codes

def test_codes_known_answer():
    codes, over = plots.read_codes(CASES / "plots_command.log")
    print(f"codes: {codes}, {over} over-range")
    assert over == 2
    assert sorted(codes) == sorted(plots.conv.FIELDS_FS)
    assert codes[-1.0] == -210 and codes[0.3] == 99 and codes[0.05] == 66
    # +0.3 FS reads 1 count low on a line of 80 counts a half FS
    errors = calibrate.errors_pct(codes)
    assert errors[0.3] == pytest.approx(0.625)
    assert errors[-0.3] == pytest.approx(0.0)


def test_codes_garbled_fails():
    with pytest.raises(plots.PlotError, match="not an integer"):
        plots.read_codes(CASES / "plots_command_garbled.log")


def test_codes_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_codes(tmp_path / "command.log")


def test_codes_missing_field_fails(tmp_path):
    text = (CASES / "plots_command.log").read_text().replace("code_m0_50 = -130\n", "")
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(plots.PlotError, match="no code at -0.5 FS"):
        plots.read_codes(tmp_path / "command.log")


def test_netlist_of_cells():
    assert plots.netlist_of(CASES / "plots_cells.spice") == "core extracted"


def test_netlist_of_schematic_and_garbled(tmp_path):
    (tmp_path / "a.spice").write_text("* The cells of bench conv10\n* ovf_core\n")
    assert plots.netlist_of(tmp_path / "a.spice") == "schematic"
    (tmp_path / "b.spice").write_text("garbage\n")
    with pytest.raises(plots.PlotError, match="not a bench's cells file"):
        plots.netlist_of(tmp_path / "b.spice")


# model transfer curve

def test_transfer_known_answer():
    rows = plots.read_transfer(CASES / "plots_transfer.csv")
    assert len(rows) == 8
    assert rows[0] == (-1.0, -210, 0.0)
    assert rows[2] == (-0.04, -64, None)
    assert rows[5] == (0.05, 66, -0.25)


def test_transfer_garbled_fails():
    with pytest.raises(plots.PlotError, match="not 'field_fs,code,cal_err_pct'"):
        plots.read_transfer(CASES / "plots_transfer_garbled.csv")


def test_transfer_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_transfer(tmp_path / "transfer10_tt.csv")


def test_transfer_empty_error_above_lowest_fails(tmp_path):
    text = (CASES / "plots_transfer.csv").read_text().replace("0.05,66,-0.2500", "0.05,66,")
    (tmp_path / "t.csv").write_text(text)
    with pytest.raises(plots.PlotError, match="no calibrated error at"):
        plots.read_transfer(tmp_path / "t.csv")


# loop long run

def test_loop_long_known_answer():
    win, widths = plots.read_loop_long(CASES / "plots_loop_long.log")
    assert win == pytest.approx(1.10982e-8)
    assert widths == pytest.approx([1.11019e-8, 1.08e-8, 1.05e-8, 1.02e-8])
    assert plots.remaining_counts(len(widths)) == [4, 3, 2, 1]


def test_loop_long_pass_without_count_ends(tmp_path):
    text = (CASES / "plots_loop_long.log").read_text().replace("c3_s = 4.88134E-08", "c3_s = ")
    (tmp_path / "run.log").write_text(text)
    _, widths = plots.read_loop_long(tmp_path / "run.log")
    assert len(widths) == 2


def test_loop_long_garbled_fails():
    with pytest.raises(plots.PlotError, match="no 'win_s = number'"):
        plots.read_loop_long(CASES / "plots_loop_long_garbled.log")


def test_loop_long_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_loop_long(tmp_path / "run.log")


def test_loop_long_no_pass_fails(tmp_path):
    (tmp_path / "run.log").write_text("win_s = 1e-8\nw1_s = \nc1_s = \n")
    with pytest.raises(plots.PlotError, match="no pass counted"):
        plots.read_loop_long(tmp_path / "run.log")


# loop gain table

def test_loop_gain_known_answer():
    freq, mag, phase = plots.read_loop_gain(CASES / "plots_loopgain.dat")
    assert len(freq) == 12
    assert freq[6] == pytest.approx(1e4)
    assert mag[6] == pytest.approx(40 - 10 * 0.30103, abs=1e-4)
    assert phase[6] == pytest.approx(-45.0)


def test_loop_gain_garbled_fails(tmp_path):
    text = (CASES / "plots_loopgain.dat").read_text().splitlines()
    text[3] = " 1.0e+02 3.99e+01"
    (tmp_path / "gain1.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(plots.PlotError, match="not three numbers"):
        plots.read_loop_gain(tmp_path / "gain1.dat")


def test_loop_gain_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_loop_gain(tmp_path / "gain1.dat")


def test_loop_gain_deck_has_both_gains():
    deck = plots.loop_gain_deck("* header", "/x/ip/amp.sp", 1.8)
    assert ".include /x/ip/amp.sp" in deck
    assert "alter vrng dc = 0\n" in deck and "alter vrng dc = 1.8\n" in deck
    assert "wrdata gain1.dat" in deck and "wrdata gain10.dat" in deck


# whole script

def test_main_fails_on_a_missing_run(tmp_path, capsys):
    out = tmp_path / "out"
    code = plots.main(["--run", str(tmp_path / "none"), "--records", str(tmp_path),
                       "--out", str(out)])
    assert code == 1
    assert "command.log is missing" in capsys.readouterr().err
    assert not out.exists()
