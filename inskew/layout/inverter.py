"""Inverter generator: one stage of ng fingers between the row template's rails."""
import sys

from inskew.layout import row


def draw(name, size, tpl):
    """Draw inverter name from its sizing row; return the row.Cell."""
    ng, wn, wp = size["ng"], size["wn"], size["wp"]
    drawn = row.activ_width(ng)
    cell = row.Cell(name, row.sites_for(tpl, drawn), tpl)
    cell.frame()
    io = row.stage(cell, row.centred(cell, drawn), ng, wn, wp, output=True, pad=True)
    # the input pad fills the gap's Metal1 window, from the cell's left side to M1.b short of the first drain
    cell.pin("A", *io["pad"])
    row.draw_output(cell, io, "Y")
    return cell


if __name__ == "__main__":
    row.main("inv", draw, sys.argv[1:])
