"""Unit capacitor sizing for the capacitor DAC of a differential SAR ADC."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
MISMATCH_CARD = "capacitors_mod_mismatch.lib"
SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class UnitCapacitor:
    side_um: float
    area_um2: float
    cap_fF: float
    sigma_pct: float
    dnl_sigma_lsb: float
    bounds: dict
    binding: str
    array_noise_fF: float
    unit_noise_fF: float
    sigma_area_pct: float


def si_value(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg]?)\s*", str(text), re.IGNORECASE)
    if not match:
        raise SizingError(f"cannot read {text!r} as a number with an SI prefix")
    return float(match.group(1)) * SI_PREFIXES[match.group(2).lower()]


def subcircuit_lines(text, name):
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and keyword == ".ends":
            return lines
        if inside:
            lines.append(line.strip())
    if inside:
        raise SizingError(f"subcircuit {name} has no .ends")
    return None


def sigma_level(text):
    # The kit gates mismatch with mm_ok, and agauss divides by this argument, so we take the mm_ok=1 branch.
    compact = re.sub(r"\s+", "", text)
    if compact in ("(mm_ok!=1?0:1)", "mm_ok!=1?0:1"):
        return 1.0
    try:
        return float(compact)
    except ValueError:
        raise SizingError(f"cannot read the sigma level {text!r} of the agauss call") from None


def area_sigma_pct(model_card):
    """Relative sigma of a 1 um^2 cap_cmim in percent, read from the kit's mismatch card."""
    path = Path(model_card)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read mismatch model card {path}: {error}") from error

    body = subcircuit_lines(text, "cap_cmim")
    if body is None:
        raise SizingError(f"mismatch model card {path} has no cap_cmim subcircuit")

    # Parameter line
    params = [line for line in body if re.match(r"\.param\s+cap_carea_mm\s*=", line, re.IGNORECASE)]
    if len(params) != 1:
        raise SizingError(f"cap_cmim in {path} has {len(params)} cap_carea_mm parameter lines, expected one")
    match = re.fullmatch(
        r"\.param\s+cap_carea_mm\s*=\s*'\s*agauss\(\s*([^,()]+?)\s*,\s*([^,()]+?)\s*,\s*(.+?)\s*\)\s*'",
        params[0],
        re.IGNORECASE,
    )
    if not match:
        raise SizingError(f"cannot parse the cap_carea_mm line in {path}: {params[0]!r}")
    try:
        nominal = float(match.group(1))
        variation = float(match.group(2))
    except ValueError:
        raise SizingError(f"cannot parse the cap_carea_mm line in {path}: {params[0]!r}") from None
    level = sigma_level(match.group(3))
    if nominal != 1.0 or not variation > 0 or not level > 0 or not math.isfinite(variation / level):
        raise SizingError(f"unexpected agauss arguments in {path}: {params[0]!r}")

    # Area scaling
    # The card divides the deviation by sqrt(area in um^2); we rely on that form, so any other scale is an error.
    scales = [re.sub(r"\s+", "", found) for line in body for found in re.findall(r"scale\s*=\s*'([^']*)'", line, re.IGNORECASE)]
    if not scales or any(scale.lower() != "(1+(cap_carea_mm-1)/sqrt(l*w*1e12))" for scale in scales):
        raise SizingError(f"cap_cmim in {path} does not scale by (1+(cap_carea_mm-1)/sqrt(l*w*1e12))")

    return 100.0 * variation / level


def unit_cap_fF(side_um, area_fF_um2, perimeter_fF_um):
    return area_fF_um2 * side_um**2 + perimeter_fF_um * 4 * side_um


def unit_capacitor(kit="sg13g2", bits=10, vref=1.2, temp_c=125.0, dnl_limit_lsb=0.8, sigmas=4.0, model_card=None):
    # rusca.tech pulls in laygo2, which the dnl bench reading the card alone does not need
    from rusca.tech import kit as kits

    card = kits.model_path(kit, MISMATCH_CARD) if model_card is None else Path(model_card)
    if bits < 1 or vref <= 0 or dnl_limit_lsb <= 0 or sigmas <= 0 or temp_c <= -273.15:
        raise SizingError(f"bad sizing inputs bits={bits} vref={vref} temp_c={temp_c} dnl_limit_lsb={dnl_limit_lsb} sigmas={sigmas}")

    # Kit values
    area_fF_um2 = si_value(kits.rule(kit, "cmim_caspec")) * 1e3
    perimeter_fF_um = si_value(kits.rule(kit, "cmim_cpspec")) * 1e9
    min_width = kits.rule(kit, "Mim_a")
    min_area = kits.rule(kit, "Mim_f")
    grid = kits.rule(kit, "grid")
    sigma_area_pct = area_sigma_pct(card)

    # Noise bound
    # As in "10-Bit, 1 GS/s Time-Interleaved SAR ADC", section 3.2, differential sampling puts 2kT/C next to
    # LSB^2/12 and the sum must stay under LSB^2/4, so each array needs C > 12kT/LSB^2.
    units = 2**bits
    lsb = 2 * vref / units
    array_fF = 12 * BOLTZMANN * (temp_c + 273.15) / lsb**2 * 1e15
    unit_fF = array_fF / units
    noise_side = (-4 * perimeter_fF_um + math.sqrt((4 * perimeter_fF_um) ** 2 + 4 * area_fF_um2 * unit_fF)) / (2 * area_fF_um2)

    # Matching bound
    dnl_gain = math.sqrt(units - 1) / math.sqrt(2)
    sigma_max_pct = 100 * dnl_limit_lsb / (sigmas * dnl_gain)
    bounds = {
        "noise": noise_side**2,
        "matching": (sigma_area_pct / sigma_max_pct) ** 2,
        "layout": max(min_width**2, min_area),
    }

    # Side on two grid steps
    # The side is an even number of grid steps, because the cmim PCell centres its TopVia1 on the unit and an
    # odd side would put the via half a step off the grid. A small slack keeps a bound that lands on a step there.
    step = 2 * grid
    needed = max(math.sqrt(max(bounds.values())), min_width)
    steps = math.ceil(needed / step - 1e-9)
    side = round(steps * step, 6)
    binding = max(bounds, key=bounds.get)

    sigma_pct = sigma_area_pct / side
    return UnitCapacitor(
        side_um=side,
        area_um2=side**2,
        cap_fF=unit_cap_fF(side, area_fF_um2, perimeter_fF_um),
        sigma_pct=sigma_pct,
        dnl_sigma_lsb=sigma_pct / 100 * dnl_gain,
        bounds=bounds,
        binding=binding,
        array_noise_fF=array_fF,
        unit_noise_fF=unit_fF,
        sigma_area_pct=sigma_area_pct,
    )
