"""Blocks of the SAR core, each built from the primitives: blocks.comparator(g)."""

from .comparator import Sizes, comparator

__all__ = ["Sizes", "comparator"]
