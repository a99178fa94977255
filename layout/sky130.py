from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": ("mcon", 0.17), "met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
PAD = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}
GDS_DIR = Path(__file__).resolve().parents[1] / "build" / "gds"


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """One flat cell and the few shapes that every block script draws with."""

    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), *LAYERS[layer]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def via(self, x, y, bottom, top):
        """Cuts and landing pads from metal `bottom` up to metal `top`."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.square(metal, x, y, PAD[metal])
        for metal in levels[:-1]:
            cut, size = CUTS[metal]
            self.square(cut, x, y, size)

    def contacts(self, x, y0, y1):
        """A column of licons between y0 and y1, centred."""
        count = int((y1 - y0 - 0.29) / 0.34) + 1
        start = (y0 + y1) / 2 - (count - 1) * 0.17
        for i in range(count):
            self.square("licon", x, start + 0.34 * i, 0.17)

    def write(self):
        library = gdstk.Library(self.name)
        library.add(self.cell)
        GDS_DIR.mkdir(parents=True, exist_ok=True)
        library.write_gds(GDS_DIR / f"{self.name}.gds")
