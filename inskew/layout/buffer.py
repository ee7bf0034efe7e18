"""Two-stage buffer generator: input stage driving inner net n1, output stage driving X."""
import sys

from inskew.layout import row


def draw(name, size, tpl):
    """Draw buffer name from its sizing row; return the row.Cell."""
    (ng1, wn1, wp1), (ng2, wn2, wp2) = (size["ng1"], size["wn1"], size["wp1"]), (size["ng2"], size["wn2"], size["wp2"])
    a1, a2 = row.activ_width(ng1), row.activ_width(ng2)
    drawn = a1 + row.ACT_SPACE + a2
    cell = row.Cell(name, row.sites_for(tpl, drawn), tpl)
    cell.frame()
    x1 = row.centred(cell, drawn)
    first = row.stage(cell, x1, ng1, wn1, wp1)
    second = row.stage(cell, x1 + a1 + row.ACT_SPACE, ng2, wn2, wp2)
    b0, b1 = first["band"]
    cell.pin("A", row.PAD_EDGE, b0, first["pad_right"], b1)
    row.draw_output(cell, first)
    # inner net n1: from the first stage's last drain riser to the output stage's input contact
    cell.rect("Metal1", first["risers"][-1][0], b0, second["pad_right"], b1)
    row.draw_output(cell, second, "X")
    return cell


if __name__ == "__main__":
    row.main("buf", draw, sys.argv[1:])
