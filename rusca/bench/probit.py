"""Probit fit of a comparator's decisions: the input-referred decision sigma from fractions of ones.

A comparator with Gaussian input-referred noise of sigma s and offset m decides 1 at input x with
probability Phi((x - m) / s). Given the count of ones out of a count of decisions at each of a few
static inputs, the maximum-likelihood fit gives m and s. The likelihood has no finite maximum when the
inputs with some ones all lie at or above those with some zeros (every fraction 0 or 1, or a lone
input between them), so sigma is then undecided and the fit fails.

As the post script of benches/comp_noise_tran.sp it reads the deck's run.log in $SIGNOFF_DIR and prints
the fitted sigma over the deck's .noise figure:

    python -m rusca.bench.probit [run.log]
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

NORMAL = NormalDist()


class ProbitError(ValueError):
    """The decisions cannot give a sigma: undecided, garbled or missing."""


@dataclass(frozen=True)
class Point:
    """Decisions at one static input: `ones` of `total` were 1."""
    input: float
    ones: int
    total: int


@dataclass(frozen=True)
class Fit:
    mean: float
    sigma: float
    iterations: int


def _check(points):
    points = list(points)
    if not points:
        raise ProbitError("no inputs to fit")
    for point in points:
        if not math.isfinite(point.input):
            raise ProbitError(f"input {point.input!r} is not a finite number")
        if isinstance(point.total, bool) or not isinstance(point.total, int) or point.total < 1:
            raise ProbitError(f"count of decisions {point.total!r} at input {point.input} is not a whole number above 0")
        if isinstance(point.ones, bool) or not isinstance(point.ones, int) or not 0 <= point.ones <= point.total:
            raise ProbitError(f"count of ones {point.ones!r} at input {point.input} is not between 0 and {point.total}")
    if len({point.input for point in points}) < 2:
        raise ProbitError("the fit needs at least two different inputs")
    return points


def _separated(points):
    """True when no finite fit exists: ones and zeros overlap over no more than one input."""
    with_ones = [point.input for point in points if point.ones > 0]
    with_zeros = [point.input for point in points if point.ones < point.total]
    if not with_ones or not with_zeros:
        return True
    rising = min(with_ones) >= max(with_zeros)
    falling = max(with_ones) <= min(with_zeros)
    return rising or falling


def _tails(eta):
    """Phi(eta) and 1 - Phi(eta), each accurate in its own tail."""
    return 0.5 * math.erfc(-eta / math.sqrt(2)), 0.5 * math.erfc(eta / math.sqrt(2))


def _likelihood(points, a, b):
    total = 0.0
    for point in points:
        upper, lower = _tails(a + b * point.input)
        if (point.ones and upper <= 0) or (point.ones < point.total and lower <= 0):
            return -math.inf
        total += point.ones * math.log(upper) if point.ones else 0.0
        total += (point.total - point.ones) * math.log(lower) if point.ones < point.total else 0.0
    return total


def fit(points, iterations=100, tolerance=1e-12):
    """Maximum-likelihood mean and sigma of Phi((x - mean) / sigma) for the points, in their unit.

    Fisher scoring on eta = a + b x, with the step halved while the likelihood falls. The points may be
    listed in any order. Raises ProbitError when sigma is undecided or the decisions fall as the input
    rises.
    """
    points = _check(points)
    if _separated(points):
        raise ProbitError("sigma is undecided: the inputs with ones and those with zeros do not overlap "
                          "(every fraction is 0 or 1, or only one input has both)")

    # start from a weighted straight line through the probits of the fractions, pulled off 0 and 1
    sums = [0.0] * 5
    for point in points:
        fraction = (point.ones + 0.5) / (point.total + 1)
        z = NORMAL.inv_cdf(fraction)
        weight = point.total * NORMAL.pdf(z) ** 2 / (fraction * (1 - fraction))
        for index, value in enumerate((1, point.input, point.input ** 2, z, z * point.input)):
            sums[index] += weight * value
    weights, sx, sxx, sz, sxz = sums
    spread = weights * sxx - sx * sx
    b = (weights * sxz - sx * sz) / spread
    a = (sz - b * sx) / weights

    current = _likelihood(points, a, b)
    for count in range(1, iterations + 1):
        score_a = score_b = info_aa = info_ab = info_bb = 0.0
        for point in points:
            eta = a + b * point.input
            upper, lower = _tails(eta)
            density = NORMAL.pdf(eta)
            variance = max(upper * lower, 1e-300)
            residual = (point.ones - point.total * upper) * density / variance
            weight = point.total * density ** 2 / variance
            score_a += residual
            score_b += residual * point.input
            info_aa += weight
            info_ab += weight * point.input
            info_bb += weight * point.input ** 2
        determinant = info_aa * info_bb - info_ab ** 2
        if not determinant > 0:
            raise ProbitError("the fit's information matrix is singular; sigma is undecided")
        step_a = (info_bb * score_a - info_ab * score_b) / determinant
        step_b = (info_aa * score_b - info_ab * score_a) / determinant
        scale = 1.0
        while True:
            trial = _likelihood(points, a + scale * step_a, b + scale * step_b)
            if trial >= current or scale < 1e-6:
                break
            scale /= 2
        a, b = a + scale * step_a, b + scale * step_b
        current = _likelihood(points, a, b)
        if abs(scale * step_a) <= tolerance * (1 + abs(a)) and abs(scale * step_b) <= tolerance * (1 + abs(b)):
            break
    else:
        raise ProbitError(f"the fit did not converge in {iterations} iterations; sigma is undecided")

    if not b > 0:
        raise ProbitError("the decisions fall as the input rises: the comparator's sense is reversed")
    return Fit(mean=-a / b, sigma=1 / b, iterations=count)


HEADER = re.compile(r"^probit inputs (\d+) decisions (\d+) sigma_uV (\S+)\s*$")
DECISION = re.compile(r"^decision (-1|0|1) ([01]) ([01])\s*$")


def read_log(text):
    """The .noise sigma in uV and the points of a comp_noise_tran run.log.

    The deck prints one header, "probit inputs 3 decisions N sigma_uV S", and a line "decision SCALE ONE
    ZERO" for each decision at input SCALE x S. ONE and ZERO are 1 when COMP, or COMPB, ended high with
    the other output low; a decision with neither is undecided and fails the read, as does any line that
    begins with "probit" or "decision" and does not parse, a missing header, or a count other than the
    header's at any input.
    """
    headers = []
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("probit"):
            match = HEADER.match(stripped)
            if match is None:
                raise ProbitError(f"line {number}: garbled header {stripped!r}")
            headers.append(match)
        elif stripped.startswith("decision"):
            match = DECISION.match(stripped)
            if match is None:
                raise ProbitError(f"line {number}: garbled decision {stripped!r}")
            scale, one, zero = int(match.group(1)), int(match.group(2)), int(match.group(3))
            if one + zero != 1:
                raise ProbitError(f"line {number}: undecided, COMP and COMPB not at opposite rails")
            ones, total = counts.get(scale, (0, 0))
            counts[scale] = (ones + one, total + 1)
    if len(headers) != 1:
        raise ProbitError(f"expected one 'probit inputs' header, found {len(headers)}")
    inputs, decisions = int(headers[0].group(1)), int(headers[0].group(2))
    try:
        sigma = float(headers[0].group(3))
    except ValueError:
        raise ProbitError(f"the header's sigma {headers[0].group(3)!r} is not a number") from None
    if not (math.isfinite(sigma) and sigma > 0):
        raise ProbitError(f"the header's sigma {sigma} is not a positive number")
    if len(counts) != inputs:
        raise ProbitError(f"decisions at {len(counts)} inputs, the header names {inputs}")
    for scale, (ones, total) in sorted(counts.items()):
        if total != decisions:
            raise ProbitError(f"{total} decisions at input {scale} x sigma, the header names {decisions}")
    points = [Point(scale * sigma, ones, total) for scale, (ones, total) in sorted(counts.items())]
    return sigma, points


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python -m rusca.bench.probit [run.log]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("probit: no run.log named and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        text = path.read_text()
    except OSError as error:
        print(f"probit: cannot read {path}: {error}", file=sys.stderr)
        return 1
    try:
        sigma, points = read_log(text)
        result = fit(points)
    except ProbitError as error:
        print(f"probit: {path}: {error}", file=sys.stderr)
        return 1
    for point in points:
        print(f"input {point.input:.2f} uV: {point.ones} ones of {point.total}")
    print(f"sigma_fit_uV = {result.sigma:.2f}")
    print(f"offset_fit_uV = {result.mean:.2f}")
    print(f"sigma_ratio = {result.sigma / sigma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
