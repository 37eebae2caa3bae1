import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def fail(message):
    print(f"{os.path.basename(sys.argv[0])}: {message}", file=sys.stderr)
    sys.exit(2)


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("top", help="top cell")
    parser.add_argument("--figures", action="store_true", help="also print each count as 'name = number'")
    return parser.parse_args()


def kit_layers():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_MAP)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        fail(f"can't read the kit's layer map: {error}")
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = (int(layer), int(datatype))
    if not layers:
        fail(f"{path} names no layer")
    return layers


class Layout:
    def __init__(self, gds, top):
        if not os.path.isfile(gds):
            fail(f"{gds}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except RuntimeError as error:
            fail(f"{gds}: {error}")
        self.cell = self.layout.cell(top)
        if self.cell is None:
            tops = " ".join(cell.name for cell in self.layout.top_cells()) or "none"
            fail(f"{gds} has no cell {top} (top cells: {tops})")
        self.kit = kit_layers()

    def dbu(self, microns):
        return int(round(microns / self.layout.dbu))

    def region(self, name):
        if name not in self.kit:
            fail(f"the kit's layer map has no layer {name}")
        index = self.layout.find_layer(*self.kit[name])
        # A layer absent from the file has no shapes and reads as an empty region.
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()


def report(counts, figures):
    for rule, count in counts.items():
        print(f"{rule} violations {count}")
    if figures:
        for rule, count in counts.items():
            print(f"{rule.lower().replace('.', '_')} = {count}")


def disc(radius, corners=256):
    """A disc of the radius in database units, for growing shapes by a distance. Its corners are
    rounded toward the centre, so it lies inside the circle and reaches it on both axes."""
    points = []
    for step in range(corners):
        angle = 2 * math.pi * step / corners
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)
