"""Known-answer tests of the conv benches' own measurement code (oveflux.conv)."""
import pytest

import sys
from pathlib import Path

from oveflux import conv

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import conv_run  # noqa: E402


def levels_of(code, vdd=1.8, lo=0.02, hi=None):
    hi = vdd - 0.02 if hi is None else hi
    u = code & 0x3FF
    return [hi if (u >> i) & 1 else lo for i in range(10)]


@pytest.mark.parametrize("code", [0, 1, 205, 511, -1, -205, -511, -512])
def test_decode_round_trip(code):
    assert conv.decode_count(levels_of(code), 1.8) == code


def test_decode_bit_order_and_sign():
    # bit 0 first: only COUNT1 high is 2, not 256; only COUNT9 high is -512
    lv = [0.0] * 10
    lv[1] = 1.8
    assert conv.decode_count(lv, 1.8) == 2
    lv = [0.0] * 10
    lv[9] = 1.8
    assert conv.decode_count(lv, 1.8) == -512


def test_decode_uses_the_supply_given():
    # 1.5 V is a 1 at a 1.62 V supply (above 80 %) but unknown at 2.5 V (60 %)
    lv = levels_of(3, vdd=1.62, hi=1.5)
    assert conv.decode_count(lv, 1.62) == 3
    with pytest.raises(conv.ConvError):
        conv.decode_count(lv, 2.5)


@pytest.mark.parametrize("bad", [0.9, float("nan"), None])
def test_decode_rejects_unknown_bits(bad):
    lv = levels_of(5)
    lv[3] = bad
    with pytest.raises(conv.ConvError):
        conv.decode_count(lv, 1.8)


def test_decode_rejects_wrong_width():
    with pytest.raises(conv.ConvError):
        conv.decode_count(levels_of(5)[:9], 1.8)


def test_parse_figures_reads_last_value_and_fails_on_missing():
    log = "x\ncount0_v = 1.79\nfoo = 2\ncount0_v = 3.5e-3\n"
    assert conv.parse_figures(log, ["count0_v"])["count0_v"] == pytest.approx(3.5e-3)
    with pytest.raises(conv.ConvError, match="count1_v"):
        conv.parse_figures(log, ["count1_v"])
    with pytest.raises(conv.ConvError):
        conv.parse_figures("count0_v = garbled\n", ["count0_v"])


def test_power_known_value_and_bad_input():
    assert conv.power_mw(250e-6, 1.8) == pytest.approx(0.45)
    assert conv.power_mw(125e-6, 1.8) == pytest.approx(0.225)
    for bad in (0.0, -1e-4, float("nan")):
        with pytest.raises(conv.ConvError):
            conv.power_mw(bad, 1.8)


def test_figures_of_a_known_set():
    codes = {f: round(4 * (1 if f > 0 else -1) + 200 * f) for f in conv.FIELDS_FS}
    codes[-1.0] = -196
    fig = conv.figures(codes)
    assert fig["fs_code"] == (204, 196)
    assert fig["function_ok"] == 1
    # the -1 FS code moves the negative line: -0.75 FS reads -0.7717 FS, 2.174 % FS off
    assert fig["cal_err_pct"] == pytest.approx(100 * 0.5 * 50 / 92 - 25, abs=1e-9)


def test_convert_without_signoff_environment_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(conv.ConvError, match="SIGNOFF_HEADER"):
        conv_run.convert(10)
