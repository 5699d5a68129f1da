"""The row template: height, site, rails, device bands, wells, ThickGateOx, pSD and the
in-cell substrate (pSD, under VSS) and n-well (under VDD) taps. Every length is derived from
the rule table; the only free choices are the integers and band widths of rules/template.csv."""
from dataclasses import dataclass

from . import WardrowError
from .rules import Rules


def tolerance(r):
    """Tolerance of a spacing comparison (um): half a GDS database unit, float rounding only.
    Half the drawing grid is too much: a corner-to-corner distance is off the grid, and 0.1776 um
    passed for M1.b (0.18)."""
    return r.param("gds_precision", float) / r.param("gds_unit", float) / 2


@dataclass
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def grow(self, d):
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def dist(self, o):
        """Euclidean distance between two rectangles (0 when they touch or overlap)."""
        dx = max(o.x0 - self.x1, self.x0 - o.x1, 0)
        dy = max(o.y0 - self.y1, self.y0 - o.y1, 0)
        return (dx * dx + dy * dy) ** (1 / 2)

    def touches(self, o):
        return self.x0 <= o.x1 and o.x0 <= self.x1 and self.y0 <= o.y1 and o.y0 <= self.y1


class Template:
    """Vertical structure of the 3.3 V row; y = 0 is the VSS rail axis, y = height the VDD axis."""

    def __init__(self, rules=None):
        r = self.r = rules or Rules()
        self.prefix = r.param("prefix")
        self.site_name = r.param("site_name")
        self.tracks = r.param("row_tracks", int)
        self.m1_pitch = r["Metal1.PITCH"]
        self.m2_pitch = r["Metal2.PITCH"]
        self.site = self.m2_pitch * r.param("site_pitches", int)
        self.height = r.snap(self.tracks * self.m1_pitch)
        self.wn_max = r.param("wn_max", float)
        self.wp_max = r.param("wp_max", float)
        self.ln_default, self.lp_default = self.lengths("default")
        self.wp_unit = r.param("wp_unit", float)
        self.pn_ratio = r.param("pn_ratio", float)
        # taps and rails
        self.tap_h = r["Cnt.a"] + 2 * r["Cnt.c"]                 # tap Activ height
        self.rail_w = r["Cnt.a"] + 2 * r["M1.c1"]                # rail covers the tap contacts
        self.psd_tap = r.up(max(self.tap_h / 2 + r["pSD.c1"], r["Cnt.a"] / 2 + r["Cnt.g2"]))
        # NMOS band: gate >= pSD.j1 from the substrate-tap pSD, Activ >= pSD.d / Act.b
        self.yn0 = r.up(max(self.psd_tap + r["pSD.j1"], self.psd_tap + r["pSD.d"],
                            self.tap_h / 2 + r["Act.b"]))
        self.yn1 = self.yn0 + self.wn_max
        # PMOS band: pSD encloses the gate by pSD.i1 and stays pSD.d1 off the n-tap
        self.psd_top = r.down(self.height - self.tap_h / 2 - r["pSD.d1"])
        self.yp1 = r.down(min(self.psd_top - r["pSD.i1"], self.psd_top - r["pSD.c"],
                              self.height - self.tap_h / 2 - r["Act.b"]))
        self.yp0 = self.yp1 - self.wp_max
        gap = self.yp0 - self.yn1
        need = r["NW.d1"] + r["NW.c1"]
        if gap < need - r["grid"] / 2:
            raise WardrowError(
                f"template: row of {self.tracks} tracks leaves {gap:.3f} um between the NMOS and PMOS bands, "
                f"NW.d1 + NW.c1 need {need:.3f} um (reduce wn_max/wp_max or add tracks)")
        lo, hi = self.yn1 + r["NW.d1"], self.yp0 - r["NW.c1"]
        self.nw_y0 = r.snap((lo + hi) / 2)
        self.nw_y1 = r.up(self.height + self.tap_h / 2 + r["NW.e1"])
        self.nw_over = r["NW.e1"]                                 # NWell beyond the cell's sides
        self.tgo_over = max(r["TGO.a"], r["TGO.c"])
        self.tgo_y = r.up(self.tap_h / 2 + r["TGO.a"])            # TGO beyond the rail axes
        self.psd_over = self.nw_over

    def lengths(self, kind):
        """(NMOS, PMOS) drawn channel length of a cell's length class (cells.Cell.length): the
        template rows ln_<kind> and lp_<kind>."""
        return self.r.param(f"ln_{kind}", float), self.r.param(f"lp_{kind}", float)

    def track_ys(self):
        return [self.r.snap(k * self.m1_pitch) for k in range(1, self.tracks)]

    def track_xs(self, width):
        n = round(width / self.m2_pitch)
        return [self.r.snap(k * self.m2_pitch) for k in range(1, n)]

    def frame(self, width, taps=True):
        """Shapes common to every cell of `width`: {layer: [Rect]} plus rail nets."""
        r, h = self.r, self.height
        s = {k: [] for k in ("Activ", "Cont", "Metal1", "pSD", "NWell", "ThickGateOx", "prBoundary")}
        s["prBoundary"].append(Rect(0, 0, width, h))
        s["Metal1"] += [Rect(0, -self.rail_w / 2, width, self.rail_w / 2),
                        Rect(0, h - self.rail_w / 2, width, h + self.rail_w / 2)]
        s["NWell"].append(Rect(-self.nw_over, self.nw_y0, width + self.nw_over, self.nw_y1))
        s["ThickGateOx"].append(Rect(-self.tgo_over, -self.tgo_y, width + self.tgo_over, h + self.tgo_y))
        s["pSD"].append(Rect(-self.psd_over, -self.psd_tap, width + self.psd_over, self.psd_tap))
        if taps:
            for y in (0, h):
                s["Activ"].append(Rect(0, y - self.tap_h / 2, width, y + self.tap_h / 2))
                for x in self.site_centres(width):
                    s["Cont"].append(Rect(x - r["Cnt.a"] / 2, y - r["Cnt.a"] / 2,
                                          x + r["Cnt.a"] / 2, y + r["Cnt.a"] / 2))
        return s

    def site_centres(self, width):
        n = round(width / self.site)
        return [self.r.snap((k + 1 / 2) * self.site) for k in range(n)]

    def pmos_psd(self, width):
        r = self.r
        return Rect(-self.psd_over, self.yp0 - max(r["pSD.i1"], r["pSD.c"]), width + self.psd_over, self.psd_top)
