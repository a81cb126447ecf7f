"""Band select coverage from the bank's AC response"""

import math

import numpy as np
import pytest

from measure import band
from model.aac_model import ModelError


def bank_log(c_low_ff, q_low=100.0, c_high_ff=None, q_high=60.0, codes=band.CODES):
    c_high_ff = c_low_ff if c_high_ff is None else c_high_ff
    lines = []
    for code in range(codes):
        lines += [f"band_code = {code}", f"band_c_low_ff = {c_low_ff[code]:.6g}", f"band_q_low = {q_low:.6g}",
                  f"band_c_high_ff = {c_high_ff[code]:.6g}", f"band_q_high = {q_high:.6g}"]
    return "\n".join(lines) + "\n"


def ideal_ff(off=200.0, unit=80.0):
    return off + unit * np.arange(band.CODES)


def test_bare_resonance_is_one_over_root_lc():
    print("120 nH on 3.1 pF, bare")
    hertz = band.resonance(120e-9, 3.0e-12, lambda f: 0.1e-12, False)
    assert hertz == pytest.approx(1 / (2 * math.pi * math.sqrt(120e-9 * 3.1e-12)), rel=1e-6)


def test_package_without_bond_wire_is_the_bare_tank(monkeypatch):
    print("package with a vanishing bond wire against the bare tank with the pads added")
    monkeypatch.setattr(band, "BOND_H", 1e-18)
    packaged = band.resonance(49e-9, 1.5e-12, lambda f: 0.3e-12, True)
    bare = band.resonance(49e-9, 1.5e-12, lambda f: 0.3e-12 + band.PAD_F, False)
    assert packaged == pytest.approx(bare, rel=1e-6)


def test_bond_wire_lowers_the_frequency():
    bare = band.resonance(32e-9, 1.5e-12, lambda f: 0.5e-12 + band.PAD_F, False)
    packaged = band.resonance(32e-9, 1.5e-12, lambda f: 0.5e-12, True)
    assert packaged < bare


def test_bank_table_reads_every_code():
    print("32 codes of a hand-made bank log")
    table = band.bank_table(bank_log(ideal_ff()))
    assert table["c_low"][0] == pytest.approx(200e-15)
    assert table["c_low"][31] == pytest.approx((200 + 31 * 80) * 1e-15)
    assert table["q_high"][31] == pytest.approx(60)


def test_bank_table_missing_or_garbled_fails():
    text = bank_log(ideal_ff())
    with pytest.raises(ModelError):
        band.bank_table(bank_log(ideal_ff(), codes=31))
    with pytest.raises(ModelError):
        band.bank_table(text.replace("band_q_low = 100\n", "", 1))
    with pytest.raises(ModelError):
        band.bank_table(text.replace("band_c_low_ff = 280", "band_c_low_ff = -280"))
    with pytest.raises(ModelError):
        band.bank_table(text.replace("band_code = 7\n", "band_code = 9\n"))
    with pytest.raises(ModelError):
        band.bank_table("")


def test_coverage_of_known_bands():
    print("two tanks of four codes with a known overlap and step")
    freq = np.array([[300e6, 290e6, 280e6, 270e6], [330e6, 310e6, 295e6, 260e6]])
    figures = band.coverage(freq)
    assert figures["low_mhz"] == pytest.approx(260)
    assert figures["high_mhz"] == pytest.approx(330)
    assert figures["overlap_codes"] == 1
    assert figures["gap_mhz"] == 0
    assert figures["step_max_pct"] == pytest.approx(35 / 295 * 100)
    assert figures["step_min_pct"] == pytest.approx(10 / 300 * 100)


def test_coverage_picks_the_worst_step_in_either_order():
    rising = np.array([[300e6, 294e6, 282e6, 279e6]])
    falling = np.array([[300e6, 297e6, 285e6, 279e6]])
    assert band.coverage(rising)["step_max_pct"] == pytest.approx(12 / 294 * 100)
    assert band.coverage(falling)["step_max_pct"] == pytest.approx(12 / 297 * 100)
    assert band.coverage(rising)["step_min_pct"] == pytest.approx(3 / 282 * 100)


def test_coverage_sees_a_gap_and_a_backward_step():
    freq = np.array([[300e6, 290e6], [280e6, 295e6]])
    figures = band.coverage(freq)
    assert figures["step_min_pct"] < 0
    gap = np.array([[285e6, 275e6], [300e6, 290e6]])
    figures = band.coverage(gap)
    assert figures["gap_mhz"] == pytest.approx(5)
    assert figures["overlap_codes"] == 0
    with pytest.raises(ModelError):
        band.coverage(np.array([[300e6, float("nan")]]))


def test_ideal_bank_covers_the_range():
    print("an ideal 80 fF binary bank on the four reference tanks")
    table = band.bank_table(bank_log(ideal_ff()))
    figures = band.coverage(band.frequencies(table, False))
    assert figures["low_mhz"] < 200
    assert figures["high_mhz"] > 550
    assert figures["overlap_codes"] >= 2
    assert figures["step_max_pct"] < 3
    assert figures["step_min_pct"] > 0
