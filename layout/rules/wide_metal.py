import klayout.db as db

from gds_rules import Layout, arguments, report

# rule, layer, wider than, run above, least space (um)
RULES = [
    ("M1.e", "Metal1.drawing", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1.drawing", 10.0, 10.0, 0.60),
    *[(f"M{level}.{rule}", f"Metal{level}.drawing", width, run, space)
      for level in range(2, 6) for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))],
    ("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0),
]


def violations(layout, layer, width, run, space):
    metal = layout.region(layer)

    # Opening by half the width keeps exactly the parts wider than the width.
    half = layout.dbu(width) // 2
    wide = metal.sized(-half).sized(half)

    # The run must exceed its bound, so the shortest projection counted is one database unit longer.
    # Shielding is off because a wide line's edges lie on its metal's edges, and with shielding
    # they hide every gap between two wide lines.
    pairs = metal.separation_check(wide, layout.dbu(space), metrics=db.Metrics.Euclidian,
                                   min_projection=layout.dbu(run) + 1, shielded=False)

    # Two wide lines report each gap from both sides. Merged areas count it once.
    return pairs.polygons().merged().count()


def main():
    options = arguments("Space beside wide Metal1 to Metal5 and TopMetal2 lines")
    layout = Layout(options.gds, options.top)
    counts = {rule: violations(layout, layer, width, run, space) for rule, layer, width, run, space in RULES}
    report(counts, options.figures)


if __name__ == "__main__":
    main()
