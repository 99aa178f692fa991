import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rusca.bench import probit
from rusca.bench.device_voltage import read_raw

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
STAND_INS = Path(__file__).parent / "cases" / "benches"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

FIGURES = {
    "tg_ron": ("ron_ohm", "level_v"),
    "tg_ron_unit": ("ron_ohm", "level_v"),
    "tg_leak": ("leak_na",),
    "res_match": ("value_ohm", "mismatch_pct"),
    "comp_noise": ("noise_uV",),
    "comp_delay": ("tdec_ns",),
    "comp_offset": ("offset_mV", "halvings", "bracket_uV"),
    "comp_noise_tran": ("noise_uV",),
    "settle": ("error_lsb", "error_fs_lsb", "error_mid_lsb"),
    "hold": ("drift_lsb", "drift_pos_lsb", "drift_neg_lsb"),
    "trial_settling": ("error_lsb",) + tuple(f"error_b{bit}_lsb" for bit in range(9, -1, -1)),
}

# kit devices that a deck places itself, as signoff supplies them at the typical corner
MODELS = {
    "comp_delay": ["cornerMOSlv.lib mos_tt"],
    "comp_offset": ["cornerMOSlv.lib mos_tt"],
    "comp_noise_tran": ["cornerMOSlv.lib mos_tt"],
    "settle": ["cornerMOSlv.lib mos_tt"],
    "hold": ["cornerMOSlv.lib mos_tt"],
    "trial_settling": ["cornerMOSlv.lib mos_tt"],
}

VDD = 1.2

# ngspice's default of 27 C
KT = 1.380649e-23 * 300.15

FAILED_MEASURE = r"(?im)^\s*meas\b.*\bfailed"

# meas of a max or min adds where it was found ("at=", "with=")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s+(?:at|with)=\s*[-+0-9.eE]+)?\s*$")
ERROR = re.compile(r"^\s*error\b|^\s*meas\b.*\bfailed", re.IGNORECASE | re.MULTILINE)

# A hung ngspice is a failed test. The slowest runs here, trial_settling's ten transients through the
# kit's buffers, take about 20 s.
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


def write_deck(deck, stand_in, values, models=()):
    title, *body = deck.read_text().splitlines()
    parameters = {name for line in body if re.match(r"\s*\.param\b", line, re.IGNORECASE)
                  for name in re.findall(r"(\w+)\s*=", line)}

    def fill(match):
        if match.group(1) in parameters:
            return match.group(0)
        if match.group(1) not in values:
            raise BenchFailed(f"{deck.name} needs {{{match.group(1)}}}")
        return str(values[match.group(1)])

    # Values also go in as .param, as signoff gives them, for the deck's expressions and the stand-in,
    # and a fixed seed, as signoff gives one, for trrandom.
    head = [title, ".option seed=11"] + [f".param {name}={value}" for name, value in values.items()]
    head += [f".lib {model}" for model in models]
    if stand_in is not None:
        head.append(f".include {stand_in.resolve()}")
    return "\n".join(head + [re.sub(r"\{(\w+)\}", fill, line) for line in body]) + "\n"


def run_bench(bench, stand_in, folder, vdd=VDD, **values):
    """Runs a bench deck on a stand-in cell and returns its figures, or raises BenchFailed."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = BENCHES / f"{bench}.sp"
    cell = STAND_INS / stand_in if stand_in else None
    (folder / "run.sp").write_text(write_deck(deck, cell, dict(values, vdd=vdd), MODELS.get(bench, ())))
    return read_figures(run_ngspice(folder), FIGURES[bench])


def run_ngspice(folder):
    """Runs folder/run.sp with the kit's .spiceinit on one thread; its output, or BenchFailed."""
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
    return output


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


# comparator noise

def preamp_noise_uv(gain, cap):
    """kT/C on each output, referred to the input by the gain."""
    return 1e6 * math.sqrt(2 * KT / cap) / gain


# Doubling the gain halves the figure.
@pytest.mark.parametrize("gain", [4, 8])
def test_noise_is_output_noise_over_gain(gain, tmp_path):
    figures = run_bench("comp_noise", "comp_preamp.spice", tmp_path, preamp_gain=gain, output_cap=10e-15)
    assert figures["noise_uV"] == pytest.approx(preamp_noise_uv(gain, 10e-15), rel=0.02)


@pytest.mark.parametrize("target", [345, 355])
def test_noise_either_side_of_limit(target, tmp_path):
    gain = 4
    cap = 2 * KT / (gain * target * 1e-6) ** 2
    figures = run_bench("comp_noise", "comp_preamp.spice", tmp_path, preamp_gain=gain, output_cap=cap)
    assert (figures["noise_uV"] > 350) == (target > 350)


def test_noise_dead_preamp_fails(tmp_path):
    with pytest.raises(BenchFailed):
        run_bench("comp_noise", "comp_preamp.spice", tmp_path, preamp_gain=0, output_cap=10e-15)


def test_noise_without_preamp_nodes_fails(tmp_path):
    with pytest.raises(BenchFailed):
        run_bench("comp_noise", "comp_clocked.spice", tmp_path, **clocked())


# comparator decision time

def clocked(rising=2e-9, falling=2e-9, offset=0, memory=0):
    return dict(delay_rising=rising, delay_falling=falling, input_offset=offset, input_memory=memory)


@pytest.fixture(scope="module")
def delay_deck_passes(tmp_path_factory):
    """A must-fail case proves nothing unless the deck passes a correct cell."""
    try:
        run_bench("comp_delay", "comp_clocked.spice", tmp_path_factory.mktemp("correct"), **clocked())
    except BenchFailed as error:
        pytest.fail(f"comp_delay fails a correct cell: {error}")


def expect_no_figure(stand_in, folder, **values):
    with pytest.raises(BenchFailed, match=FAILED_MEASURE):
        run_bench("comp_delay", stand_in, folder, **values)


@pytest.mark.parametrize("rising, falling", [(1.7e-9, 2.4e-9), (2.4e-9, 1.7e-9)])
def test_delay_picks_slower_decision(rising, falling, tmp_path):
    figures = run_bench("comp_delay", "comp_clocked.spice", tmp_path, **clocked(rising, falling))
    assert figures["tdec_ns"] == pytest.approx(2.4, abs=0.02)


@pytest.mark.parametrize("rising, falling", [(2.0e-9, 3.05e-9), (2.95e-9, 2.0e-9)])
def test_delay_either_side_of_limit(rising, falling, tmp_path):
    slower = 1e9 * max(rising, falling)
    figures = run_bench("comp_delay", "comp_clocked.spice", tmp_path, **clocked(rising, falling))
    assert figures["tdec_ns"] == pytest.approx(slower, abs=0.02)
    assert (figures["tdec_ns"] > 3.0) == (slower > 3.0)


# An offset of 1 mV outweighs the 0.6 mV input, and so does a memory of 1 mV towards the last
# decision, which is always of the other sign here.
@pytest.mark.parametrize("values", [
    pytest.param(clocked(offset=1e-3), id="wrong_at_minus"),
    pytest.param(clocked(offset=-1e-3), id="wrong_at_plus"),
    pytest.param(clocked(memory=1e-3), id="repeats_last"),
])
def test_delay_wrong_decision_fails(values, delay_deck_passes, tmp_path):
    expect_no_figure("comp_clocked.spice", tmp_path, **values)


def test_delay_stuck_outputs_fail(delay_deck_passes, tmp_path):
    expect_no_figure("comp_stuck.spice", tmp_path)


# COMP swings to the new decision, back, and only keeps it after the clock falls.
def test_delay_wrong_at_clock_fall_fails(delay_deck_passes, tmp_path):
    with pytest.raises(BenchFailed, match="divide"):
        run_bench("comp_delay", "comp_glitch.spice", tmp_path)


def test_delay_stuck_compb_fails(delay_deck_passes, tmp_path):
    with pytest.raises(BenchFailed, match="divide"):
        run_bench("comp_delay", "comp_compb_stuck.spice", tmp_path)


# comparator offset by bisection

# The stand-in decides 1 when INP - INN + input_offset > 0, so its threshold is -input_offset.
@pytest.mark.parametrize("offset", [2.345e-3, -7.89e-3, 0.99e-3, -1.01e-3])
def test_offset_finds_threshold_within_resolution(offset, tmp_path):
    figures = run_bench("comp_offset", "comp_clocked.spice", tmp_path, **clocked(1e-9, 1e-9, offset=offset))
    assert figures["offset_mV"] == pytest.approx(-1e3 * offset, abs=0.02)
    assert figures["bracket_uV"] < 50


def test_offset_stops_at_its_count(tmp_path):
    figures = run_bench("comp_offset", "comp_clocked.spice", tmp_path, **clocked(1e-9, 1e-9, offset=0.5e-3))
    assert figures["halvings"] == 10
    assert figures["bracket_uV"] == pytest.approx(40000 / 2**10, rel=1e-3)
    # two trials at the bracket's ends and one for each halving
    output = (tmp_path / "run.log").read_text()
    assert len(re.findall(r"(?m)^comp_end\s*=", output)) == 12


# A threshold outside the 40 mV bracket leaves the same decision at both ends.
@pytest.mark.parametrize("offset", [25e-3, -25e-3])
def test_offset_refuses_bracket_without_threshold(offset, tmp_path):
    with pytest.raises(BenchFailed, match="divide"):
        run_bench("comp_offset", "comp_clocked.spice", tmp_path, **clocked(1e-9, 1e-9, offset=offset))


def test_offset_stuck_outputs_fail(tmp_path):
    with pytest.raises(BenchFailed, match="divide"):
        run_bench("comp_offset", "comp_stuck.spice", tmp_path)


# A decision slower than the 2.9 ns that the bench waits reads the output of no decision.
def test_offset_undecided_trial_fails(tmp_path):
    with pytest.raises(BenchFailed, match="divide"):
        run_bench("comp_offset", "comp_clocked.spice", tmp_path, **clocked(3.5e-9, 3.5e-9, offset=1e-3))


# comparator noise check: decisions under trnoise, fitted by rusca.bench.probit

NOISY = dict(preamp_gain=4, output_cap=10e-15, decision_delay=1e-9)


def noise_tran(folder, **values):
    figures = run_bench("comp_noise_tran", "comp_noisy.spice", folder, **dict(NOISY, **values))
    sigma, points = probit.read_log((folder / "run.log").read_text())
    return figures, sigma, points


def test_noise_tran_sigma_is_the_noise_figure(tmp_path):
    figures, sigma, points = noise_tran(tmp_path, input_offset=0)
    # the stand-in's .noise figure: sqrt(2 kT / C) over the gain
    assert figures["noise_uV"] == pytest.approx(preamp_noise_uv(4, 10e-15), rel=0.02)
    assert sigma == pytest.approx(figures["noise_uV"], rel=1e-4)
    assert [point.total for point in points] == [200, 200, 200]
    # The stand-in samples the trnoise value at the clock edge, so the fitted sigma is the trnoise rms.
    # 600 decisions fit sigma to about 8 %, so 25 % is three of those.
    assert probit.fit(points).sigma / sigma == pytest.approx(1.0, abs=0.25)
    assert probit.main([str(tmp_path / "run.log")]) == 0


def test_noise_tran_offset_shows_in_the_fit(tmp_path):
    _, sigma, points = noise_tran(tmp_path, input_offset=-100e-6)
    assert probit.fit(points).mean == pytest.approx(100.0, abs=0.3 * sigma)


# An offset of ten sigma leaves every decision the same, so sigma is undecided.
def test_noise_tran_without_spread_fails(tmp_path):
    _, _, points = noise_tran(tmp_path, input_offset=10 * preamp_noise_uv(4, 10e-15) * 1e-6)
    assert all(point.ones == point.total for point in points)
    with pytest.raises(probit.ProbitError, match="undecided"):
        probit.fit(points)
    assert probit.main([str(tmp_path / "run.log")]) == 1


# settling and hold of the core's CDAC

UNIT_OHM = 10e3
UNIT_F = 2e-15
SIDE_F = 1024 * UNIT_F
B4_UNITS = 16
LSB = 2 * VDD / 1024

# the benches' resistor in each input, and the stand-in's top-plate switch
SOURCE_OHM = 50
TOP_OHM = 1


def feed_ohm(net, deck="settle.sp"):
    """The drawn feed's resistance that the deck adds to a source, from its .param line."""
    match = re.search(rf"^\.param rfeed_{net} = ([0-9.]+)$", (BENCHES / deck).read_text(), re.MULTILINE)
    assert match, f"{deck} has no rfeed_{net}"
    return float(match[1])

# SAMPLE's rise to SAMPLE_TOP's fall, both at VDD/2, is the window less the 0.3 ns lead
SAMPLED_S = 15.38e-9 - 0.3e-9

# SAMPLE rises at START_S, and from the first trial's read to the return's are ten cycles
START_S = 3e-9
CYCLE_S = 7.69e-9
HELD_S = 10 * CYCLE_S


def core(b4_ohm=UNIT_OHM / B4_UNITS, b4_weak_ohm=None, leak_p=0, leak_n=0, kick_f=0, kick_a=0):
    """Values for core_ideal.spice. B4's gate has b4_weak_ohm on the way to mid-scale and b4_ohm beyond."""
    return dict(unit_ohm=UNIT_OHM, b4_strong_ohm=b4_ohm, b4_weak_ohm=b4_weak_ohm or b4_ohm,
                top_ohm=TOP_OHM, leak_p=leak_p, leak_n=leak_n, kick_f=kick_f, kick_a=kick_a)


def settle_error_lsb(ohm, step):
    """B4's charge error on both sides after a step of step * VDD, where B4 settles through ohm.

    Each side's input resistor is the bench's 50 Ohm and its drawn feed, so the sides differ a little;
    the error is the mean of the two sides' own."""
    group = B4_UNITS * UNIT_F
    error = 0.0
    for net in ("vinp", "vinn"):
        source = SOURCE_OHM + feed_ohm(net)
        tau = (ohm + source + TOP_OHM) * group
        # The input resistor and the top switch carry the rest of the side's charge too. That holds B4
        # back at the start and leaves the other plates off by B4's current at the end, each adding about
        # (R_source + R_top) C_rest / tau, 4.7 % at 0.5 LSB with 50 Ohm.
        shared = 2 * (source + TOP_OHM) * (SIDE_F - group) / tau
        error += B4_UNITS * step * math.exp(-SAMPLED_S / tau) * (1 + shared) / 2
    return error


def drift_lsb(leak):
    return leak * HELD_S / SIDE_F / LSB


def leak_for(drift):
    return drift * LSB * SIDE_F / HELD_S


# B4 at 133 kOhm and 135 kOhm, about 0.49 and 0.51 LSB at full scale
@pytest.mark.parametrize("ohm", [133e3, 135e3])
def test_settle_either_side_of_limit(ohm, tmp_path):
    figures = run_bench("settle", "core_ideal.spice", tmp_path, **core(ohm))
    full_scale = settle_error_lsb(ohm, 1.0)
    assert figures["error_fs_lsb"] == pytest.approx(full_scale, rel=0.01)
    assert figures["error_mid_lsb"] == pytest.approx(settle_error_lsb(ohm, 0.5), rel=0.01)
    assert figures["error_lsb"] == figures["error_fs_lsb"]
    assert (figures["error_lsb"] > 0.5) == (full_scale > 0.5)


# A gate that is weak only on the way to mid-scale settles the full-scale step at full strength from
# 3/4 of the way on, so the mid-scale step is the worse one.
@pytest.mark.parametrize("values, full_scale, worse", [
    pytest.param(core(150e3), settle_error_lsb(150e3, 1.0), "error_fs_lsb", id="full_scale"),
    pytest.param(core(b4_weak_ohm=170e3), 0.0, "error_mid_lsb", id="mid_scale"),
])
def test_settle_picks_worse_step(values, full_scale, worse, tmp_path):
    figures = run_bench("settle", "core_ideal.spice", tmp_path, **values)
    assert figures["error_fs_lsb"] == pytest.approx(full_scale, rel=0.01, abs=0.001)
    mid_scale = settle_error_lsb(values["b4_weak_ohm"], 0.5)
    assert figures["error_mid_lsb"] == pytest.approx(mid_scale, rel=0.01)
    assert figures["error_lsb"] == figures[worse]


@pytest.mark.parametrize("stand_in", ["core_no_bpd.spice", "core_no_topp.spice"])
def test_settle_missing_node_fails(stand_in, tmp_path):
    with pytest.raises(BenchFailed, match="reported an error"):
        run_bench("settle", stand_in, tmp_path, **core())


@pytest.mark.parametrize("drift", [0.48, 0.52])
def test_hold_either_side_of_limit(drift, tmp_path):
    leak_p, leak_n = leak_for(drift), leak_for(drift / 2)
    figures = run_bench("hold", "core_ideal.spice", tmp_path, **core(leak_p=leak_p, leak_n=leak_n))
    # the P leak lifts TOPP, and TOPN - TOPP falls
    assert figures["drift_pos_lsb"] == pytest.approx(-drift_lsb(leak_p), rel=0.01)
    assert figures["drift_neg_lsb"] == pytest.approx(drift_lsb(leak_n), rel=0.01)
    assert figures["drift_lsb"] == pytest.approx(drift, rel=0.01)
    assert (figures["drift_lsb"] > 0.5) == (drift > 0.5)


@pytest.mark.parametrize("leak_p, leak_n, worse", [
    (30e-9, 20e-9, "drift_pos_lsb"),
    (20e-9, 30e-9, "drift_neg_lsb"),
])
def test_hold_picks_worse_polarity(leak_p, leak_n, worse, tmp_path):
    figures = run_bench("hold", "core_ideal.spice", tmp_path, **core(leak_p=leak_p, leak_n=leak_n))
    assert figures["drift_lsb"] == abs(figures[worse])
    assert figures["drift_lsb"] == pytest.approx(drift_lsb(30e-9), rel=0.01)


# The stand-in's comparator kicks the P top plate through 20 fF from CLK_COMP, about 5 LSB, and gives it
# back when the clock falls. Reads taken at the same phase with the clock low leave that out, and count
# only the charge that kick_a draws in the ten high half-cycles between them. At ngspice's default
# reltol the kicks leave up to 0.1 mV (0.03 LSB) of error on the plates, which is gone at reltol=1e-5.
@pytest.mark.parametrize("kick_a", [0, 50e-9])
def test_hold_reads_with_comparator_in_reset(kick_a, tmp_path):
    kick_f = 20e-15
    figures = run_bench("hold", "core_ideal.spice", tmp_path, **core(kick_f=kick_f, kick_a=kick_a))
    plate_f = SIDE_F + kick_f
    # TOPN at VDD, and TOPP falls VDD/2 from VCM, shared with the kick capacitor
    first = VDD / 2 + VDD / 2 * SIDE_F / plate_f
    assert figures["first_pos_v"] == pytest.approx(first, abs=2e-4)
    assert figures["first_neg_v"] == pytest.approx(-first, abs=2e-4)
    left = kick_a * 10 * CYCLE_S / 2 / plate_f / LSB
    assert figures["drift_pos_lsb"] == pytest.approx(left, abs=0.03)
    assert figures["drift_neg_lsb"] == pytest.approx(left, abs=0.03)


# CLK_COMP is low in the two sampling cycles and in the first half of every later one, and high in the
# second half of the ten trials and the return; settle keeps it low. IBIAS gets 10 uA into 60 kOhm.
@pytest.mark.parametrize("bench, raw, high", [
    ("settle", "settle_1.raw", []),
    ("hold", "hold_1.raw", list(range(3, 14))),
])
def test_core_clock_and_bias(bench, raw, high, tmp_path):
    run_bench(bench, "core_ideal.spice", tmp_path, **core())
    plot = read_raw(tmp_path / raw)[0]
    columns = plot.voltages()
    time = plot.values[:, 0]
    clock, bias = plot.values[:, columns["clk_comp"]], plot.values[:, columns["ibias"]]
    cycles = round((time[-1] - START_S) / CYCLE_S)
    assert cycles == max(high, default=2)
    for cycle in range(1, cycles + 1):
        begin = START_S + (cycle - 1) * CYCLE_S
        assert np.interp(begin + CYCLE_S / 4, time, clock) == pytest.approx(0, abs=1e-6)
        expected = VDD if cycle in high else 0
        assert np.interp(begin + 3 * CYCLE_S / 4, time, clock) == pytest.approx(expected, abs=1e-6)
    assert bias[-1] == pytest.approx(10e-6 * 60e3, rel=1e-3)


def test_hold_without_top_plate_fails(tmp_path):
    with pytest.raises(BenchFailed, match=FAILED_MEASURE):
        run_bench("hold", "core_no_topp.spice", tmp_path, **core(leak_p=20e-9))


# bit trials on the core

# the stand-in's driver for one unit
DRIVER_UNIT_OHM = 10e3

# D's or SAMPLE's edge to CLK_COMP's rise, both at the core's pins
TRIAL_S = CYCLE_S / 2


def slow(b4_ohm=None, b6_ohm=None, kick_a=0):
    """Values for core_slow_drivers.spice, with B4's and B6's whole drivers at b4_ohm and b6_ohm."""
    values = core(kick_a=kick_a)
    for group, ohm in ((4, b4_ohm), (6, b6_ohm)):
        values[f"b{group}_extra_ohm"] = ohm - DRIVER_UNIT_OHM / 2**group if ohm else 0
    return values


def bottom_levels(bit):
    """P bottom plates of B9 to B0 and the dummy before and after bit's trial, as fractions of VDD.

    The MSB's trial starts from the sampled input, which sits at mid-scale in its run."""
    groups = range(9, -1, -1)
    before = [0.5] * 11 if bit == 9 else [float(group == bit + 1) for group in groups] + [0.0]
    after = [float(group == bit) for group in groups] + [0.0]
    return before, after


def trial_error_lsb(group, ohm, bit):
    """TOPN - TOPP at the read in bit's trial less its settled value, in LSB, with group's driver at ohm.

    The other drivers settle in 20 ps, and together they act as one branch of the remaining units driven
    to their mean level. With the top plate floating, group and rest form one series loop with a single
    time constant, and the loop sees the group's step less the rest's mean step. The P plate then lags
    its final level by that step times exp(-t / tau) times (C_group / C_side - R_rest / (R + R_rest)),
    since the loop current through the rest's drivers lifts their plates and the top plate with them.
    The N side mirrors the P side, so TOPN - TOPP lags by twice as much, the other way. A P group that
    rises leaves TOPP low and TOPN high at the read, and the error comes out positive."""
    units = [2**index for index in range(9, -1, -1)] + [1]
    before, after = bottom_levels(bit)
    steps = [late - early for early, late in zip(before, after)]
    size = 2**group
    rest = 1024 - size
    own = steps[9 - group]
    rest_step = (sum(count * step for count, step in zip(units, steps)) - size * own) / rest
    rest_ohm = DRIVER_UNIT_OHM / rest
    tau = (ohm + rest_ohm) * UNIT_F * size * rest / 1024
    share = size / 1024 - rest_ohm / (ohm + rest_ohm)
    return 1024 * (own - rest_step) * share * math.exp(-TRIAL_S / tau)


def trial_reads(folder):
    """Each bit's at_edge and settled in volts, from the run's log."""
    log = (folder / "run.log").read_text()
    reads = re.findall(r"(?m)^at_edge\s*=\s*(\S+)\s*\nsettled\s*=\s*(\S+)\s*\nerror_b(\d)_lsb", log)
    return {int(bit): (float(at_edge), float(settled)) for at_edge, settled, bit in reads}


# B4's driver at 34.9 kOhm and 35.3 kOhm, about 0.49 and 0.51 LSB in its own trial
@pytest.mark.parametrize("ohm", [34.9e3, 35.3e3])
def test_trial_either_side_of_limit(ohm, tmp_path):
    figures = run_bench("trial_settling", "core_slow_drivers.spice", tmp_path, **slow(b4_ohm=ohm))
    own = trial_error_lsb(4, ohm, 4)
    assert figures["error_b4_lsb"] == pytest.approx(own, rel=0.01)
    assert figures["error_lsb"] == figures["error_b4_lsb"]
    assert (figures["error_lsb"] > 0.5) == (own > 0.5)

    # D and SAMPLE fall through the buffers about 6 ps later than they rise, and a falling edge leaves
    # less time to settle. That shows in B3's trial, where B4 falls, and in the MSB's. In the others B4
    # only follows the plate between a falling group and a rising one half its size, so the late edge
    # counts twice and the figures come out up to 2.5 % above the hand ones.
    for bit in (9, 8, 7, 6, 5, 3, 2, 1, 0):
        hand = trial_error_lsb(4, ohm, bit)
        assert figures[f"error_b{bit}_lsb"] == pytest.approx(hand, rel=0.03, abs=1e-4)

    # each trial's pattern leaves the plates level
    reads = trial_reads(tmp_path)
    assert sorted(reads) == list(range(10))
    assert all(abs(settled) < 0.01 * LSB for _, settled in reads.values())


# B4 and B6 at about 2 LSB and 1 LSB in their own trials, then the other way round. Each slow group
# sits in the other's return path and moves its figure by a few per cent.
@pytest.mark.parametrize("b4_ohm, b6_ohm, worse", [
    (58.1e3, 7.51e3, 4),
    (43.8e3, 8.96e3, 6),
])
def test_trial_picks_worst_bit(b4_ohm, b6_ohm, worse, tmp_path):
    figures = run_bench("trial_settling", "core_slow_drivers.spice", tmp_path, **slow(b4_ohm, b6_ohm))
    errors = [figures[f"error_b{bit}_lsb"] for bit in range(10)]
    assert figures["error_lsb"] == max(abs(error) for error in errors)
    assert figures["error_lsb"] == abs(figures[f"error_b{worse}_lsb"])
    ohm = b4_ohm if worse == 4 else b6_ohm
    assert figures["error_lsb"] == pytest.approx(trial_error_lsb(worse, ohm, worse), rel=0.1)


# The stand-in's comparator draws kick_a from TOPP while CLK_COMP is high, so each read carries the
# charge of the high half-cycles before it, and the two between the reads land in every error. B4's
# driver at 10 kOhm gives it a time constant of 0.32 ns, twelve of them before its read.
def test_trial_read_times(tmp_path):
    kick_a = 1e-6
    figures = run_bench("trial_settling", "core_slow_drivers.spice", tmp_path, **slow(10e3, kick_a=kick_a))
    half = kick_a * TRIAL_S / SIDE_F
    reads = trial_reads(tmp_path)
    assert sorted(reads) == list(range(10))

    # the MSB at CLK_COMP's first rise, in cycle 3, and the others at its second, in cycle 4
    for bit, (at_edge, settled) in reads.items():
        first = 0 if bit == 9 else 1
        assert at_edge / half == pytest.approx(first, abs=0.03)
        assert settled / half == pytest.approx(first + 2, abs=0.03)

    errors = [figures[f"error_b{bit}_lsb"] for bit in range(10)]
    assert max(errors) - min(errors) < 1e-3
    assert figures["error_lsb"] == pytest.approx(2 * half / LSB, rel=0.01)


# The deck reads only TOPP and TOPN. core_no_bpd.spice is core_ideal.spice with the dummy's plate
# renamed, and here it gives core_ideal.spice's figures.
@pytest.mark.parametrize("stand_in", ["core_no_topp.spice", "core_no_topn.spice"])
def test_trial_without_top_plate_fails(stand_in, tmp_path):
    with pytest.raises(BenchFailed, match="reported an error"):
        run_bench("trial_settling", stand_in, tmp_path, **core())
    output = (tmp_path / "run.log").read_text()
    assert not re.search(r"(?m)^error_lsb\s*=", output)


# a run in which a step failed must print no worst figure, not a worst of the steps that remain
@pytest.mark.parametrize("bench, stand_in", [
    ("settle", "core_no_bpd.spice"),
    ("hold", "core_no_topp.spice"),
    ("trial_settling", "core_clock_held.spice"),
])
def test_core_failed_run_prints_no_figure(bench, stand_in, tmp_path):
    with pytest.raises(BenchFailed):
        run_bench(bench, stand_in, tmp_path, **core())
    output = (tmp_path / "run.log").read_text()
    assert not re.search(rf"(?m)^{FIGURES[bench][0]}\s*=\s*[-+0-9.eE]+\s*$", output)


GOOD_RUNS = {
    "tg_ron_unit": ("ron_worst_low.spice", {}),
    "comp_noise": ("comp_preamp.spice", dict(preamp_gain=4, output_cap=10e-15)),
    "comp_delay": ("comp_clocked.spice", clocked()),
    "comp_offset": ("comp_clocked.spice", clocked(1e-9, 1e-9, offset=1e-3)),
    "settle": ("core_ideal.spice", core(135e3)),
    "hold": ("core_ideal.spice", core(leak_p=20e-9, leak_n=10e-9)),
    "trial_settling": ("core_ideal.spice", core()),
}


@pytest.mark.parametrize("garble", [
    lambda text, figures: re.sub(rf"(?m)^{figures[-1]}\s*=.*\n", "", text),
    lambda text, figures: re.sub(rf"(?m)^({figures[0]}\s*=\s*)\S+", r"\1nan", text),
    lambda text, figures: text + f"Error: measure {figures[0]} failed\n",
])
@pytest.mark.parametrize("bench", [
    "comp_noise",
    "comp_delay",
    "comp_offset",
    "tg_ron_unit",
    "settle",
    "hold",
    "trial_settling",
])
def test_garbled_output_fails(bench, garble, tmp_path):
    stand_in, values = GOOD_RUNS[bench]
    run_bench(bench, stand_in, tmp_path, **values)
    output = (tmp_path / "run.log").read_text()
    garbled = garble(output, FIGURES[bench])
    assert garbled != output
    with pytest.raises(BenchFailed):
        read_figures(garbled, FIGURES[bench])
