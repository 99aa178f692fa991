"""Blocks of the SAR core, each built from the primitives: blocks.comparator(g), blocks.cdac(g, array=...)."""

from .cdac import Sizes as CdacSizes
from .cdac import cdac
from .comparator import Sizes, comparator

__all__ = ["CdacSizes", "Sizes", "cdac", "comparator"]
