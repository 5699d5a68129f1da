"""A datasheet's one-page PDF, built from its Markdown page with fpdf2: the title and the lines
under it across the page, then the page's pictures side by side, then its sections (a heading
and what follows it) flowing down two columns, never split. A page that does not fit one A4
sheet comes out longer and is refused (one_page), never cut."""
import re
from pathlib import Path

from .. import WardrowError

MARGIN, GAP = 9.0, 5.0                      # mm
PAGE_W = 210.0
COL_W = (PAGE_W - 2 * MARGIN - GAP) / 2
FONT, SIZE, LINE = "Helvetica", 6.5, 2.9    # body font, pt, table line height mm
IMAGE = re.compile(r"^!\[([^\]]*)\]\(([^)]+)\)$")


def blocks(md):
    """[(kind, payload)] of a page: ("h1"|"h2"|"p", text), ("table", rows), ("img", path)."""
    out = []
    for chunk in re.split(r"\n\s*\n", md.strip()):
        lines = chunk.splitlines()
        if all(IMAGE.match(l) for l in lines):
            out += [("img", IMAGE.match(l).group(2)) for l in lines]
        elif lines[0].startswith("|"):
            out.append(("table", [[c.strip() for c in l.strip().strip("|").split("|")]
                                  for l in lines if not re.match(r"^\|(-+\|)+$", l.strip())]))
        elif lines[0].startswith("#"):
            level, text = lines[0].split(" ", 1)
            out.append((f"h{len(level)}", text))
            if lines[1:]:
                out.append(("p", " ".join(lines[1:])))
        else:
            out.append(("p", " ".join(lines)))
    return out


def _plain(text):
    """Inline Markdown as fpdf2 draws it: **bold** stays (markdown=True), code ticks go."""
    text = text.replace("`", "")
    try:
        text.encode("latin-1")
    except UnicodeEncodeError:
        raise WardrowError(f"character outside Latin-1 in {text!r} (the PDF's core font)") from None
    return text


def _table(pdf, rows):
    """A table of one-line cells, each column as wide as its widest entry, header in bold."""
    pdf.set_font(FONT, size=SIZE)
    widths = [max(pdf.get_string_width(_plain(r[i]).replace("**", "")) for r in rows) + 2.5
              for i in range(len(rows[0]))]
    if sum(widths) > pdf.epw:
        raise WardrowError(f"table {rows[0]} is {sum(widths):.0f} mm wide, the column {pdf.epw:.0f} mm")
    for n, r in enumerate(rows):
        pdf.set_font(FONT, style="B" if n == 0 else "", size=SIZE)
        for w, c in zip(widths, r):
            pdf.cell(w, LINE, _plain(c), border=1, align="C", markdown="**" in c)
        pdf.ln(LINE)
    pdf.ln(1.5)


def _block(pdf, kind, payload):
    if kind == "table":
        _table(pdf, payload)
        return
    size = {"h1": 13, "h2": 8}.get(kind, SIZE)
    pdf.set_font(FONT, style="B" if kind != "p" else "", size=size)
    pdf.multi_cell(0, size * 0.45, _plain(payload), markdown=True, new_x="LMARGIN", new_y="NEXT")
    pdf.ln(1.2)


def sections(bs):
    """(head blocks, pictures, [section blocks]): a section starts at each level-2 heading."""
    head, pics, secs = [], [b[1] for b in bs if b[0] == "img"], []
    for b in bs:
        if b[0] == "h2":
            secs.append([b])
        elif b[0] != "img":
            (secs[-1] if secs else head).append(b)
    return head, pics, secs


def build(md, base):
    """PDF bytes of one Markdown page; pictures are read relative to `base`."""
    from fpdf import FPDF
    pdf = FPDF(format="A4", unit="mm")
    pdf.set_margins(MARGIN, MARGIN, MARGIN)
    pdf.set_auto_page_break(True, MARGIN)
    pdf.add_page()
    head, pics, secs = sections(blocks(md))
    for b in head:
        _block(pdf, *b)
    top = _pictures(pdf, pics, Path(base), pdf.get_y()) + GAP
    _column(pdf, 0, top)
    for sec in secs:
        if pdf.l_margin == MARGIN and not _fits(pdf, sec):
            _column(pdf, 1, top)
        for b in sec:
            _block(pdf, *b)
    return bytes(pdf.output())


def _column(pdf, i, y):
    pdf.set_left_margin(MARGIN + i * (COL_W + GAP))
    pdf.set_right_margin(PAGE_W - MARGIN - i * (COL_W + GAP) - COL_W)
    pdf.set_xy(pdf.l_margin, y)


def _fits(pdf, sec):
    with pdf.offset_rendering() as trial:
        for b in sec:
            _block(trial, *b)
    return not trial.page_break_triggered


def _pictures(pdf, paths, base, y):
    """Pictures side by side, one column wide each; returns the y below the tallest."""
    bottom = y
    for i, p in enumerate(paths):
        if not (base / p).is_file():
            raise WardrowError(f"picture {base / p} not found")
        info = pdf.image(str(base / p), x=MARGIN + i * (COL_W + GAP), y=y, w=COL_W)
        bottom = max(bottom, y + info.rendered_height)
    return bottom


def pages(pdf_bytes):
    """Number of page objects in a PDF."""
    return len(re.findall(rb"/Type\s*/Page\b(?!s)", pdf_bytes))


def one_page(md, base, name):
    """PDF bytes of a page that fits one sheet; anything longer is an error naming the cell."""
    data = build(md, base)
    n = pages(data)
    if n != 1:
        raise WardrowError(f"{name}: datasheet PDF runs to {n} pages, not one")
    return data
