"""Inverter layout generator."""
import sys

from inskew.layout import row


def draw(name, size, tpl):
    """Draw an inverter from its sizing row."""
    ng, wn, wp = size["ng"], size["wn"], size["wp"]

    # place the stage
    drawn = row.activ_width(ng)
    cell = row.Cell(name, row.sites_for(tpl, drawn), tpl)
    cell.frame()
    io = row.stage(cell, row.centred(cell, drawn), ng, wn, wp, output=True, pad=True)

    # draw the pins
    cell.pin("A", *io["pad"])
    row.draw_output(cell, io, "Y")
    return cell


if __name__ == "__main__":
    sys.exit(row.main("inv", draw, sys.argv[1:]))
