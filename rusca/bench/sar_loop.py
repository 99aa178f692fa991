"""Behavioural SAR search on the top-plate gains of both arrays, and the DNL and INL of its code edges.

The loop follows the plan's switching sequence. After sampling, the P array has its MSB group at VREFP and
every other group at VREFN, and the N array the complement. The comparator's positive input is TOPN, so a
1 keeps the trial. Each later trial raises its group on the P side and lowers it on the N side. The
comparator is ideal, so every figure here is the capacitors' alone.
"""

from dataclasses import dataclass

import numpy as np

from .weights import TOPS, group_names, group_net


class LoopError(ValueError):
    """The loop cannot give edges: a missing code at either end, or codes that go backwards."""


@dataclass(frozen=True)
class Linearity:
    edges: np.ndarray      # edges[k] is the input in volts where code k begins, k = 1 ... 2**bits - 1
    dnl: np.ndarray        # dnl[k] for codes 1 ... 2**bits - 2, in LSB; index 0 and the last are nan
    inl: np.ndarray        # inl[k] for codes 1 ... 2**bits - 1, endpoint fit, in LSB; index 0 is nan
    lsb: float             # volts, from the endpoints

    def worst_dnl(self):
        return worst(self.dnl)

    def worst_inl(self):
        return worst(self.inl)


def worst(values):
    """(code, value) of the largest |value|; the lower code wins a tie."""
    values = np.asarray(values, dtype=float)
    if not np.any(np.isfinite(values)):
        raise LoopError("no value to pick a worst from")
    code = int(np.nanargmax(np.abs(values)))
    return code, float(values[code])


def _plan(weights, vrefp, vrefn):
    """Top-plate difference TOPN - TOPP as offset + slope * input + sum of bit terms for D = 1."""
    bits = weights.bits
    span = vrefp - vrefn
    groups = group_names(bits)
    offset = slope = 0.0
    terms = np.zeros(bits)
    for sign, top in ((1.0, "N"), (-1.0, "P")):
        for side in TOPS:
            for group in groups:
                gain = sign * weights.gain(top, group_net(side, group))
                # level after sampling with every D low: P groups at VREFN, N groups at VREFP
                low = vrefn if side == "P" else vrefp
                offset += gain * low
                # the sampled input is VCM + x / 2 on the P side and VCM - x / 2 on the N side
                slope -= gain * (0.5 if side == "P" else -0.5)
                offset -= gain * (vrefp + vrefn) / 2
                if group != "BD":
                    bit = int(group[1:])
                    terms[bit] += gain * (span if side == "P" else -span)
    return offset, slope, terms


def convert(weights, inputs, vrefp=1.2, vrefn=0.0):
    """Codes of the differential inputs (volts, VINP - VINN)."""
    offset, slope, terms = _plan(weights, vrefp, vrefn)
    inputs = np.asarray(inputs, dtype=float)
    codes = np.zeros(inputs.shape, dtype=np.int64)
    level = np.full(inputs.shape, offset) + slope * inputs
    for bit in range(weights.bits - 1, -1, -1):
        trial = level + terms[bit]
        keep = trial > 0
        codes |= keep.astype(np.int64) << bit
        level = np.where(keep, trial, level)
    return codes


def ramp(bits, vrefp, vrefn, steps=64, margin=4):
    """Inputs of `steps` points an ideal LSB, `margin` LSB beyond full scale at each end."""
    lsb = 2 * (vrefp - vrefn) / 2**bits
    count = (2**bits + 2 * margin) * steps + 1
    return -(vrefp - vrefn) - margin * lsb + np.arange(count) * lsb / steps


def linearity(weights, vrefp=1.2, vrefn=0.0, steps=64):
    """Code edges on the ramp, then DNL and INL with an endpoint fit."""
    if not isinstance(steps, int) or steps < 1:
        raise LoopError(f"the ramp needs a whole number of points an LSB, not {steps!r}")
    top = 2**weights.bits - 1
    inputs = ramp(weights.bits, vrefp, vrefn, steps)
    codes = convert(weights, inputs, vrefp, vrefn)
    if np.any(np.diff(codes) < 0):
        raise LoopError("the codes go backwards along the ramp")
    if codes[0] != 0 or codes[-1] != top:
        raise LoopError(f"the ramp gives codes {codes[0]} to {codes[-1]}, not 0 to {top}")

    # code k begins at the first ramp point that converts to k or above
    edges = np.full(top + 1, np.nan)
    edges[1:] = inputs[np.searchsorted(codes, np.arange(1, top + 1), side="left")]
    lsb = (edges[top] - edges[1]) / (top - 1)
    if not lsb > 0:
        raise LoopError("the first and last code edges coincide")
    dnl = np.full(top + 1, np.nan)
    dnl[1:top] = np.diff(edges[1:]) / lsb - 1
    inl = np.full(top + 1, np.nan)
    inl[1:] = (edges[1:] - edges[1]) / lsb - np.arange(top)
    return Linearity(edges, dnl, inl, lsb)
