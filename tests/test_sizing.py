import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rusca import sizing
from rusca.tech import kit
from rusca.tech.kit import KitError

CASES = Path(__file__).parent / "cases" / "sizing"


def sqrt_area_to_side(area):
    return math.ceil(math.sqrt(area) / 0.01 - 1e-9) * 0.01


# Default design

def test_noise_bound_by_hand():
    # LSB = 2 * 1.2 V / 1024 = 2.34375 mV, T = 398.15 K
    # C_array = 12 * 1.380649e-23 * 398.15 / 2.34375e-3^2 = 12.008 fF, C_unit = 11.73 aF
    # 1.5 s^2 + 0.16 s = 0.01173 fF gives s = 0.0499 um, area = 0.00249 um^2
    result = sizing.unit_capacitor()
    assert result.array_noise_fF == pytest.approx(12.008, rel=1e-3)
    assert result.unit_noise_fF == pytest.approx(0.011727, rel=1e-3)
    assert result.bounds["noise"] == pytest.approx(0.002493, rel=1e-3)


def test_matching_bound_by_hand():
    # sigma_u <= 0.8 / (4 * sqrt(1023) / sqrt(2)) = 0.8 / 90.466 = 0.8843 %
    # area >= (1 % / 0.8843 %)^2 = 1.2787 um^2
    result = sizing.unit_capacitor()
    assert result.sigma_area_pct == pytest.approx(1.0)
    assert result.bounds["matching"] == pytest.approx(1.2787, rel=1e-4)


def test_layout_bound_and_side_by_hand():
    # max(Mim_a^2, Mim_f) = max(1.14^2, 1.3) = 1.3 um^2
    # sqrt(1.3) = 1.14018 um, next 10 nm step is 1.15 um (1.3225 um^2)
    # C = 1.5 * 1.3225 + 0.04 * 4 * 1.15 = 1.98375 + 0.184 = 2.16775 fF
    # sigma_u = 1 % / 1.15 = 0.86957 %, DNL sigma = 0.0086957 * sqrt(1023 / 2) = 0.19666 LSB
    result = sizing.unit_capacitor()
    assert result.bounds["layout"] == pytest.approx(1.3)
    assert result.side_um == pytest.approx(1.15)
    assert result.area_um2 == pytest.approx(1.3225)
    assert result.cap_fF == pytest.approx(2.16775, rel=1e-5)
    assert result.sigma_pct == pytest.approx(0.86957, rel=1e-4)
    assert result.dnl_sigma_lsb == pytest.approx(0.19666, rel=1e-4)
    assert result.binding == "layout"


def test_result_is_frozen():
    result = sizing.unit_capacitor()
    with pytest.raises(dataclasses.FrozenInstanceError):
        result.side_um = 2.0


# Matching against layout

def test_matching_just_above_layout_binds():
    # (4.04 * sqrt(511.5) / 80)^2 = 1.14213^2 = 1.30446 um^2 > 1.3 um^2, still on the 1.15 um step
    result = sizing.unit_capacitor(sigmas=4.04)
    assert result.bounds["matching"] == pytest.approx(1.30446, rel=1e-4)
    assert result.bounds["matching"] > result.bounds["layout"]
    assert result.binding == "matching"
    assert result.side_um == pytest.approx(1.15)


def test_layout_just_above_matching_binds():
    # (4.02 * sqrt(511.5) / 80)^2 = 1.13647^2 = 1.29156 um^2 < 1.3 um^2
    result = sizing.unit_capacitor(sigmas=4.02)
    assert result.bounds["matching"] == pytest.approx(1.29156, rel=1e-4)
    assert result.bounds["layout"] > result.bounds["matching"]
    assert result.binding == "layout"
    assert result.side_um == pytest.approx(1.15)


def test_matching_steps_side_one_grid():
    # 4.06 sigma needs a 1.14778 um side, 4.07 sigma needs 1.15061 um
    below = sizing.unit_capacitor(sigmas=4.06)
    above = sizing.unit_capacitor(sigmas=4.07)
    assert math.sqrt(below.bounds["matching"]) == pytest.approx(1.14778, abs=1e-5)
    assert math.sqrt(above.bounds["matching"]) == pytest.approx(1.15061, abs=1e-5)
    assert below.side_um == pytest.approx(1.15)
    assert above.side_um == pytest.approx(1.16)
    assert above.binding == "matching"


def test_tighter_dnl_limit_steps_side():
    # (4 * sqrt(511.5) / 78.6)^2 = 1.150959^2 = 1.32471 um^2 > 1.15^2 = 1.3225 um^2
    # (4 * sqrt(511.5) / 78.7)^2 = 1.149496^2 = 1.32134 um^2 < 1.3225 um^2
    result = sizing.unit_capacitor(dnl_limit_lsb=0.786)
    assert result.bounds["matching"] == pytest.approx(1.32471, rel=1e-5)
    assert result.binding == "matching"
    assert result.side_um == pytest.approx(1.16)
    assert sizing.unit_capacitor(dnl_limit_lsb=0.787).side_um == pytest.approx(1.15)


def test_mismatch_read_from_card():
    # 2 % on 1 um^2 quadruples the matching area to 5.115 um^2, side sqrt(5.115) = 2.2616 -> 2.27 um
    result = sizing.unit_capacitor(model_card=CASES / "double_sigma.lib")
    assert result.sigma_area_pct == pytest.approx(2.0)
    assert result.bounds["matching"] == pytest.approx(5.115, rel=1e-4)
    assert result.binding == "matching"
    assert result.side_um == pytest.approx(2.27)


# Noise against layout

def noise_area_by_hand(vref, temp_c):
    unit = 12 * 1.380649e-23 * (temp_c + 273.15) / (2 * vref / 1024) ** 2 * 1e15 / 1024
    side = (-0.16 + math.sqrt(0.16**2 + 4 * 1.5 * unit)) / (2 * 1.5)
    return side**2


def test_noise_just_above_layout_at_low_vref():
    # 88 mV: C_unit = 2.1808 fF, side 1.15361 um, area 1.33082 um^2 -> 1.16 um
    result = sizing.unit_capacitor(vref=0.088)
    assert result.bounds["noise"] == pytest.approx(noise_area_by_hand(0.088, 125.0), rel=1e-6)
    assert result.bounds["noise"] == pytest.approx(1.3308, rel=1e-3)
    assert result.binding == "noise"
    assert result.side_um == pytest.approx(1.16)


def test_layout_just_above_noise_at_low_vref():
    # 90 mV: C_unit = 2.0849 fF, side 1.12683 um, area 1.26975 um^2 < 1.3 um^2
    result = sizing.unit_capacitor(vref=0.090)
    assert result.bounds["noise"] == pytest.approx(1.2697, rel=1e-3)
    assert result.bounds["layout"] > result.bounds["noise"]
    assert result.binding == "layout"
    assert result.side_um == pytest.approx(1.15)


def test_hotter_die_makes_noise_bind():
    # 89.5 mV, 125 C: C_unit = 2.10816 fF, side 1.13338 um, area 1.28455 um^2 < 1.3 um^2
    # 89.5 mV, 135 C: C_unit = 2.16111 fF, side 1.14816 um, area 1.31827 um^2 -> 1.15 um
    cool = sizing.unit_capacitor(vref=0.0895, temp_c=125.0)
    hot = sizing.unit_capacitor(vref=0.0895, temp_c=135.0)
    assert cool.bounds["noise"] == pytest.approx(noise_area_by_hand(0.0895, 125.0), rel=1e-6)
    assert hot.bounds["noise"] == pytest.approx(noise_area_by_hand(0.0895, 135.0), rel=1e-6)
    assert cool.bounds["noise"] == pytest.approx(1.28455, rel=1e-4)
    assert hot.bounds["noise"] == pytest.approx(1.31827, rel=1e-4)
    assert cool.binding == "layout"
    assert cool.side_um == pytest.approx(1.15)
    assert hot.binding == "noise"
    assert hot.side_um == pytest.approx(sqrt_area_to_side(hot.bounds["noise"]))
    assert hot.side_um == pytest.approx(1.15)


# Bad inputs

def test_missing_card_raises():
    with pytest.raises(sizing.SizingError, match="cannot read mismatch model card"):
        sizing.unit_capacitor(model_card=CASES / "absent.lib")


def test_card_without_cmim_raises():
    with pytest.raises(sizing.SizingError, match="no cap_cmim subcircuit"):
        sizing.unit_capacitor(model_card=CASES / "no_cmim.lib")


def test_cut_off_agauss_raises():
    with pytest.raises(sizing.SizingError, match="cannot parse the cap_carea_mm line"):
        sizing.unit_capacitor(model_card=CASES / "garbled_agauss.lib")


def test_letter_in_agauss_raises():
    with pytest.raises(sizing.SizingError, match="cannot parse the cap_carea_mm line"):
        sizing.unit_capacitor(model_card=CASES / "letter_in_sigma.lib")


def test_other_area_scaling_raises():
    with pytest.raises(sizing.SizingError, match="does not scale"):
        sizing.unit_capacitor(model_card=CASES / "other_scale.lib")


def test_bad_design_inputs_raise():
    with pytest.raises(sizing.SizingError, match="bad sizing inputs"):
        sizing.unit_capacitor(vref=0.0)
    with pytest.raises(sizing.SizingError, match="bad sizing inputs"):
        sizing.unit_capacitor(sigmas=-1.0)


def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        sizing.unit_capacitor(kit="nokit")


def test_si_strings():
    assert sizing.si_value("1.5m") == pytest.approx(1.5e-3)
    assert sizing.si_value("40p") == pytest.approx(40e-12)
    assert sizing.si_value("1Meg") == pytest.approx(1e6)
    with pytest.raises(sizing.SizingError):
        sizing.si_value("40 pF")


# Second simulation

def test_unit_cap_against_ngspice(tmp_path):
    # ngspice AC of one unit at the kit's typical capacitor corner; current into the plate is -i(V1)
    result = sizing.unit_capacitor()
    shutil.copy(kit.kit_path("sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    (tmp_path / "unit.sp").write_text(
        "unit cap_cmim\n"
        ".lib cornerCAP.lib cap_typ\n"
        f"X1 top 0 cap_cmim w={result.side_um:g}u l={result.side_um:g}u\n"
        "V1 top 0 dc 0 ac 1\n"
        ".control\n"
        "set num_threads=1\n"
        "ac lin 1 1meg 1meg\n"
        "let farads = -imag(i(V1)) / (2 * pi * 1e6)\n"
        "print farads\n"
        ".endc\n"
        ".end\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.search(r"^farads = ([-+0-9.eE]+)$", run.stdout, re.MULTILINE)
    assert found, run.stdout
    assert float(found.group(1)) * 1e15 == pytest.approx(result.cap_fF, rel=0.01)
