"""Layouts: dcvs cells (see fustr/layouts.py for the row plan)."""
from .layout import Cell
from .layouts import Y_NB, Y_PT, _dev, _gate_pin, _rails

SITES = {}
DRAW = {}
