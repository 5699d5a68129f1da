"""docs/library.md: the library on one page (cells, row, site, corners, total area, the whole
library's worst-state leakage, a picture of an abutted row, an index of the datasheets)."""
from ..char import liberty
from . import facts
from .pages import ENV, clear_text, head, num, pw
from .pictures import ROW, ROW_NAME


def totals(cells, data, sizes, corner):
    """(area um2, worst-state leakage pW) of one of each cell."""
    area = sum(w * h for w, h in (sizes[c.name] for c in cells))
    leak = sum(facts.worst_leakage(data[corner][c.name]) for c in cells) * 1e3
    return area, leak


def corner_rows():
    rows = []
    for c, (section, vdd, temp) in liberty.CORNERS.items():
        where = f"`lib/wr33_{c}.lib`" if c in facts.COMMITTED else "not committed: `make char CORNER=" + c + "`"
        rows.append([f"`{c}`", section, f"{vdd:.2f}", str(temp), where])
    return rows


def index_rows(cells, data, sizes):
    out = []
    for c in cells:
        w, h = sizes[c.name]
        fn = (f"ff: {c.ff.next_state} at {c.ff.clocked_on} rise, {clear_text(c)} clears" if c.ff else
              c.function or c.kind).replace("|", "\\|")
        out.append([f"[{c.name}](datasheets/{c.name}.md)", f"`{fn}`", f"{w * h:.2f}",
                    pw(facts.worst_leakage(data["ss_2p97v_125c"][c.name]))])
    return out


def page(cells, data, sizes):
    site, sw, sh = facts.lef_site()
    kinds = {k: sum(1 for c in cells if c.kind == k) for k in ("logic", "tap", "fill")}
    area, leak_ss = totals(cells, data, sizes, "ss_2p97v_125c")
    _, leak_tt = totals(cells, data, sizes, "tt_3p30v_125c")
    return ENV.get_template("library.md.j2").render(
        n=len(cells), kinds=kinds, site=site, sw=f"{sw:.2f}", sh=f"{sh:.2f}", area=f"{area:.2f}",
        leak_ss=num(leak_ss), leak_tt=num(leak_tt), corners=corner_rows(), index=index_rows(cells, data, sizes),
        row=", ".join(f"`{b}`" for b in ROW), row_png=f"datasheets/img/{ROW_NAME}.png", head=head,
        ff=facts.FF_HOT)
