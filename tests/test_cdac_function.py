import csv
import re
from collections import namedtuple
from pathlib import Path

import pytest

from rusca import prims
from rusca.blocks.cdac import cdac
from test_benches import BenchFailed, read_figures, run_ngspice, write_deck

CASES = Path(__file__).parent / "cases" / "cdac"
CELL = "cdac_4b"
BITS = 4
CODES = (0, 7, 8, 15)
MODELS = ["cornerMOSlv.lib mos_tt", "cornerCAP.lib cap_typ"]

VDD = 1.2
VREFP = VDD
VREFN = 0.0
VCM = 0.6

# timing of the settle bench: sampling from 3 ns for two cycles, then one trial a cycle
PERIOD = 7.69e-9
EDGE = 100e-12
START = 3e-9
WINDOW = 2 * PERIOD
EARLY = 0.3e-9

# Steps of 100 ps keep V(TOPN) - V(TOPP) within 0.2 mV of a run at 10 ps, which takes five times as long.
TIME_STEP = 100e-12

# levels are read this long before the next D edge
READ_AHEAD = 20e-12

TOLERANCE = 0.05

Trial = namedtuple("Trial", "trial levels keep")
Miss = namedtuple("Miss", "trial kind text")


def read_table(path):
    """Rows of each code, levels as (D3, D2, D1, D0)."""
    table = {}
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            levels = tuple(int(record[f"D{bit}"]) for bit in range(BITS - 1, -1, -1))
            table.setdefault(int(record["code"]), []).append(
                Trial(int(record["trial"]), levels, record["keep"] == "1"))
    return table


TABLE = read_table(CASES / "trials.csv")


def input_for(code):
    """VINP - VINN in the middle of the code's range, half an LSB from either threshold."""
    return (VREFP - VREFN) * (2 * code + 1 - 2**BITS) / 2**BITS


def trial_end(trial):
    return START + WINDOW + trial * PERIOD


# checker

def ideal_difference(levels, vin):
    """V(TOPN) - V(TOPP) of an ideal array after a trial.

    Charge is conserved on each top plate from the sampling instant. The P side has S units at VREFP
    and the rest, dummy included, at VREFN, and the N side the complement, so the difference is
    VIN + (VREFP - VREFN)(2^N - 2S) / 2^N.
    """
    total = 2 ** len(levels)
    raised = sum(level << bit for bit, level in enumerate(reversed(levels)))
    return vin + (VREFP - VREFN) * (total - 2 * raised) / total


def step(trial):
    """Weight of the trial's bit in volts, which after the first trial is the change from the last one."""
    return (VREFP - VREFN) * 2.0 ** (1 - trial)


def misses(rows, difference, vin):
    """Trials whose V(TOPN) - V(TOPP) is off the ideal by more than 5 % of the step, or has the wrong sign."""
    found = []
    for row in rows:
        measured = difference[row.trial]
        ideal = ideal_difference(row.levels, vin)
        if abs(measured - ideal) > TOLERANCE * step(row.trial):
            found.append(Miss(row.trial, "level", f"trial {row.trial}: {1e3 * measured:.1f} mV, ideal "
                                                  f"{1e3 * ideal:.1f} mV"))
        # the comparator keeps the bit when TOPN, its positive input, is above TOPP
        if (measured > 0) != row.keep:
            found.append(Miss(row.trial, "sign", f"trial {row.trial}: {1e3 * measured:.1f} mV would "
                                                 f"{'drop' if row.keep else 'keep'} the bit"))
    return found


# deck

def code_block(code, rows):
    vin = input_for(code)
    lines = [
        f"* code {code}",
        f"vinp_{code} inp_src_{code} 0 {VCM + vin / 2:.6g}",
        f"vinn_{code} inn_src_{code} 0 {VCM - vin / 2:.6g}",
        f"rinp_{code} inp_src_{code} inp_{code} 50",
        f"rinn_{code} inn_src_{code} inn_{code} 50",
        f"rrefp_{code} vrefp_src vrefp_{code} 10",
        f"rrefn_{code} vrefn_src vrefn_{code} 10",
        f"rcm_{code} vcm_src vcm_{code} 10",
    ]

    # the first row stands from the start, because the drivers wait for SAMPLE to fall
    for index, bit in enumerate(range(BITS - 1, -1, -1)):
        levels = [VDD * row.levels[index] for row in rows]
        points = [f"0 {levels[0]:g}"]
        for trial, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
            points.append(f"{1e9 * trial_end(trial):.4f}n {before:g} {1e9 * (trial_end(trial) + EDGE):.4f}n {after:g}")
        lines.append(f"vd{bit}_{code} d{bit}_{code} 0 pwl({' '.join(points)})")

    digital = " ".join(f"d{bit}_{code}" for bit in range(BITS - 1, -1, -1))
    lines.append(f"x{code} vdd 0 vrefp_{code} vrefn_{code} vcm_{code} inp_{code} inn_{code} sample sample_top "
                 f"{digital} topp_{code} topn_{code} {CELL}")

    # The top plates float until SAMPLE_TOP rises, and the operating point does not converge without
    # a start for them.
    lines.append(f".ic v(topp_{code})={VCM} v(topn_{code})={VCM}")
    for row in rows:
        at = 1e9 * (trial_end(row.trial) - READ_AHEAD)
        for side in ("p", "n"):
            lines.append(f".meas tran top{side}_{code}_{row.trial} find v(top{side}_{code}) at={at:.4f}n")
    return "\n".join(lines) + "\n\n"


def figure_names():
    return [f"top{side}_{code}_{row.trial}" for code in CODES for row in TABLE[code] for side in "pn"]


class Transient:
    def __init__(self, output):
        self.output = output
        self.figures = read_figures(output, figure_names())

    def difference(self, code):
        return {row.trial: self.figures[f"topn_{code}_{row.trial}"] - self.figures[f"topp_{code}_{row.trial}"]
                for row in TABLE[code]}


# The default VCM switch is sized for the 10-bit array's 2.2 pF. On the 4-bit array's 35 fF it is
# scaled down, as the input gates and drivers are by their groups.
SCALED = {"vcm_w_um": 0.5}


def simulate(grids, cmim_folder, folder, sizes):
    """One ngspice run with an instance of the 4-bit cdac for each code."""
    array = prims.cap_array(grids, bits=BITS, templates=cmim_folder)
    cdac(grids, array=array, name=CELL, **sizes).write(folder)
    (folder / "codes.sp").write_text("".join(code_block(code, TABLE[code]) for code in CODES))

    values = dict(vdd=VDD, vrefp=VREFP, vrefn=VREFN, vcm=VCM, start=START, edge=EDGE, window=WINDOW,
                  early=EARLY, time_step=TIME_STEP, stop=trial_end(BITS) + EDGE)
    (folder / "run.sp").write_text(write_deck(CASES / "function.sp", None, values, MODELS))
    return Transient(run_ngspice(folder))


@pytest.fixture(scope="module")
def transient(grids, cmim_folder, tmp_path_factory):
    return simulate(grids, cmim_folder, tmp_path_factory.mktemp("cdac_function"), SCALED)


@pytest.fixture(scope="module")
def default_transient(grids, cmim_folder, tmp_path_factory):
    return simulate(grids, cmim_folder, tmp_path_factory.mktemp("cdac_function_default"), {})


# the table

@pytest.mark.parametrize("code", CODES)
def test_table_follows_the_search(code):
    rows = TABLE[code]
    assert [row.trial for row in rows] == list(range(1, BITS + 1))
    for row in rows:
        tried = BITS - row.trial
        expected = tuple((code >> bit) & 1 if bit > tried else int(bit == tried) for bit in range(BITS - 1, -1, -1))
        assert row.levels == expected
        assert row.keep == bool((code >> tried) & 1)

        # the input lands on the code with the ideal array
        assert (ideal_difference(row.levels, input_for(code)) > 0) == row.keep


# the circuit

@pytest.mark.parametrize("code", CODES)
def test_decisions_follow_the_table(code, transient):
    found = [miss.text for miss in misses(TABLE[code], transient.difference(code), input_for(code))
             if miss.kind == "sign"]
    assert not found, found


@pytest.mark.parametrize("code", CODES)
def test_levels_follow_the_ideal_dac(code, transient):
    found = [miss.text for miss in misses(TABLE[code], transient.difference(code), input_for(code))]
    assert not found, found


# listed miss: the 10-bit array's VCM switch left on the 4-bit array
@pytest.mark.xfail(strict=True, reason="the 6 um VCM switch of the 10-bit array adds several fF to each 35 fF "
                                       "top plate, so the levels fall short of the ideal DAC by more than 5 %")
@pytest.mark.parametrize("code", CODES)
def test_default_switch_levels_follow_the_ideal_dac(code, default_transient):
    found = [miss.text for miss in misses(TABLE[code], default_transient.difference(code), input_for(code))]
    assert not found, found


# P and N swapped

@pytest.mark.parametrize("code", CODES)
def test_swapped_sides_fail(code, transient):
    swapped = {trial: -value for trial, value in transient.difference(code).items()}
    found = misses(TABLE[code], swapped, input_for(code))
    assert {miss.trial for miss in found if miss.kind == "sign"} == set(range(1, BITS + 1))


# The complemented table's ideal is at least 150 mV from the true one at every trial, so it must miss
# wherever the true table meets its level.
@pytest.mark.parametrize("code", CODES)
def test_complemented_table_fails(code, transient):
    rows = TABLE[code]
    complemented = [row._replace(levels=tuple(1 - level for level in row.levels)) for row in rows]
    difference = transient.difference(code)
    met = {row.trial for row in rows} - {miss.trial for miss in misses(rows, difference, input_for(code))
                                         if miss.kind == "level"}
    found = {miss.trial for miss in misses(complemented, difference, input_for(code)) if miss.kind == "level"}
    assert found
    assert met <= found


# the checker

@pytest.mark.parametrize("factor, missed", [(0.98, False), (1.02, True)])
@pytest.mark.parametrize("direction", [1, -1])
def test_checker_limit(factor, missed, direction):
    code = 7
    rows = TABLE[code]
    vin = input_for(code)
    ideal = {row.trial: ideal_difference(row.levels, vin) for row in rows}
    for row in rows:
        difference = dict(ideal)
        difference[row.trial] += direction * factor * TOLERANCE * step(row.trial)
        found = misses(rows, difference, vin)
        assert [(miss.trial, miss.kind) for miss in found] == ([(row.trial, "level")] if missed else [])


@pytest.mark.parametrize("garble", [
    pytest.param(lambda text: re.sub(r"(?m)^topn_15_4\s*=.*\n", "", text), id="missing"),
    pytest.param(lambda text: re.sub(r"(?m)^(topp_0_1\s*=\s*)\S+", r"\1nan", text), id="nan"),
    pytest.param(lambda text: text + "Error: measure topp_7_2 failed\n", id="error"),
    pytest.param(lambda text: "", id="empty"),
])
def test_garbled_output_fails(garble, transient):
    garbled = garble(transient.output)
    assert garbled != transient.output
    with pytest.raises(BenchFailed):
        Transient(garbled)
