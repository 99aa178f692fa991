import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
STAND_INS = Path(__file__).parent / "cases" / "benches"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

FIGURES = {
    "tg_ron": ("ron_ohm", "level_v"),
    "tg_ron_unit": ("ron_ohm", "level_v"),
    "tg_leak": ("leak_na",),
    "res_match": ("value_ohm", "mismatch_pct"),
}

VDD = 1.2

# meas of a max or min adds where it was found ("at=", "with=")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s+(?:at|with)=\s*[-+0-9.eE]+)?\s*$")
ERROR = re.compile(r"^\s*error\b|^\s*meas\b.*\bfailed", re.IGNORECASE | re.MULTILINE)

# A hung ngspice is a failed test. Runs here take well under a second.
GUARD_SECONDS = 60


class BenchFailed(Exception):
    pass


def read_figures(output, names):
    if ERROR.search(output):
        raise BenchFailed(f"ngspice reported an error:\n{output}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchFailed(f"no figure {', '.join(missing)} in:\n{output}")
    return figures


def write_deck(deck, stand_in, values):
    title, *body = deck.read_text().splitlines()

    def fill(match):
        if match.group(1) not in values:
            raise BenchFailed(f"{deck.name} needs {{{match.group(1)}}}")
        return str(values[match.group(1)])

    head = [title]
    if stand_in is not None:
        head.append(f".include {stand_in.resolve()}")
    return "\n".join(head + [re.sub(r"\{(\w+)\}", fill, line) for line in body]) + "\n"


def run_bench(bench, stand_in, folder, vdd=VDD, **values):
    """Runs a bench deck on a stand-in cell and returns its figures, or raises BenchFailed."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = BENCHES / f"{bench}.sp"
    cell = STAND_INS / stand_in if stand_in else None
    (folder / "run.sp").write_text(write_deck(deck, cell, dict(values, vdd=vdd)))

    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text() + "set num_threads=1\n"
    (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK=KIT.name, OMP_NUM_THREADS="1")

    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=GUARD_SECONDS,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past the {GUARD_SECONDS} s guard in {folder}")
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)

    if result.returncode != 0:
        raise BenchFailed(f"ngspice exited with {result.returncode}:\n{output}")
    return read_figures(output, FIGURES[bench])


# on-resistance

@pytest.mark.parametrize("bench", ["tg_ron", "tg_ron_unit"])
@pytest.mark.parametrize("stand_in, level", [
    ("ron_worst_low.spice", 0.3),
    ("ron_worst_high.spice", 0.9),
])
def test_ron_picks_worst_level(bench, stand_in, level, tmp_path):
    figures = run_bench(bench, stand_in, tmp_path)
    assert abs(figures["level_v"] - level) <= VDD / 100
    assert figures["ron_ohm"] == pytest.approx(6000, rel=0.01)


# The sweep step is VDD / 100 in floating point, so the last level must still land on VDD
# at the corners' supplies.
@pytest.mark.parametrize("bench", ["tg_ron", "tg_ron_unit"])
@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_ron_finds_peak_at_vdd(bench, vdd, tmp_path):
    figures = run_bench(bench, "ron_worst_at_vdd.spice", tmp_path, vdd=vdd)
    assert abs(figures["level_v"] - vdd) <= vdd / 100
    assert figures["ron_ohm"] == pytest.approx(6000, rel=0.01)


@pytest.mark.parametrize("bench", ["tg_ron", "tg_ron_unit"])
def test_ron_open_switch_fails(bench, tmp_path):
    with pytest.raises(BenchFailed, match="divide"):
        run_bench(bench, "tg_open.spice", tmp_path)


# off leakage

@pytest.mark.parametrize("stand_in", ["leak_a.spice", "leak_b.spice"])
def test_leak_picks_worse_terminal(stand_in, tmp_path):
    figures = run_bench("tg_leak", stand_in, tmp_path)
    assert figures["leak_na"] == pytest.approx(1.1 / 550e6 * 1e9, rel=0.01)


# resistor pair

@pytest.mark.parametrize("stand_in, mismatch", [
    ("res_a_high.spice", 2.0),
    ("res_b_high.spice", -2.0),
])
def test_res_match_mean_and_sign(stand_in, mismatch, tmp_path):
    figures = run_bench("res_match", stand_in, tmp_path)
    assert figures["value_ohm"] == pytest.approx(6000, rel=1e-4)
    assert abs(figures["mismatch_pct"] - mismatch) <= 0.01


def test_res_match_open_resistor_fails(tmp_path):
    with pytest.raises(BenchFailed):
        run_bench("res_match", "res_open.spice", tmp_path)


# missing or garbled input

@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_missing_cell_fails(bench, tmp_path):
    with pytest.raises(BenchFailed, match="unknown subckt"):
        run_bench(bench, None, tmp_path)


def test_unknown_placeholder_fails(tmp_path):
    deck = tmp_path / "extra.sp"
    deck.write_text("extra: a deck with a parameter the helper was not given\nvsup vdd 0 {vcm}\n.end\n")
    with pytest.raises(BenchFailed, match="vcm"):
        write_deck(deck, None, {"vdd": VDD})


@pytest.mark.parametrize("garble", [
    lambda text: re.sub(r"(?m)^level_v .*\n", "", text),
    lambda text: re.sub(r"(?m)^(ron_ohm\s*=\s*)\S+", r"\1nan", text),
    lambda text: text + "Error: measure ron_ohm failed\n",
])
def test_garbled_output_fails(garble, tmp_path):
    run_bench("tg_ron_unit", "ron_worst_low.spice", tmp_path)
    output = (tmp_path / "run.log").read_text()
    garbled = garble(output)
    assert garbled != output
    with pytest.raises(BenchFailed):
        read_figures(garbled, FIGURES["tg_ron_unit"])
