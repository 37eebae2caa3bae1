import klayout.db as db

from gds_rules import Layout, arguments, disc, report

# rule, cut, metal, least enclosure (um), as the kit's DRC deck gives them
RULES = [
    ("TV1.c", "TopVia1.drawing", "Metal5.drawing", 0.10),
    ("TV1.d", "TopVia1.drawing", "TopMetal1.drawing", 0.42),
]


def violations(layout, cut, metal, enclosure):
    """Cuts with a point within the enclosure of them that is not on the metal. The kit's deck
    measures enclosure only from the metal's edges around a cut, so it passes a cut that sticks
    out of its metal or lies wholly off it; here the cut itself must lie on the metal too."""
    metal = layout.region(metal)
    grow = disc(layout.dbu(enclosure))
    return sum(1 for cut in layout.region(cut).each() if not (db.Region(cut).minkowski_sum(grow) - metal).is_empty())


def main():
    options = arguments("TopVia1 wholly inside its Metal5 and TopMetal1, with their enclosures")
    layout = Layout(options.gds, options.top)
    counts = {rule: violations(layout, cut, metal, enclosure) for rule, cut, metal, enclosure in RULES}
    report(counts, options.figures)


if __name__ == "__main__":
    main()
