"""Arithmetic of the CDAC hand checks (benches/study/cdac_hand.py), with stand-ins for ngspice."""

import importlib
import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).parent.parent / "benches" / "study"))
cdac_hand = importlib.import_module("cdac_hand")

WEIGHTS = [512, 256, 128, 64, 32, 16, 8, 4, 2, 1]
UNITS = dict(zip(["B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "BD"], WEIGHTS + [1]))
VDD = 1.32


def test_trial_patterns():
    assert cdac_hand.trial_patterns(1023) == [0b1000000000, 0b1100000000, 0b1110000000, 0b1111000000, 0b1111100000,
                                              0b1111110000, 0b1111111000, 0b1111111100, 0b1111111110, 0b1111111111]
    assert cdac_hand.trial_patterns(0) == [1 << bit for bit in range(9, -1, -1)]
    assert cdac_hand.trial_patterns(0b1010000000)[:3] == [0b1000000000, 0b1100000000, 0b1010000000]


@pytest.mark.parametrize("code, vin_p, vin_n", [(1023, VDD, 0.0), (0, 0.0, VDD)])
def test_plate_levels_of_full_scale(code, vin_p, vin_n):
    # At ff the low plate starts at 0.6 - 1.32 / 2 and every later trial halves its distance to VCM;
    # the last trial leaves one unit's step, 1.32 V / 1024.
    low = [-0.06, 0.27, 0.435, 0.5175]
    high = [1.26, 0.93, 0.765, 0.6825]
    rows = cdac_hand.conversion(code, vin_p, vin_n, VDD, WEIGHTS)
    assert len(rows) == 10
    for (pattern, top_p, top_n), expected_low, expected_high in zip(rows, low, high):
        plates = (top_p, top_n) if code == 1023 else (top_n, top_p)
        assert plates == pytest.approx((expected_low, expected_high), abs=1e-12)
    last = (rows[-1][1], rows[-1][2]) if code == 1023 else (rows[-1][2], rows[-1][1])
    assert last == pytest.approx((0.6 - VDD / 1024, 0.6 + VDD / 1024), abs=1e-12)


def test_plate_levels_at_typical_supply():
    # 1.2 V: the first trial of code 1023 puts the P plate on ground and the N plate on the supply
    assert cdac_hand.plate_levels(0b1000000000, 1.2, 0.0, 1.2, WEIGHTS) == pytest.approx((0.0, 1.2), abs=1e-12)
    # every bit high at mid-scale: P holds 1023 units at VREFP, N only its dummy
    top_p, top_n = cdac_hand.plate_levels(1023, 0.6, 0.6, 1.2, WEIGHTS)
    assert (top_p, top_n) == pytest.approx((1.2 * 1023 / 1024, 1.2 / 1024), abs=1e-12)


def test_settle_error_just_past_half_lsb():
    lsb = 2 * 1.08 / 1024
    window = 14.4e-9
    # 512 LSB decays to exactly 0.5 LSB after ln(1024) time constants
    assert cdac_hand.settle_error_lsb(1.08, lsb, window, window / math.log(1024)) == pytest.approx(0.5)
    error = cdac_hand.settle_error_lsb(1.08, lsb, window, window / (math.log(1024) - 0.01))
    assert 0.5 < error < 0.51
    assert error == pytest.approx(0.5 * math.exp(0.01))


def test_drift_signs():
    # 100 nA into P for 10 ns on 1 pF lifts P by 1 mV, so TOPN - TOPP falls by 1 LSB of 1 mV
    assert cdac_hand.drift_lsb([(1e-7, 0.0)], 10e-9, 1e-12, 1e-3) == pytest.approx(-1.0)
    assert cdac_hand.drift_lsb([(0.0, 1e-7), (0.0, 1e-7)], 10e-9, 1e-12, 1e-3) == pytest.approx(2.0)
    assert cdac_hand.drift_lsb([(1e-7, 1e-7)], 10e-9, 1e-12, 1e-3) == 0.0


def test_figures_reads_echo_and_meas_lines():
    text = "Doing analysis at TEMP = 125.000000\ngate_v = 1.48213\nlevel              =  1.482e+00\non_s = 3.68E-09\n"
    assert cdac_hand.figures(text, ["gate_v", "on_s"]) == {"gate_v": 1.48213, "on_s": 3.68e-9}


@pytest.mark.parametrize("text", [
    "",
    "gate_v = 1.48\n",
    "gate_v = 1.48\non_s = 3.6.8e-9\n",
    "gate_v = 1.48\non_s = nan\n",
    "gate_v = 1.48\non_s = 3.6e-9\non_s = 3.7e-9\n",
    "gate_v = 1.48\non_s = 3.6e-9 at=4n\n",
])
def test_figures_refuses_missing_or_garbled_output(text):
    with pytest.raises(RuntimeError):
        cdac_hand.figures(text, ["gate_v", "on_s"])


@pytest.mark.parametrize("code, stdout", [
    (1, "gate_v = 1.48\non_s = 3.6e-9\n"),
    (0, "Error: no such vector reached\ngate_v = 1.48\non_s = 3.6e-9\n"),
    (0, "gate_v = 1.48\non_s = \n"),
    (0, "ngspice-45 done\n"),
])
def test_run_fails_on_bad_ngspice(tmp_path, monkeypatch, code, stdout):
    monkeypatch.setattr(cdac_hand, "ngspice", lambda work, text: subprocess.CompletedProcess([], code, stdout, ""))
    with pytest.raises(RuntimeError, match="boost_ss_cold"):
        cdac_hand.run("boost_ss_cold", "deck\n", tmp_path, ["gate_v", "on_s"])


def stand_in(values):
    def run(name, text, folder, names):
        return {key: values(key) for key in names}
    return run


def test_settle_loop(monkeypatch, tmp_path, capsys):
    # every device 1 mS, the switch 2.5 mS: 11 gates of 2 mS give 1/22 mS, the switch 400 ohm
    # the input gates' NMOS control is the last to arrive, so the window counts from it
    figures = {"gate_v": 1.5, "on_s": 3.6e-9, "ss_s": 4.0e-9, "sb_s": 3.2e-9, "unit_f": 2e-15, "g_switch": 2.5e-3}
    monkeypatch.setattr(cdac_hand, "run", stand_in(lambda key: figures.get(key, 1e-3)))
    tau, error = cdac_hand.settle(cdac_hand.Sizes(), UNITS, 1.15, None, tmp_path)
    expected = (50 + 1 / 22e-3 + 400) * 1024 * 2e-15
    assert tau == pytest.approx(expected)
    assert error == pytest.approx(512 * math.exp(-(18.08e-9 - 4.0e-9) / expected))
    assert f"error_lsb = {error:.4g}" in capsys.readouterr().out


def test_hold_charges_the_low_plate(monkeypatch, tmp_path):
    # only the plate below ground leaks, 100 nA into it, in the first trial of each polarity
    plates = [level for code, vin_p, vin_n in ((1023, VDD, 0.0), (0, 0.0, VDD))
              for _, top_p, top_n in cdac_hand.conversion(code, vin_p, vin_n, VDD, WEIGHTS)
              for level in (top_p, top_n)]

    def value(key):
        if key == "unit_f":
            return 2e-15
        if key == "i_reference":
            return 3.6e-7
        return 1e-7 if plates[int(key.removeprefix("i_plate"))] < 0 else 0.0

    monkeypatch.setattr(cdac_hand, "run", stand_in(value))
    drifts = cdac_hand.hold(cdac_hand.Sizes(), UNITS, 1.15, tmp_path)
    expected = 1e-7 * 7.69e-9 / (1024 * 2e-15) / (2 * VDD / 1024)
    assert drifts["pos"] == pytest.approx(-expected)
    assert drifts["neg"] == pytest.approx(expected)


@pytest.mark.parametrize("latest", ["on_s", "ss_s", "sb_s"])
def test_settle_counts_from_the_last_control(monkeypatch, tmp_path, latest):
    figures = {"gate_v": 1.5, "on_s": 3.2e-9, "ss_s": 3.3e-9, "sb_s": 3.4e-9, "unit_f": 2e-15, "g_switch": 2.5e-3}
    figures[latest] = 5.0e-9
    monkeypatch.setattr(cdac_hand, "run", stand_in(lambda key: figures.get(key, 1e-3)))
    tau, error = cdac_hand.settle(cdac_hand.Sizes(), UNITS, 1.15, None, tmp_path)
    assert error == pytest.approx(512 * math.exp(-(18.08e-9 - 5.0e-9) / tau))
