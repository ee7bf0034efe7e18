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
    x1 = row.centred(cell, drawn, a1 + row.ACT_SPACE)
    first = row.stage(cell, x1, ng1, wn1, wp1, pad=True)
    second = row.stage(cell, x1 + a1 + row.ACT_SPACE, ng2, wn2, wp2, output=True)
    # the input pad fills the first stage's gap window, from the cell's left side to M1.b short of its drain
    cell.pin("A", *first["pad"])
    row.draw_output(cell, first)
    # inner net n1: from the first stage's last drain riser to the output stage's input contact, in that stage's band
    b0, b1 = second["band"]
    g0, g1 = first["pad"][1], first["pad"][3]
    if not (g0 <= b0 and b1 <= g1):
        raise ValueError(f"{name}: the output stage's band {b0:.3f} to {b1:.3f} um leaves the first stage's gap")
    cell.rect("Metal1", first["drains"][-1][0], b0, second["pad"][2], b1)
    row.draw_output(cell, second, "X")
    return cell


if __name__ == "__main__":
    row.main("buf", draw, sys.argv[1:])
