"""Cells of the charge-pump PLL."""
