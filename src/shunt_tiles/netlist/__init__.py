"""Schematic netlists of the tiles and the driver, written with Hdl21."""
