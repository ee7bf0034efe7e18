"""Inverter generator: one stage of ng fingers between the row template's rails."""
import sys

from inskew.layout import row


def draw(name, size, tpl):
    """Draw inverter name from its sizing row; return the row.Cell."""
    ng, wn, wp = size["ng"], size["wn"], size["wp"]
    drawn = row.activ_width(ng)
    cell = row.Cell(name, row.sites_for(tpl, drawn), tpl)
    cell.frame()
    io = row.stage(cell, row.centred(cell, drawn), ng, wn, wp)
    b0, b1 = io["band"]
    cell.pin("A", row.PAD_EDGE, b0, io["pad_right"], b1)
    row.draw_output(cell, io, "Y")
    return cell


if __name__ == "__main__":
    row.main("inv", draw, sys.argv[1:])
