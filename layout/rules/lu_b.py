from gds_rules import Layout, arguments, disc, report

# Through the disc, which lies inside its circle, the check is strict by at most 3 nm, and
# nothing beyond 20 um reads as covered.
REACH_UM = 20.0


def main():
    options = arguments("LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie")
    layout = Layout(options.gds, options.top)

    activ = layout.region("Activ.drawing")
    psd = layout.region("pSD.drawing")
    nsd_block = layout.region("nSD.block")
    nwell = layout.region("NWell.drawing")
    nbulay = layout.region("nBuLay.drawing")
    pwell_block = layout.region("PWell.block")
    cont = layout.region("Cont.drawing")

    # WELLS
    isolated = (nwell.holes() - nwell) & nbulay
    wells = nwell + isolated + pwell_block

    # N+ AND SUBSTRATE TIES
    # Stricter than the kit's deck: a tie needs a contact and must sit in the substrate, and
    # every part of an N+ area is judged, not the shape as a whole.
    nplus = activ - psd - nsd_block - wells
    ties = ((activ & psd) - wells).interacting(cont)

    # PARTS OUT OF REACH
    reach = ties.minkowski_sum(disc(layout.dbu(REACH_UM)))
    far = (nplus - reach).merged()
    report({"LU.b": far.count()}, options.figures)


if __name__ == "__main__":
    main()
