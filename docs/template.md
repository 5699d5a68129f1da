# wardrow row template (3.3 V, thick oxide, in-cell taps)

All numbers below come out of `wardrow/template.py`, which derives them from the rule table
(`rules/sg13g2.csv`, kit deck names and values) and four choices in `rules/template.csv`
(row tracks, site pitches, band widths, default L). Change a choice there, not a number here.

![wr33_nand2_1 as generated](img_nand2.png)

*`wr33_nand2_1` drawn by `make render CELL=wr33_nand2_1 PNG=docs/img_nand2.png` (green Activ, red
GatPoly, black Cont, blue Metal1, orange pSD, grey NWell, violet ThickGateOx, black outline
prBoundary).*

## Row and site

| item | value | from |
|---|---|---|
| row height | **12 Metal1 tracks = 12 x 0.42 = 5.04 um** | `row_tracks`; Metal1.PITCH of `sg13g2_tech.lef` |
| site | **`wr33site`, 0.48 x 5.04 um** (one Metal2 pitch) | Metal2.PITCH |
| rails | Metal1 0.26 um, centred on y = 0 (VSS) and y = 5.04 (VDD), full cell width | Cnt.a + 2 M1.c1 (covers the tap contacts) |
| signal pins | Metal1, each with a 0.30 x 0.30 pad centred on a Metal2 track x (k x 0.48, interior) and a Metal1 track y | pad = max(Cnt.a + 2 M1.c1, V1.a + 2 V1.c1, sqrt(M1.d)) |
| cell width | a whole number of sites; the device columns are centred in it | |

A Via1 (0.19) on a pin pad keeps 0.055 um enclosure on every side, more than V1.c1 (0.05), so
OpenROAD can land on every pin from a vertical Metal2 track. Rail width 0.26 is below M1.e_w (0.3),
so the plain M1.b spacing applies next to the rails.

## Vertical structure (y from the VSS rail axis)

| band | y (um) | set by |
|---|---|---|
| pSD substrate tap (Activ 0.30 high, one Cont per site at the site centre) | -0.15 .. 0.15 | Cnt.a + 2 Cnt.c |
| its pSD | -0.18 .. 0.18 | pSD.c1 (0.03) over Activ, Cnt.g2 (0.09) over Cont |
| NMOS band (Activ bottom fixed, up to `wn_max` 0.80) | 0.58 .. 1.38 | pSD.j1 (0.40) from the tap pSD to the NFET gate |
| gap: poly contacts, routing lanes | 1.38 .. 3.26 (1.88) | >= NW.d1 + NW.c1 = 1.24 |
| NWell lower edge | 2.32 | midway between NW.d1 above NMOS and NW.c1 below PMOS |
| PMOS pSD | 2.86 .. 4.86 | pSD.i1 (0.40) around the PFET gate |
| PMOS band (Activ top fixed, up to `wp_max` 1.20) | 3.26 .. 4.46 | pSD.i1 + pSD.d1 below the n-tap |
| n-well tap (Activ 0.30, no pSD) | 4.89 .. 5.19 | pSD.d1 (0.03) from the PMOS pSD |
| NWell upper edge | 5.81 (0.77 past the VDD axis) | NW.e1 (0.62) around the n-tap |
| ThickGateOx | -0.42 .. 5.46 | TGO.a (0.27) around the taps; TGO.c |

Horizontally NWell and pSD extend 0.62 um (NW.e1) and ThickGateOx 0.34 um (max(TGO.a, TGO.c))
past both cell edges; device Activ stays Act.b / 2 (0.105 um) inside the edge and signal Metal1
M1.b / 2 inside. We draw no DigiBnd (16/0): every cell is checked under the full thick-oxide
rules (NW.c1/d1/e1/f1 = 0.62). We draw no nSD (7/0): N+ is "Activ not under pSD".

## Taps in every cell

Every cell except the fillers carries a full-width pSD substrate tap under VSS and a full-width
n-well tap under VDD, each with one contact per site joined to the rail: no cell leans on a
neighbour, and abutted taps merge into continuous strips. The deck's LU.b counts any pSD-covered
Activ as a tap, contacted or not, so `wardrow.verify.taps` checks every tap region for a contact
on the rail of its kind (pSD tap on VSS, n-tap on VDD), that each non-filler cell has both, and
that no Metal1 joins two labels. Fill cells (`wr33_fill_1/2/4`) carry rails, NWell, pSD and
ThickGateOx but no tap, so fill between tap-carrying cells keeps every well rule.

## Abutment

All cells share the same bands, so side by side every layer lines up and the overhangs merge.
Rows are flipped (MX) about shared rails: two rows meeting at a VDD axis both extend NWell
0.77 um and ThickGateOx 0.42 um across it, two rows meeting at a VSS axis both extend the tap pSD
0.18 um and ThickGateOx 0.42 um across it, so nothing leaves a notch below NW.b, pSD.b or TGO.e.
The kit DRC proves it on an abutment array (`wardrow/verify/arrays.py`): an Eulerian sequence in
which every ordered pair of cells is adjacent once, in normal and flipped rows, once as drawn and
once mirrored in x, plus a row of tapless fill between tap cells.

## Channel length: 0.60 um for both devices

The deck allows 0.45 um (NFET, Gat.a3) and 0.40 um (PFET, Gat.a4). The kit's process spec grades
HV-NMOS at VGS up to 3.3 V only for L >= 0.6 um and HV-PMOS for L >= 0.5 um, and our rail reaches
3.63 V. The sweep in [`reports/l_sweep.md`](reports/l_sweep.md) (`make lsweep`, kit HV models,
inverter Wn 0.6 / Wp 1.0) measured:

- NMOS-off leakage at tt 3.30 V 125 C: 29.7 pA at Ln 0.45, 7.54 pA at 0.60 (3.9x lower);
  at ff 3.63 V 125 C: 159 pA vs 26.2 pA.
- PMOS-off leakage (the worst state at every L): 68 pA at Lp 0.40, 44.2 pA at 0.50, 34.2 pA at 0.60.
- Cost: inverter delay (10 fF) +40 % at tt 27 C (95.5 -> 134.1 ps), +47 % at ss 125 C.

We choose **Ln = Lp = 0.60 um**: it is the first length at which the NMOS is inside its graded
range, it removes three quarters of the NMOS-off leakage and a further quarter of the PMOS-off
leakage over Lp 0.50, and it costs no area beyond the NFET's 0.60 because both devices share one
poly column (the contacted gate pitch is set by the longer gate). The delay cost is acceptable for
a divider whose fastest path is 687.5 MHz. Longer L (0.7-1.0) buys little more leakage (x0.75-0.6)
for a further 16-68 % delay and remains available per cell (`ln`/`lp` in a cell description).

## Row height: 12 tracks

[`reports/row_height.md`](reports/row_height.md) (`python -m wardrow.rowstudy`) routes all 40
library cells (up to a221oi_2) through the generator at candidate heights, and runs the kit DRC
where everything routed:

| tracks | height | result |
|---|---|---|
| 10 | 4.20 um | 26/40 route: every AOI/OAI cell fails (a21oi ... o211ai, both drives) |
| 11 | 4.62 um | 37/40 route: a22oi_2, a221oi_1, a221oi_2 fail |
| 12 | 5.04 um | 40/40 route; kit DRC 0 (alone and abutted) |

So 12 tracks (5.04 um) is the smallest row at which the whole combinational set routes with our
generator, against 17 tracks (7.14 um) for the nearest public 3.3 V SG13G2 library, which shares
its taps with the rails. The bands 0.80 / 1.20 um leave a 1.88 um gap between the device bands
(four poly-contact lanes at drive-1 widths). The resettable flip-flop is not drawn yet: it
needs split gates (different N and P gate nets in one column), which the generator does not
have; when it does, the study is re-run with the flop and this choice revisited.

## How cells are generated

A cell is a stick diagram (`wardrow/cells.py`): the N row and the P row as alternating diffusion
and gate nets in one shared gate order (`'a|b'` marks a diffusion break), plus widths and
lengths. Drives and multi-stage cells are composed from the drive-1 sticks, never copied:
`fingers` puts k mirrored copies side by side (inverters, buffer stages), `folds` turns every
device of a drive-1 stick into k adjacent parallel fingers and enumerates the consistent N/P
gate orders, fewest diffusion breaks first (drive-2 logic), and `chain` joins two stages so they
share a diffusion (buffers, and3).

The generator (`wardrow/layout.py`) places gate columns at the contacted or uncontacted pitch
the rules give, contacts every diffusion that connects anywhere, draws poly with contacts in the
gap, and joins adjacent gates of one net with a poly bar (so one input of a multi-finger device
is a single terminal and Metal1 crosses the bar freely). `wardrow/route.py` routes every net in
Metal1 on the track grid (0.42 um rows; slots at contact, gate and Metal2-track x) by negotiated
rip-up and reroute: fixed shapes (rails, contact stripes) are never crossed, routed nets are
ripped up at a rising price until no two nets are closer than M1.b, bends cost one pitch, and a
wire that would run beside its own net closer than M1.b (a notch) is refused. Signal contact
stripes stop short of the track next to each rail so that track stays a lane over the devices.
Pins end on a pad at a Metal2-track x. When a stick does not route, the next variant is tried;
when none does, the build stops naming the cell and the net.
