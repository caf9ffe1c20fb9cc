"""Known-answer tests of oveflux.trim (the trim search bench's own measurement)."""
import math
import sys
from pathlib import Path

import pytest

from oveflux import trim

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim_run  # noqa: E402


def test_bits_of_known_codes():
    assert trim.bits(16) == [0, 0, 0, 0, 1]
    assert trim.bits(5) == [1, 0, 1, 0, 0]
    assert trim.bits(0) == [0] * 5
    assert trim.bits(31) == [1] * 5


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, "16", None])
def test_bits_rejects_bad_codes(code):
    with pytest.raises(trim.TrimError):
        trim.bits(code)


def test_shrink_of_a_straight_line():
    widths = {n: 8e-9 - 30e-12 * n for n in range(2, 10)}
    assert trim.shrink_per_pass(widths) == pytest.approx(30e-12, rel=1e-9)
    # twice the slope reads twice the shrink
    widths2 = {n: 8e-9 - 60e-12 * n for n in range(2, 10)}
    assert trim.shrink_per_pass(widths2) == pytest.approx(60e-12, rel=1e-9)


def test_growing_pulse_reads_negative():
    widths = {n: 8e-9 + 12e-12 * n for n in range(2, 10)}
    assert trim.shrink_per_pass(widths) == pytest.approx(-12e-12, rel=1e-9)


def test_shrink_does_not_depend_on_order():
    items = [(n, 8e-9 - 25e-12 * n + (1e-13 if n == 5 else 0.0)) for n in range(2, 10)]
    forward = trim.shrink_per_pass(dict(items))
    backward = trim.shrink_per_pass(dict(reversed(items)))
    assert forward == backward


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -1e-9, 0.0, True, "8e-9"])
def test_shrink_rejects_garbled_widths(bad):
    widths = {n: 8e-9 - 30e-12 * n for n in range(2, 10)}
    widths[4] = bad
    with pytest.raises(trim.TrimError):
        trim.shrink_per_pass(widths)


def test_shrink_needs_three_passes():
    with pytest.raises(trim.TrimError):
        trim.shrink_per_pass({2: 8e-9, 3: 7.97e-9})


def test_nominal_header_switches_mismatch_off():
    text = "* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n"
    out = trim_run.nominal_header(text)
    assert ".param MC_MM_SWITCH=0" in out
    assert ".param MC_MM_SWITCH=1" not in out
    assert trim_run.nominal_header("* tt\n.param MC_MM_SWITCH=0\n") == "* tt\n.param MC_MM_SWITCH=0\n"
    with pytest.raises(trim.TrimError):
        trim_run.nominal_header("* tt\n.param MC_PR_SWITCH=0\n")


def test_deck_drives_the_code_on_the_pins():
    text = trim_run.deck("/h.spice", "/n.spice", 1.8, 16, 8.5e-9, loop=19e-9)
    assert ".param b0=0 b1=0 b2=0 b3=0 b4=1\n" in text
    assert text.index(f".include {trim_run.FIXTURE}") < text.index(".param b0=")
    fixture = trim_run.FIXTURE.read_text()
    for k in range(5):
        assert f"Vtr{k} tr{k}0 0 {{b{k}*vdd}}\nRtr{k} tr{k}0 TRIM{k} 1k" in fixture
    assert ".param b0=1 b1=0 b2=1 b3=0 b4=0\n" in trim_run.deck("/h.spice", "/n.spice", 1.8, 5, 8.5e-9, loop=19e-9)
    assert "trim0 trim1 trim2 trim3 trim4 ovf_tdc_loop" in text
    assert all(f"width_{n} = $&w{n}" in text for n in range(trim_run.FIRST_PASS, trim_run.LAST_PASS + 1))
    assert "tran 0.2n 1.525e-07 0 2n" in text
    start = trim_run.deck("/h.spice", "/n.spice", 1.8, 16, 8e-9)
    assert "width_" not in start and "tran 0.2n 1.7e-07 0 2n" in start
    with pytest.raises(trim.TrimError):
        trim_run.deck("/h.spice", "/n.spice", 1.8, 40, 8.5e-9)


def test_search_finds_the_code_of_a_model_die(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=1\n")
    runs = []

    # a die whose random skew adds 9 ps to a nominal 2 ps a code
    def fake_measure(work, tag, hdr, netlist, vdd, code, width, loop=None, timeout=1800):
        runs.append((tag, code, width, loop))
        mismatch = "MC_MM_SWITCH=1" in open(hdr).read()
        dw = 2e-12 * code + (9e-12 if mismatch else 0.0)
        return 19e-9, dw, 1.5

    monkeypatch.setattr(trim_run, "measure", fake_measure)
    figures, reads = trim_run.search(tmp_path, str(header), "/n.spice", 1.8)
    assert figures["dw_nom_ps"] == pytest.approx(32.0)
    assert figures["dw_mid_ps"] == pytest.approx(41.0)
    # 2 code + 9 nearest 32: code 11 or 12 (31 and 33 ps); the tie goes to the code nearer 16
    assert figures["trim_code"] == 12
    assert figures["trim_err_pct"] == pytest.approx(100 * (33 / 32 - 1))
    assert figures["width_ns"] == pytest.approx(0.45 * 19)
    assert all(w == pytest.approx(0.45 * 19e-9) for tag, _, w, _ in runs if tag != "start")
    assert all(loop == pytest.approx(19e-9) for tag, _, _, loop in runs if tag != "start")
    assert runs[0][0] == "start" and runs[0][3] is None and runs[1][0] == "nominal"
    assert dict(reads)[16] == pytest.approx(41.0)


def test_search_fails_when_the_nominal_die_does_not_shrink(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    monkeypatch.setattr(trim_run, "measure", lambda *a, **k: (19e-9, -1e-12, 1.0))
    with pytest.raises(trim.TrimError):
        trim_run.search(tmp_path, str(header), "/n.spice", 1.8)
