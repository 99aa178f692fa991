"""Capacitor weights of the CDAC's top plates (rusca.bench.weights)."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rusca.bench.weights import Model, WeightsError, draw, read_model, read_netlist, seed_value, solve, weights

CASES = Path(__file__).parent / "cases" / "weights"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
GUARD_SECONDS = 60
FREQUENCY = 1e6

# 1.5 fF/um^2 * 1.15^2 + 40 aF/um * 2 * (1.15 + 1.15)
UNIT_FARADS = 2.16775e-15

ARRAY_NETS = ["BP2", "BP1", "BP0", "BPD", "BN2", "BN1", "BN0", "BND"]


def header(folder, section="cap_typ_mismatch", case="header.spice"):
    """The signoff header case with its .lib lines pointing at this machine's kit."""
    text = (CASES / case).read_text().replace("/opt/pdk/ihp-sg13g2", str(KIT))
    path = folder / f"header_{section}.spice"
    path.write_text(text.replace("cap_typ_mismatch", section))
    return path


def run_ngspice(folder, deck):
    """Runs `deck` in `folder` with the kit's .spiceinit on one thread and returns its output."""
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text() + "set num_threads=1\n"
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK=KIT.name, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past the {GUARD_SECONDS} s guard in {folder}")
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"(?im)^\s*error\b", output), output
    return output


def printed(output, name):
    found = re.search(rf"^{re.escape(name)} = ([-+0-9.eE]+)$", output, re.MULTILINE)
    assert found, f"no {name} in:\n{output}"
    return float(found.group(1))


# Reading the netlist

def test_array_by_hand(tmp_path):
    result = weights(CASES / "array3.spice", header(tmp_path, "cap_typ"), bits=3)
    assert result.units == {("P", "B2"): 4, ("P", "B1"): 2, ("P", "B0"): 1, ("P", "BD"): 1,
                            ("N", "B2"): 4, ("N", "B1"): 2, ("N", "B0"): 1, ("N", "BD"): 1}
    assert result.unit_farads[("P", "B2")] == pytest.approx(4 * UNIT_FARADS, rel=1e-9)

    # wiring onto a group's net adds to the group, and TOPP to BN1 is fixed for the P plate
    assert result.groups[("P", "B2")] == pytest.approx(4 * UNIT_FARADS + 0.62e-15, rel=1e-9)
    assert result.groups[("N", "B1")] == pytest.approx(2 * UNIT_FARADS, rel=1e-9)
    assert result.fixed["P"] == pytest.approx(3.14e-15, rel=1e-9)
    assert result.fixed["N"] == pytest.approx(2.7e-15, rel=1e-9)
    assert result.between == pytest.approx(0.85e-15, rel=1e-9)
    assert result.total("P") == pytest.approx(8 * UNIT_FARADS + 1.045e-15 + 3.14e-15 + 0.85e-15, rel=1e-9)


def test_lines_joined_and_upper_cased():
    text = ("* lower case, a continuation and comments\n"
            ".subckt cdac topp topn\n"
            "xpcb0 topp bp0 cap_cmim $ one unit\n"
            "+ w=1.15u l = 1.15u m=3\n"
            "c0 topp vss 2f m=2 ; two in parallel\n"
            ".ends\n")
    netlist = read_netlist(text)
    assert [(unit.plus, unit.minus, unit.width_um, unit.length_um, unit.multiplier) for unit in netlist.units] == [
        ("TOPP", "BP0", pytest.approx(1.15), pytest.approx(1.15), 3)]
    assert [(capacitor.plus, capacitor.minus, capacitor.farads) for capacitor in netlist.capacitors] == [
        ("TOPP", "VSS", pytest.approx(4e-15))]


@pytest.mark.parametrize("case, bits, message", [
    ("empty.spice", 3, "no subcircuit cdac"),
    ("no_subckt.spice", 3, "no subcircuit cdac"),
    ("no_capacitors.spice", 3, "no capacitors"),
    ("garbled_value.spice", 3, "unparsed capacitor line"),
    ("no_width.spice", 3, "unparsed capacitor line"),
    ("no_bp3.spice", 10, "BP3"),
    ("resistor.spice", 1, "resistor R0"),
    ("hierarchical.spice", 1, "subcircuit side"),
])
def test_bad_netlist_fails(tmp_path, case, bits, message):
    with pytest.raises(WeightsError, match=message):
        weights(CASES / case, header(tmp_path), seed=1, bits=bits)


def test_all_zero_capacitors_fail(tmp_path):
    with pytest.raises(WeightsError):
        weights(CASES / "zero_values.spice", header(tmp_path), seed=1, bits=3)


def test_no_netlist_fails(tmp_path):
    with pytest.raises(WeightsError, match="cannot read the netlist"):
        weights(tmp_path / "absent.spice", header(tmp_path), seed=1)


# Reading the kit's cards

def test_models_of_the_kit(tmp_path):
    assert read_model(header(tmp_path, "cap_typ")) == Model(1.5e-15, 40e-18, None)
    assert read_model(header(tmp_path, "cap_typ_mismatch")) == Model(1.5e-15, 40e-18, 1.0)
    worst = read_model(header(tmp_path, "cap_wcs_mismatch"))
    assert worst.area_farads == pytest.approx(1.65e-15, rel=1e-12)
    assert worst.sigma_area_pct == 1.0
    assert Model(1.5e-15, 40e-18, None).farads(1.15, 1.15) == pytest.approx(UNIT_FARADS, rel=1e-12)


def test_header_without_cap_line_fails(tmp_path):
    with pytest.raises(WeightsError, match="0 .lib lines of cornerCAP.lib"):
        read_model(header(tmp_path, case="header_no_cap.spice"))


def test_missing_section_fails(tmp_path):
    with pytest.raises(WeightsError, match="no section cap_nosuch"):
        read_model(header(tmp_path, "cap_nosuch"))


def test_missing_kit_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(header(tmp_path).read_text().replace("/ihp-sg13g2/", "/nokit/"))
    with pytest.raises(WeightsError, match="nokit"):
        read_model(path)


def test_no_header_fails(tmp_path):
    with pytest.raises(WeightsError, match="cannot read the header"):
        read_model(tmp_path / "absent.spice")


# Seeds

@pytest.mark.parametrize("text", ["1.5", "abc", "", "-1", str(2**32)])
def test_bad_seed_fails(text):
    with pytest.raises(WeightsError, match="seed"):
        seed_value(text)


@pytest.mark.parametrize("text", ["1_0", "\u0663"])
def test_seed_with_underscore_or_other_digits_fails(text):
    with pytest.raises(WeightsError, match="seed"):
        seed_value(text)


def test_seed_as_text():
    assert seed_value("7") == 7
    assert seed_value(" 0 ") == 0


def test_same_seed_same_draw(tmp_path):
    netlist = read_netlist((CASES / "array3.spice").read_text())
    model = read_model(header(tmp_path))
    first, again, other = draw(netlist, model, 5), draw(netlist, model, "5"), draw(netlist, model, 6)
    assert len(first) == 16
    assert np.array_equal(first, again)
    assert not np.any(first == other)
    assert solve(netlist, model, 3, 5).groups == solve(netlist, model, 3, 5).groups
    assert solve(netlist, model, 3, 5).groups != solve(netlist, model, 3, 6).groups


def test_typical_corner_draws_nothing(tmp_path):
    netlist = read_netlist((CASES / "array3.spice").read_text())
    assert np.array_equal(draw(netlist, read_model(header(tmp_path, "cap_typ")), 5), np.ones(16))


# Gains against ngspice

@pytest.fixture(scope="module")
def ngspice_gains(tmp_path_factory):
    """|v(TOPP)| and |v(TOPN)| for AC 1 on each bottom-plate net, one copy of the array a net."""
    folder = tmp_path_factory.mktemp("gains")
    # Every net but the driven one goes to ground, which is AC 0. The plates float on 1 TOhm, since
    # with 1e15 ngspice warned of a singular matrix at the operating point, and 1 TOhm is still 1e-5
    # of the 16 MOhm of a 10 fF plate at 1 MHz.
    lines = ["two-sided array gains", ".lib cornerCAP.lib cap_typ", f".include {CASES / 'array3.spice'}"]
    for net in ARRAY_NETS:
        name = net.lower()
        ports = " ".join(f"in_{name}" if other == net else "0" for other in ARRAY_NETS)
        lines += [f"X{name} p_{name} n_{name} {ports} 0 cdac",
                  f"V{name} in_{name} 0 dc 0 ac 1",
                  f"RP{name} p_{name} 0 1e12",
                  f"RN{name} n_{name} 0 1e12"]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"print vm(p_{net.lower()}) vm(n_{net.lower()})" for net in ARRAY_NETS]
    lines += [".endc", ".end"]
    output = run_ngspice(folder, "\n".join(lines) + "\n")
    return {net: (printed(output, f"vm(p_{net.lower()})"), printed(output, f"vm(n_{net.lower()})"))
            for net in ARRAY_NETS}


@pytest.mark.parametrize("net", ARRAY_NETS)
def test_gains_against_ngspice(ngspice_gains, tmp_path, net):
    result = weights(CASES / "array3.spice", header(tmp_path, "cap_typ"), bits=3)
    topp, topn = ngspice_gains[net]
    assert result.gain("P", net) == pytest.approx(topp, rel=0.01)
    assert result.gain("N", net) == pytest.approx(topn, rel=0.01)

    # the far plate moves through TOPP-TOPN, and for BN1 through TOPP-BN1 as well
    assert min(topp, topn) > 0.003


# Mismatch against the kit's own

# 200 units at 1.15 um and 200 at 7 um, in the same order for ngspice and for the draw
MISMATCH_UNITS = [f"X{index} n{index} 0 cap_cmim w={side:g}u l={side:g}u"
                  for index, side in enumerate([1.15] * 200 + [7.0] * 200)]


def relative_sigma(values):
    values = np.asarray(values)
    return float(np.std(values, ddof=1) / np.mean(values))


def test_mismatch_against_ngspice(tmp_path):
    units = MISMATCH_UNITS

    # kit's draw in one run
    lines = ["cap_cmim mismatch", ".option seed=1", ".lib cornerCAP.lib cap_typ_mismatch", *units]
    lines += [f"V{index} n{index} 0 dc 0 ac 1" for index in range(len(units))]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"print mag(i(V{index}))" for index in range(len(units))]
    lines += [".endc", ".end"]
    output = run_ngspice(tmp_path, "\n".join(lines) + "\n")
    kit = np.array([printed(output, f"mag(i(v{index}))") for index in range(len(units))]) / (2 * math.pi * FREQUENCY)

    # our draw
    netlist = read_netlist(".subckt cdac\n" + "\n".join(units) + "\n.ends\n")
    ours = draw(netlist, read_model(header(tmp_path)), 1)

    # A sigma from 200 samples scatters by about 1 / sqrt(2 * 199) = 5 %, so the two draws agree
    # within 15 % and each sits within 20 % of the kit's 1 % / sqrt(area).
    for side, picked in ((1.15, slice(0, 200)), (7.0, slice(200, 400))):
        expected = 0.01 / side
        assert np.mean(kit[picked]) == pytest.approx(Model(1.5e-15, 40e-18, None).farads(side, side), rel=0.005)
        assert relative_sigma(ours[picked]) == pytest.approx(relative_sigma(kit[picked]), rel=0.15)
        assert relative_sigma(kit[picked]) == pytest.approx(expected, rel=0.2)
        assert relative_sigma(ours[picked]) == pytest.approx(expected, rel=0.2)
