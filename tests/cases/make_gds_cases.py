import sys
from pathlib import Path

import klayout.db as db

# SG13G2 LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}
MIN_WIDTH = {"metal1": 0.16, "topmetal2": 2.0}  # Metal2 to Metal5 take 0.2

METAL_ORIGIN = (0.0, 60.0)  # metal cases sit well clear of the devices
BASE_WORST = 4.0  # um, N+ of the base device to its tie


# DRAWING

class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def tie(self, x, y, contact=True, nwell=False):
        """A 1 um square ptap with its lower left corner at (x, y), placed as an instance."""
        name = "ptap" + ("" if contact else "_open") + ("_nwell" if nwell else "")
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            self.box(ACTIV, 0, 0, 1, 1, cell)
            self.box(PSD, -0.03, -0.03, 1.03, 1.03, cell)
            if contact:
                self.box(CONT, 0.42, 0.42, 0.58, 0.58, cell)
                self.box(METALS["metal1"], 0.35, 0.35, 0.65, 0.65, cell)
            if nwell:
                self.box(NWELL, -0.5, -0.5, 1.5, 1.5, cell)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def base(self):
        """A tie at the origin and an N+ area whose far edge is BASE_WORST from it."""
        self.tie(0, 0)
        self.nplus(1 + BASE_WORST - 2, 0, 1 + BASE_WORST, 1)

    def write(self, path):
        self.layout.write(str(path))
        return path


def far_side(direction, distance, length=2.0):
    """An N+ box on one side of the tie at the origin, its far edge at the distance."""
    near, far = 1 + distance - length, 1 + distance
    return {
        "right": (near, 0, far, 1),
        "up": (0, near, 1, far),
        "left": (-distance, 0, -distance + length, 1),
        "down": (0, -distance, 1, -distance + length),
    }[direction]


# LU.B CASES

def latchup(path, distances):
    """N+ areas around one tie, one per side, in the order given."""
    case = Case()
    case.tie(0, 0)
    for direction, distance in zip(["right", "up", "left", "down"], distances):
        case.nplus(*far_side(direction, distance))
    return case.write(path)


def latchup_diagonal(path, dx, dy):
    """A 1 um N+ square whose far corner is (dx, dy) from the upper right corner of the tie."""
    case = Case()
    case.tie(0, 0)
    case.nplus(dx, dy, 1 + dx, 1 + dy)
    return case.write(path)


def latchup_covered(path, cover):
    """The base device and a far N+ box at 30 um, under the given layer or none."""
    case = Case()
    case.base()
    case.nplus(*far_side("up", 30.0))
    layers = {"nwell": NWELL, "psd": PSD, "nsd_block": NSD_BLOCK, "pwell_block": PWELL_BLOCK}
    if cover is not None:
        case.box(layers[cover], -0.5, 28.5, 1.5, 31.5)
    return case.write(path)


def latchup_tie(path, kind):
    """N+ 10 um from a tie of the given kind and 30 um from a good one."""
    case = Case()
    case.tie(0, 0)
    case.nplus(*far_side("right", 30.0, length=1.0))
    case.tie(40.0, 0, contact=kind != "open", nwell=kind == "nwell")
    return case.write(path)


def no_tie(path):
    case = Case()
    case.nplus(0, 0, 2, 1)
    case.box(METALS["metal1"], 0, 0, 1, 1)
    return case.write(path)


def no_activ(path):
    case = Case()
    case.box(METALS["metal1"], 0, 0, 1, 1)
    return case.write(path)


# WIDE-METAL CASES

def metal_pair(path, metal, width, space, run, neighbour=None, inductor=False):
    """A line of the given width and a neighbour above it, spaced and overlapping by run."""
    case = Case()
    case.base()
    layer = METALS[metal]
    neighbour = neighbour or MIN_WIDTH.get(metal, 0.2)
    x, y = METAL_ORIGIN
    case.box(layer, x, y, x + run + 4, y + width)
    case.box(layer, x + 2, y + width + space, x + 2 + run, y + width + space + neighbour)
    if inductor:
        case.box(IND, x - 1, y - 1, x + run + 5, y + width + space + neighbour + 1)
    return case.write(path)


def metal_notch(path, metal, width, space, run):
    """Two wide arms of one U-shaped polygon, the notch between them space wide."""
    case = Case()
    case.base()
    layer = METALS[metal]
    x, y = METAL_ORIGIN
    case.box(layer, x, y, x + width, y + run + width)
    case.box(layer, x + width + space, y, x + 2 * width + space, y + run + width)
    case.box(layer, x, y, x + 2 * width + space, y + width)
    return case.write(path)


# FILE CASES

def base(path):
    case = Case()
    case.base()
    return case.write(path)


def two_tops(path):
    case = Case()
    case.base()
    spare = case.layout.create_cell("spare")
    case.box(METALS["metal1"], 0, 0, 1, 1, spare)
    return case.write(path)


def garbled(path):
    path = Path(path)
    base(path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    base(folder / "base.gds")
    latchup(folder / "latchup.gds", [19.5, 20.5])
    latchup_diagonal(folder / "latchup_diagonal.gds", 14.5, 14.5)
    latchup_covered(folder / "latchup_nwell.gds", "nwell")
    latchup_tie(folder / "latchup_open_tie.gds", "open")
    no_tie(folder / "no_tie.gds")
    no_activ(folder / "no_activ.gds")
    metal_pair(folder / "metal2_wide.gds", "metal2", 0.5, 0.23, 2.0)
    metal_pair(folder / "metal2_very_wide.gds", "metal2", 10.5, 0.5, 11.0)
    metal_pair(folder / "topmetal2_wide.gds", "topmetal2", 6.0, 4.5, 51.0)
    metal_notch(folder / "metal3_notch.gds", "metal3", 0.5, 0.23, 2.0)
    two_tops(folder / "two_tops.gds")
    garbled(folder / "garbled.gds")
