"""Probit fit of the comparator's decisions (rusca.bench.probit)."""

import math
import random
from statistics import NormalDist

import pytest

from rusca.bench import probit
from rusca.bench.probit import Point, ProbitError

NORMAL = NormalDist()


def exact(sigma, mean, inputs, total):
    """Points whose counts are the rounded expected ones at each input."""
    return [Point(x, round(total * NORMAL.cdf((x - mean) / sigma)), total) for x in inputs]


def test_recovers_a_known_sigma_from_fractions():
    points = exact(180.0, -12.0, [-180.0, 0.0, 180.0], 100000)
    result = probit.fit(points)
    assert result.sigma == pytest.approx(180.0, rel=0.05)
    assert result.mean == pytest.approx(-12.0, abs=5.0)


def test_recovers_sigma_from_sampled_decisions():
    # 200 Bernoulli decisions at each input, fixed seed: the fit's spread at this count is about 8 %
    generator = random.Random(7)
    sigma, mean = 250.0, 40.0
    points = []
    for x in (-250.0, 0.0, 250.0):
        chance = NORMAL.cdf((x - mean) / sigma)
        ones = sum(generator.random() < chance for _ in range(200))
        points.append(Point(x, ones, 200))
    result = probit.fit(points)
    assert result.sigma == pytest.approx(sigma, rel=0.25)


def test_hand_case_two_inputs():
    # 16 of 100 ones at -1 and 84 of 100 at +1: Phi^-1(0.84) = 0.994, so sigma = 1 / 0.994
    result = probit.fit([Point(-1.0, 16, 100), Point(1.0, 84, 100)])
    assert result.sigma == pytest.approx(1 / NORMAL.inv_cdf(0.84), rel=1e-6)
    assert result.mean == pytest.approx(0.0, abs=1e-9)


def test_same_sigma_in_either_order():
    points = [Point(-200.0, 31, 200), Point(0.0, 97, 200), Point(200.0, 170, 200)]
    forward = probit.fit(points)
    backward = probit.fit(list(reversed(points)))
    shuffled = probit.fit([points[1], points[2], points[0]])
    assert forward.sigma == pytest.approx(backward.sigma, rel=1e-9)
    assert forward.sigma == pytest.approx(shuffled.sigma, rel=1e-9)
    assert forward.mean == pytest.approx(backward.mean, rel=1e-9)


@pytest.mark.parametrize("counts", [(0, 0, 200), (0, 200, 200), (0, 0, 0), (200, 200, 200)])
def test_fractions_of_zero_or_one_everywhere_fail(counts):
    points = [Point(x, ones, 200) for x, ones in zip((-1.0, 0.0, 1.0), counts)]
    with pytest.raises(ProbitError, match="undecided"):
        probit.fit(points)


def test_one_mixed_input_between_pure_ones_is_undecided():
    # quasi-complete separation: the likelihood rises as sigma shrinks to zero
    with pytest.raises(ProbitError, match="undecided"):
        probit.fit([Point(-1.0, 0, 200), Point(0.0, 90, 200), Point(1.0, 200, 200)])


def test_reversed_sense_fails():
    with pytest.raises(ProbitError, match="reversed"):
        probit.fit([Point(-1.0, 170, 200), Point(0.0, 100, 200), Point(1.0, 30, 200)])


@pytest.mark.parametrize("points", [
    [],
    [Point(0.0, 50, 100), Point(0.0, 60, 100)],
    [Point(-1.0, 10, 100), Point(1.0, 101, 100)],
    [Point(-1.0, -1, 100), Point(1.0, 80, 100)],
    [Point(-1.0, 10, 0), Point(1.0, 0, 0)],
    [Point(math.nan, 10, 100), Point(1.0, 80, 100)],
    [Point(-1.0, 10.5, 100), Point(1.0, 80, 100)],
])
def test_bad_points_fail(points):
    with pytest.raises(ProbitError):
        probit.fit(points)


def log(counts, sigma="180.5", total=200, header=None):
    lines = ["some ngspice output", "noise_uV = 180.5",
             header if header is not None else f"probit inputs {len(counts)} decisions {total} sigma_uV {sigma}"]
    for scale, ones in counts.items():
        lines += [f"decision {scale} 1 0"] * ones + [f"decision {scale} 0 1"] * (total - ones)
    return "\n".join(lines) + "\n"


def test_reads_a_run_log():
    sigma, points = probit.read_log(log({-1: 30, 0: 101, 1: 168}))
    assert sigma == 180.5
    assert points == [Point(-180.5, 30, 200), Point(0.0, 101, 200), Point(180.5, 168, 200)]


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (log({-1: 30, 0: 101, 1: 168}, header="probit inputs three decisions 200 sigma_uV 1"), "garbled header"),
    (log({-1: 30, 0: 101, 1: 168}, sigma="nan"), "positive"),
    (log({-1: 30, 0: 101, 1: 168}, sigma="-4"), "positive"),
    (log({-1: 30, 0: 101, 1: 168}) + "decision 1 1\n", "garbled decision"),
    (log({-1: 30, 0: 101, 1: 168}) + "decision 2 1 0\n", "garbled decision"),
    (log({-1: 30, 0: 101, 1: 168}) + "decision 1 1 1\n", "undecided"),
    (log({-1: 30, 0: 101, 1: 168}) + "decision 1 0 0\n", "undecided"),
    (log({-1: 30, 0: 101, 1: 168}) + "decision 1 1 0\n", "201 decisions"),
    (log({-1: 30, 0: 101}).replace("inputs 2", "inputs 3"), "2 inputs"),
    (log({-1: 30, 0: 101, 1: 168}) * 2, "found 2"),
])
def test_garbled_or_missing_logs_fail(text, message):
    with pytest.raises(ProbitError, match=message):
        probit.read_log(text)


def test_main_prints_the_ratio(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log({-1: 32, 0: 100, 1: 168}, sigma="200"))
    assert probit.main([str(path)]) == 0
    out = capsys.readouterr().out
    ratio = float(out.split("sigma_ratio = ")[1])
    # 32 and 168 of 200 are Phi(-1) and Phi(1) to within a count, so the ratio is near 1
    assert ratio == pytest.approx(1.0, rel=0.03)


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log({-1: 32, 0: 100, 1: 168}, sigma="200"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert probit.main([]) == 0
    assert "sigma_ratio = " in capsys.readouterr().out


def test_main_fails_on_missing_or_undecided(tmp_path, monkeypatch):
    assert probit.main([str(tmp_path / "absent.log")]) == 1
    path = tmp_path / "run.log"
    path.write_text(log({-1: 0, 0: 0, 1: 200}))
    assert probit.main([str(path)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert probit.main([]) == 2
