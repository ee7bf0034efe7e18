"""Buffer layout generator."""
import sys

from inskew.layout import row


def draw(name, size, tpl):
    """Draw a two-stage buffer from its sizing row."""
    ng1, wn1, wp1 = size["ng1"], size["wn1"], size["wp1"]
    ng2, wn2, wp2 = size["ng2"], size["wn2"], size["wp2"]

    # place the stages
    a1, a2 = row.activ_width(ng1), row.activ_width(ng2)
    drawn = a1 + row.ACT_SPACE + a2
    cell = row.Cell(name, row.sites_for(tpl, drawn), tpl)
    cell.frame()
    x1 = row.centred(cell, drawn, a1 + row.ACT_SPACE)
    first = row.stage(cell, x1, ng1, wn1, wp1, pad=True)
    second = row.stage(cell, x1 + a1 + row.ACT_SPACE, ng2, wn2, wp2, output=True)

    # draw the input pin and the first stage's drains
    cell.pin("A", *first["pad"])
    row.draw_output(cell, first)

    # The n1 wire runs at the output stage's band height across the first stage's gap, so the band must fit that
    # gap's Metal1 window.
    b0, b1 = second["band"]
    g0, g1 = first["pad"][1], first["pad"][3]
    if not (g0 <= b0 and b1 <= g1):
        raise row.LayoutError(f"{name}: the output stage's band {b0:.3f} to {b1:.3f} um leaves the first stage's gap")

    # join n1 to the output stage's input
    cell.rect("Metal1", first["drains"][-1][0], b0, second["pad"][2], b1)

    # draw the output pin
    row.draw_output(cell, second, "X")
    return cell


if __name__ == "__main__":
    sys.exit(row.main("buf", draw, sys.argv[1:]))
