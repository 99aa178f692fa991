"""Behavioural SAR loop, DNL and INL (rusca.bench.sar_loop)."""

import math

import numpy as np
import pytest

from rusca.bench.sar_loop import LoopError, convert, linearity, ramp, worst
from rusca.bench.weights import Model, Weights, read_netlist, solve

# The arrays below are ideal C lines, so the model's numbers never enter.
MODEL = Model(area_farads=1.5e-15, perimeter_farads=40e-18, sigma_area_pct=None)
SPAN = 1.2
FINE = 1024

# Both edges of a code can land up to one ramp step late.
TWO_STEPS = 2 / FINE

DNL_LIMIT = 0.8
INL_LIMIT = 1.0


def array(p_counts=None, n_counts=None, fixed_fF=10.0):
    """Weights of a ten-bit array of 1 fF units, with some groups' unit counts changed per side."""
    lines = [".subckt cdac TOPP TOPN"]
    for side, counts in (("P", p_counts or {}), ("N", n_counts or {})):
        for bit in range(9, -1, -1):
            lines.append(f"C{side}{bit} TOP{side} B{side}{bit} {counts.get(bit, 2**bit)}f")
        lines.append(f"C{side}D TOP{side} B{side}D 1f")
        lines.append(f"C{side}F TOP{side} VSS {fixed_fF}f")
    lines.append(".ends")
    return solve(read_netlist("\n".join(lines)), MODEL)


def both(counts):
    return array(counts, counts)


# Ideal array

def test_ideal_array_codes():
    # the ideal LSB is 2 * 1.2 V / 1024, and code k spans -1.2 V + k LSB to one LSB above
    lsb = 2 * SPAN / 1024
    codes = np.arange(1024)
    assert np.array_equal(convert(array(), -SPAN + (codes + 0.5) * lsb), codes)
    assert convert(array(), [-SPAN - lsb, SPAN + lsb]).tolist() == [0, 1023]


def test_ideal_array_within_one_step():
    # floating point puts the worst a hair above one step
    found = linearity(array())
    step = 1 / 64
    assert np.nanmax(np.abs(found.dnl)) <= step * (1 + 1e-9)
    assert np.nanmax(np.abs(found.inl)) <= step * (1 + 1e-9)
    assert found.lsb == pytest.approx(2 * SPAN / 1024, rel=1e-3)


def test_edges_and_nan_places():
    found = linearity(array())
    assert math.isnan(found.edges[0]) and math.isnan(found.dnl[0]) and math.isnan(found.inl[0])
    assert math.isnan(found.dnl[1023])
    assert not np.any(np.isnan(found.dnl[1:1023])) and not np.any(np.isnan(found.inl[1:]))
    assert found.inl[1] == 0 and found.inl[1023] == pytest.approx(0, abs=1e-9)
    assert np.all(np.diff(found.edges[1:]) > 0)

    # code k begins k LSB above -1.2 V, or up to one ramp step later
    lsb = 2 * SPAN / 1024
    for code in (1, 512, 1023):
        late = found.edges[code] - (-SPAN + code * lsb)
        assert -1e-9 < late / lsb <= 1 / 64 + 1e-9


def test_ramp_spans_full_scale():
    inputs = ramp(10, SPAN, 0.0, steps=4, margin=4)
    lsb = 2 * SPAN / 1024
    assert len(inputs) == (1024 + 8) * 4 + 1
    assert inputs[0] == pytest.approx(-SPAN - 4 * lsb)
    assert inputs[-1] == pytest.approx(SPAN + 4 * lsb)


# Hand cases

def test_both_msb_511():
    # Both arrays hold 511 + 256 + ... + 1 + 1 = 1023 units, and we count edges in units from the
    # bottom of the range. Code 511 would begin at 511, but the MSB keeps every input above 511,
    # so 511 never appears and 512 begins at 511. Codes 1 ... 510 begin at k and 512 ... 1023 at
    # k - 1, so L(1023) - L(1) = 1022 - 1 = 1021 units and the average width is 1021/1022.
    # Code 512 is 1 unit wide: DNL = 1 / (1021/1022) - 1 = 1/1021 = +0.00098.
    found = linearity(both({9: 511}), steps=FINE)
    assert found.dnl[511] == pytest.approx(-1, abs=1e-12)
    assert found.dnl[512] == pytest.approx(1 / 1021, abs=TWO_STEPS)
    assert found.worst_dnl() == (511, pytest.approx(-1, abs=1e-12))

    # INL(512) = (511 - 1) * 1022/1021 - 511 = -511/1021
    assert found.worst_inl() == (512, pytest.approx(-511 / 1021, abs=TWO_STEPS))


def test_both_second_msb_255():
    # With 512 + 255 + 128 + ... + 1 + 1 units, code 255 would begin at 255 where B8 already keeps,
    # so 255 is missing and 256 begins at 255; the same happens above the MSB at 767. Code 511
    # runs from 510 to the MSB's 512, two units, and L(1023) - L(1) = 1022 - 1 units again:
    # DNL(511) = 2 * 1022/1021 - 1 = 1023/1021 = +1.002.
    found = linearity(both({8: 255}), steps=FINE)
    assert found.dnl[255] == pytest.approx(-1, abs=1e-12)
    assert found.dnl[767] == pytest.approx(-1, abs=1e-12)
    assert found.dnl[256] == pytest.approx(1 / 1021, abs=TWO_STEPS)
    assert found.dnl[768] == pytest.approx(1 / 1021, abs=TWO_STEPS)
    assert found.dnl[511] == pytest.approx(1023 / 1021, abs=TWO_STEPS)
    missing = [code for code in range(1, 1023) if found.dnl[code] < -0.99]
    assert missing == [255, 767]


def test_p_msb_511_only():
    # P holds 1023 units and N 1024. A lower bit b moves TOPN - TOPP by span * 2^b * (1/1023 + 1/1024),
    # which is 2^b steps of a = span * 2047 / (1023 * 1024). The MSB moves it by
    # span * (511/1023 + 512/1024) = 1047040/2047 a = 511.49976 a, so code 511 is 0.49976 a wide.
    # L(1023) - L(1) = (511.49976 + 510) a, an average of 0.99951 a, and DNL(511) = -0.5000.
    msb = 1047040 / 2047
    average = (msb + 510) / 1022
    expected = (msb - 511) / average - 1
    assert expected == pytest.approx(-0.5, abs=1e-5)

    found = linearity(array({9: 511}), steps=FINE)
    assert found.worst_dnl() == (511, pytest.approx(expected, abs=TWO_STEPS))
    assert found.dnl[512] == pytest.approx(1 / average - 1, abs=TWO_STEPS)


def test_both_msb_513():
    # 513 units in both MSBs: code 511 runs from 511 to 513, two units, and 1023 begins at 1024,
    # so the average width is 1023/1022 and DNL(511) = 2 * 1022/1023 - 1 = +1021/1023 = +0.998.
    found = linearity(both({9: 513}), steps=FINE)
    assert found.worst_dnl() == (511, pytest.approx(1021 / 1023, abs=TWO_STEPS))
    assert found.dnl[512] == pytest.approx(1022 / 1023 - 1, abs=TWO_STEPS)
    assert found.worst_inl()[1] > 0


def test_wiring_does_not_bend_the_line():
    # fixed capacitance to VSS shrinks every gain alike
    plain, loaded = linearity(both({9: 513}), steps=FINE), linearity(array({9: 513}, {9: 513}, fixed_fF=300.0), steps=FINE)
    assert loaded.worst_dnl()[1] == pytest.approx(plain.worst_dnl()[1], abs=TWO_STEPS)
    assert loaded.worst_inl()[1] == pytest.approx(plain.worst_inl()[1], abs=TWO_STEPS)


# Limits

def msb_against_b8(d):
    """MSB d units heavy and B8 d light on both sides.

    The total stays 1024 units, so the average width is one unit. Code 511 runs from
    256 - d + 255 to 512 + d, so DNL(511) = 2d, and codes 512 ... 767 sit d above the line, INL = d.
    """
    return both({9: 512 + d, 8: 256 - d})


def alternating(d):
    """B8, B6, B4, B2 d units heavy and B9, B7, B5, B3 d light, on both sides.

    The total and the average width stay as they were, so INL(k) = d (k8 + k6 + k4 + k2 - k9 - k7
    - k5 - k3), which reaches 4d at codes 340 ... 343 and -4d at 680 ... 683. A carry into an even
    bit gives DNL d and one into an odd bit -2d.
    """
    return both({bit: 2**bit + (d if bit % 2 == 0 else -d) for bit in range(2, 10)})


@pytest.mark.parametrize("d, outside", [(0.405, True), (0.395, False)])
def test_dnl_limit(d, outside):
    found = linearity(msb_against_b8(d), steps=FINE)
    code, value = found.worst_dnl()
    assert code == 511
    assert value == pytest.approx(2 * d, abs=TWO_STEPS)
    assert (abs(value) > DNL_LIMIT) == outside
    assert abs(found.worst_inl()[1]) == pytest.approx(d, abs=TWO_STEPS)


@pytest.mark.parametrize("d, outside", [(0.2525, True), (0.2475, False)])
def test_inl_limit(d, outside):
    found = linearity(alternating(d), steps=FINE)
    code, value = found.worst_inl()
    assert code in (340, 341, 342, 343, 680, 681, 682, 683)
    assert abs(value) == pytest.approx(4 * d, abs=TWO_STEPS)
    assert (abs(value) > INL_LIMIT) == outside
    assert found.worst_dnl()[1] == pytest.approx(-2 * d, abs=TWO_STEPS)


# Worst picks

def picks(entries):
    values = np.full(1024, np.nan)
    for code, value in entries.items():
        values[code] = value
    return values


@pytest.mark.parametrize("entries, expected", [
    ({100: 0.9, 700: -0.95}, (700, -0.95)),
    ({100: -0.95, 700: 0.9}, (100, -0.95)),
    ({100: 0.9, 700: -0.9}, (100, 0.9)),
    ({100: -0.9, 700: 0.9}, (100, -0.9)),
])
def test_worst(entries, expected):
    assert worst(picks(entries)) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(LoopError, match="no value"):
        worst(np.full(1024, np.nan))


# Loop failures

@pytest.mark.parametrize("steps", [0, -1, 1.5, "64", None])
def test_bad_steps_fail(steps):
    with pytest.raises(LoopError, match="whole number"):
        linearity(array(), steps=steps)


def scaled(weights, factor, dummy=None):
    """Every gain times `factor`, and both dummies' gains set to `dummy`."""
    result = Weights(weights.bits, gains={key: value * factor for key, value in weights.gains.items()})
    if dummy is not None:
        result.gains[("P", "BPD")] = result.gains[("N", "BND")] = dummy
    return result


def test_codes_going_backwards_fail():
    # swapped plates turn the ramp around
    with pytest.raises(LoopError, match="backwards"):
        linearity(scaled(array(), -1))


def test_missing_top_code_fails():
    # A negative dummy gain takes slope from the input and none from the bits, so the ramp's
    # four LSB of margin no longer reach code 1023.
    with pytest.raises(LoopError, match="not 0 to 1023"):
        linearity(scaled(array(), 1, dummy=-0.1))
