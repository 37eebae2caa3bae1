import os
import sys

import klayout.db as db

# Layer numbers as the kit's DRC deck defines them, typed out here so that the rule
# scripts' own reading of the layer map is tested too.
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# wider than, least space, a legal space below it (um)
WIDE = {"M1": (0.30, 0.22, 0.20), "M2": (0.39, 0.24, 0.22), "M3": (0.39, 0.24, 0.22),
        "M4": (0.39, 0.24, 0.22), "M5": (0.39, 0.24, 0.22)}


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def cell(self, name, x, y, rotated=False):
        child = self.layout.create_cell(name)
        turn = db.DCplxTrans(1, 90 if rotated else 0, False, x, y)
        self.top.insert(db.DCellInstArray(child.cell_index(), turn))
        return child

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(path)


# LATCH-UP
def tie(sheet, cell, x, y):
    sheet.box(cell, ACTIV, x, y, x + 1, y + 1)
    sheet.box(cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    sheet.box(cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def isolated_well(sheet, cell, x):
    # a 20 um square of nBuLay ringed by n-well: an isolated p-well 16 um by 16 um inside
    sheet.box(cell, NBULAY, x, -2, x + 20, 18)
    sheet.box(cell, NWELL, x, -2, x + 20, 0)
    sheet.box(cell, NWELL, x, 16, x + 20, 18)
    sheet.box(cell, NWELL, x, 0, x + 2, 16)
    sheet.box(cell, NWELL, x + 18, 0, x + 20, 16)


def latchup_clean(sheet):
    cell = sheet.cell("lu_clean", 0, 0)
    tie(sheet, cell, 0, 0)
    sheet.box(cell, ACTIV, 3, 0, 19, 1)

    # N+ in an n-well, far from every tie
    sheet.box(cell, NWELL, 50, -2, 60, 8)
    sheet.box(cell, ACTIV, 52, 0, 58, 1)

    # N+ in an isolated p-well with its own tie, far from every substrate tie
    isolated_well(sheet, cell, 80)
    tie(sheet, cell, 84, 6)
    sheet.box(cell, ACTIV, 87, 6, 94, 7)


def latchup_violations(sheet):
    cell = sheet.cell("lu_violations", 0, 100)

    # N+ strip whose far end passes 20 um
    tie(sheet, cell, 0, 0)
    sheet.box(cell, ACTIV, 3, 0, 30, 1)

    # p+ with no contact is no tie
    sheet.box(cell, ACTIV, 60, 0, 61, 1)
    sheet.box(cell, PSD, 59.8, -0.2, 61.2, 1.2)
    sheet.box(cell, ACTIV, 63, 0, 66, 1)

    # a tie inside an isolated p-well serves no N+ outside it
    isolated_well(sheet, cell, 100)
    tie(sheet, cell, 108, 6)
    sheet.box(cell, ACTIV, 124, 6, 128, 7)


# WIDE METAL
def pair(sheet, cell, layer, x, wide, space, run, length=None, narrow=0.2):
    length = length or run + 2
    sheet.box(cell, layer, x, 0, x + wide, length)
    sheet.box(cell, layer, x + wide + space, 1, x + wide + space + narrow, 1 + run)


def metal_clean(sheet, level, y, rotated):
    layer, (width, space, legal) = METALS[level], WIDE[level]
    cell = sheet.cell(f"{level.lower()}_clean", 0, y, rotated)
    pair(sheet, cell, layer, 0, 1.0, space, 5)
    pair(sheet, cell, layer, 5, 1.0, space, 5, narrow=1.0)
    pair(sheet, cell, layer, 10, width, legal, 5, narrow=width)
    pair(sheet, cell, layer, 20, 1.0, legal, 1.0)
    pair(sheet, cell, layer, 30, 12, 0.60, 12)
    pair(sheet, cell, layer, 50, 12, 0.50, 10)


def metal_violations(sheet, level, y):
    layer, (width, space, legal) = METALS[level], WIDE[level]
    cell = sheet.cell(f"{level.lower()}_violations", 80, y)
    pair(sheet, cell, layer, 0, 1.0, legal, 2)
    pair(sheet, cell, layer, 10, 1.0, legal, 3, narrow=1.0)
    pair(sheet, cell, layer, 20, 12, 0.50, 12)


def topmetal_clean(sheet):
    cell = sheet.cell("tm2_clean", 0, 400)
    pair(sheet, cell, TOPMETAL2, 0, 6, 5.0, 60, narrow=6)
    pair(sheet, cell, TOPMETAL2, 30, 5, 4.0, 60, narrow=5)
    pair(sheet, cell, TOPMETAL2, 60, 6, 4.0, 50, narrow=6)


def topmetal_violations(sheet):
    cell = sheet.cell("tm2_violations", 100, 400)
    pair(sheet, cell, TOPMETAL2, 0, 6, 4.0, 60, narrow=6)
    pair(sheet, cell, TOPMETAL2, 30, 6, 4.0, 60, narrow=2)


# TOPVIA1 ENCLOSURE
# Each via is 0.42 um square at (x, 0). Its enclosure on the metal under test is given side by
# side (left, bottom, right, top); the other metal encloses it by 1 um.
def via_under_test(sheet, cell, x, metal):
    sheet.box(cell, TOPVIA1, x, 0, x + 0.42, 0.42)
    other = TOPMETAL1 if metal == METALS["M5"] else METALS["M5"]
    sheet.box(cell, other, x - 1, -1, x + 1.42, 1.42)


def topvia(sheet, cell, x, metal, left, bottom, right, top):
    via_under_test(sheet, cell, x, metal)
    sheet.box(cell, metal, x - left, -bottom, x + 0.42 + right, 0.42 + top)


def notched(sheet, cell, x, metal, gap):
    # The metal's notch has its corner gap um right of and above the via's top right corner,
    # 0.5 um on every straight side.
    via_under_test(sheet, cell, x, metal)
    sheet.box(cell, metal, x - 0.5, -0.5, x + 0.42 + gap, 0.92)
    sheet.box(cell, metal, x + 0.42 + gap, -0.5, x + 0.92, 0.42 + gap)


def topvia_clean(sheet):
    cell = sheet.cell("tv1_clean", 0, 480)
    m5, tm1 = METALS["M5"], TOPMETAL1
    topvia(sheet, cell, 0, m5, 0.10, 0.10, 0.10, 0.10)
    notched(sheet, cell, 5, m5, 0.08)
    topvia(sheet, cell, 10, tm1, 0.42, 0.42, 0.42, 0.42)
    notched(sheet, cell, 15, tm1, 0.30)


def topvia_violations(sheet):
    cell = sheet.cell("tv1_violations", 0, 490)
    m5, tm1 = METALS["M5"], TOPMETAL1

    # Metal5: one side 0.095 um, the notch's corner 0.085 um off, and a via wholly off its Metal5
    topvia(sheet, cell, 0, m5, 0.10, 0.10, 0.095, 0.10)
    notched(sheet, cell, 5, m5, 0.06)
    via_under_test(sheet, cell, 10, m5)
    sheet.box(cell, m5, 10.6, -1, 12, 1.42)

    # TopMetal1: one side 0.40 um, and a via that sticks out of its TopMetal1 by 0.2 um
    topvia(sheet, cell, 15, tm1, 0.42, 0.42, 0.40, 0.42)
    topvia(sheet, cell, 20, tm1, 0.42, 0.42, -0.2, 0.42)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/rules"
    os.makedirs(folder, exist_ok=True)

    for name, with_violations in (("rules_clean", False), ("rules_violations", True)):
        sheet = Sheet(name)
        latchup_clean(sheet)
        for index, level in enumerate(METALS):
            metal_clean(sheet, level, 200 + 40 * index, rotated=level == "M3")
        topmetal_clean(sheet)
        topvia_clean(sheet)
        if with_violations:
            latchup_violations(sheet)
            for index, level in enumerate(METALS):
                metal_violations(sheet, level, 200 + 40 * index)
            topmetal_violations(sheet)
            topvia_violations(sheet)
        sheet.write(os.path.join(folder, f"{name}.gds"))
        print(f"wrote {folder}/{name}.gds")


if __name__ == "__main__":
    main()
