"""Blocks of the SAR core, each built from the primitives: blocks.comparator(g), blocks.cdac(g, array=...),
and the core that draws both as one cell, blocks.sar_core(g, cdac=array, comp="preamp_latch")."""

from .cdac import Sizes as CdacSizes
from .cdac import cdac
from .comparator import Sizes, comparator
from .sar_core import sar_core

__all__ = ["CdacSizes", "Sizes", "cdac", "comparator", "sar_core"]
