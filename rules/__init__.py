# ============================================================================
# __init__.py          layout rule measurements on a GDS file
# ============================================================================

import os
from dataclasses import dataclass, field

import klayout.db

# SG13G2 drawing layers, as in the kit's layer properties file
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class RulesError(Exception):
    """A rule that cannot be measured on its layout."""


@dataclass
class Violation:
    distance: float | None  # um, None where there is nothing to measure to
    where: str


@dataclass
class Result:
    name: str
    limit: float            # um
    value: float | None     # um, the worst distance or least space found
    meaning: str
    violations: list[Violation] = field(default_factory=list)
    error: str | None = None

    def line(self):
        """The result as 'name = value' with its limit."""
        if self.error:
            return f"{self.name} = not run ({self.error})"
        if self.value is None:
            return f"{self.name} = none ({self.meaning})"
        if self.value == float("inf"):
            return f"{self.name} = inf um (limit {self.limit:.3f} um, {self.meaning})"
        return f"{self.name} = {self.value:.3f} um (limit {self.limit:.3f} um, {self.meaning})"


class Sheet:
    """Flattened layers of one top cell, in database units."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self._regions = {}

    def region(self, name):
        """Merged flat shapes of a kit layer, empty when the layer is absent."""
        if name not in self._regions:
            index = self.layout.find_layer(*LAYERS[name])
            if index is None:
                region = klayout.db.Region()
            else:
                region = klayout.db.Region(self.cell.begin_shapes_rec(index))
            region.merge()
            self._regions[name] = region
        return self._regions[name]

    def units(self, microns):
        """Database units of a length in um."""
        return int(round(microns / self.dbu))

    def microns(self, units):
        return units * self.dbu

    def box_text(self, box):
        """A box in um as (left, bottom; right, top)."""
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}; "
                f"{box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")


def read(path, cell_name=None):
    """A Sheet of the GDS file's top cell, or of the named cell."""
    if not os.path.exists(path):
        raise RulesError(f"{path}: no such file")
    if not os.path.isfile(path):
        raise RulesError(f"{path}: not a file")
    layout = klayout.db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable ({error})") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell {cell_name}")
        return Sheet(layout, cell)
    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"{path}: no top cell")
    if len(tops) == 1:
        return Sheet(layout, tops[0])
    # Several top cells: take the one named as the file.
    stem = os.path.splitext(os.path.basename(path))[0]
    named = [cell for cell in tops if cell.name == stem]
    if named:
        return Sheet(layout, named[0])
    names = ", ".join(sorted(cell.name for cell in tops))
    raise RulesError(f"{path}: top cells {names}, none named {stem}; choose one with --cell")
