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
| row height | **14 Metal1 tracks = 14 x 0.42 = 5.88 um** | `row_tracks`; Metal1.PITCH of `sg13g2_tech.lef` |
| site | **`wr33site`, 0.48 x 5.88 um** (one Metal2 pitch) | Metal2.PITCH |
| rails | Metal1 0.26 um, centred on y = 0 (VSS) and y = 5.88 (VDD), full cell width | Cnt.a + 2 M1.c1 (covers the tap contacts) |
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
| NMOS band (Activ bottom fixed, up to `wn_max` 0.84) | 0.58 .. 1.42 | pSD.j1 (0.40) from the tap pSD to the NFET gate |
| gap: poly contacts, routing lanes | 1.42 .. 3.00 (1.58; three poly-contact tracks) | >= NW.d1 + NW.c1 = 1.24 |
| NWell lower edge | 2.21 | midway between NW.d1 above NMOS and NW.c1 below PMOS |
| PMOS pSD | 2.60 .. 5.70 | pSD.i1 (0.40) around the PFET gate |
| PMOS band (Activ top fixed, up to `wp_max` 2.30) | 3.00 .. 5.30 | pSD.i1 + pSD.d1 below the n-tap |
| n-well tap (Activ 0.30, no pSD) | 5.73 .. 6.03 | pSD.d1 (0.03) from the PMOS pSD |
| NWell upper edge | 6.65 (0.77 past the VDD axis) | NW.e1 (0.62) around the n-tap |
| ThickGateOx | -0.42 .. 6.30 | TGO.a (0.27) around the taps; TGO.c |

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
which every meeting of two cell edges in a row occurs once up to mirror image, in normal and
flipped rows: a cell's right edge against another's left edge for every ordered pair, and, since
the LEF allows `SYMMETRY X Y` and placers mirror cells (OpenROAD's `optimize_mirroring`), right
against right and left against left for every unordered pair (one of the two cells mirrored in
x); plus a row of tapless fill between tap cells. (The array once repeated the ordered pairs with
both cells mirrored, the mirror image of the same meetings, and never showed right against right
or left against left; the new sequence has as many cells, n (2n + 1) + 1.)

## Channel length: NMOS 0.60 um, PMOS 0.50 um

The deck allows 0.45 um (NFET, Gat.a3) and 0.40 um (PFET, Gat.a4). The kit's process spec grades
HV-NMOS at VGS up to 3.3 V only for L >= 0.6 um and HV-PMOS for L >= 0.5 um, and our rail reaches
3.63 V.

- **NMOS 0.60 um.** [`reports/l_sweep.md`](reports/l_sweep.md) (`make lsweep`): NMOS-off leakage at
  tt 125 C is 29.7 pA at Ln 0.45 and 7.54 pA at 0.60 (3.9x lower; ff 3.63 V 125 C: 159 vs 26.2 pA),
  and the NMOS is inside its graded range only from 0.60.
- **PMOS 0.50 um.** [`reports/sizing.md`](reports/sizing.md) (`make sizing`): at Wp 1.80 um the
  PMOS-off leakage x rise delay is 17.8, 18.0, 18.2, 19.1 pA ns at Lp 0.40, 0.50, 0.60, 0.80. A
  longer PMOS buys no leakage that a narrower one would not buy for the same delay, and costs input
  capacitance; 0.50 is the shortest graded length.

The gate poly is 0.60 wide over the NMOS and up to Gat.d below the PMOS Activ, 0.50 over the PMOS;
the contacted gate pitch is set by the longer gate.

## Sizing rule (`wardrow/sizing.py`)

One rule for every cell, no per-cell numbers; its parameters are in `rules/template.csv`:

- a single PMOS is `wp_unit` = **1.80 um**, a single NMOS `wp_unit / pn_ratio` = **0.84 um**
  (`pn_ratio` 2.14: an inverter's rise and fall at 50 fF differ by 11 % at tt in the sweep);
- a device in a series stack of k is widened by the measured gain at which the stack drives
  like the unit device (`stack_gain_n` 1.5 / 2.0 / 2.5, `stack_gain_p` 1.9 / 2.7 / 3.3 for
  k = 2 / 3 / 4, [`reports/sizing.md`](reports/sizing.md)), up to the device band; each stick row
  takes the width of its deepest stack. With the bands below, every NMOS is 0.84 um (the band: a
  wider NMOS stack would need a second finger, which the row study found not worth its area)
  and a PMOS stack 2.30 um (the band);
- a feedback device (a diffusion on the other row's rail: the Schmitt stage's, below) lies on no
  rail-to-output path: it is `feedback_ratio` x its row's width;
- drive k is k parallel fingers of every device; two-stage cells taper (buffers x k/4 then x k,
  and3 nand3 x k/2 then x k; xor2, xnor2, mux2 every stage before the output stage x k/2).

## Row height: 14 tracks, bands 0.84 / 2.30 um

[`reports/row_height.md`](reports/row_height.md) (`python -m wardrow.rowstudy`) routes all 48
cells at candidate rows (height, device bands, unit width and P/N ratio, all sized by the rule
above), extracts the eleven QoR cells and measures them with the QoR bench beside the other
3.3 V library for this kit. It keeps the candidates that meet every target (geo-mean area
<= 0.9, ss delay at 50 and 10 fF <= 1.3, worst-state leakage at ss 125 C <= 0.75 of the peer,
no drive-1 transition above 1.5 ns at 50 fF ss) and ranks them by area x delay:

| tracks | bands N / P | area | delay 50 / 10 fF | leakage | worst transition | |
|---|---|---|---|---|---|---|
| 13 (5.46 um) | 0.80 / 1.80 | 0.79 | 1.31 / 1.23 | 0.65 | 1806 ps | delay and transition missed |
| 14 (5.88 um) | 0.84 / 2.00 | 0.85 | 1.26 / 1.21 | 0.68 | 1646 ps | transition missed (nor3_1) |
| **14 (5.88 um)** | **0.84 / 2.30** | **0.85** | **1.24 / 1.21** | **0.73** | **1453 ps** | **chosen** |
| 15 (6.30 um) | 1.06 / 2.20 | 0.91 | 1.15 / 1.14 | 0.75 | 1520 ps | area, leakage, transition missed |

So the row is **14 tracks (5.88 um)**. The gap between the bands (1.58 um) holds three
poly-contact tracks; a PMOS band above 2.30 um at this height leaves a221oi/a211oi unroutable
by our generator. The earlier 12-track row (0.80 / 1.20 um bands) cannot hold a 1.80 um PMOS
without folding it in two, which doubles every drive-1 cell's width. The resettable flip-flop
(`wr33_dfrbp_1/2`) is now drawn at this row with in-cell Metal2 (below); the study has not been
re-run with it. When it is, note that the generator now routes a cell that Metal1 alone does not
route with the second layer before it calls the cell unroutable, so a candidate row's
"unroutable" count means "not even with Metal2".

## Schmitt-trigger input buffer (`wr33_schmitt_1`, `wr33_schmitt_2`)

![wr33_schmitt_1 as generated](img_schmitt_1.png)

*`wr33_schmitt_1` (12 sites) drawn by `make render CELL=wr33_schmitt_1 PNG=docs/img_schmitt_1.png`. Left
segment: the stacks on A; middle segment: the two feedback devices, each strapped in Metal1 across the
gap to the other row's rail; right segment: the output inverter.*

X = A with hysteresis: the classic six-transistor stage s = !A, then an output inverter X = !s
(drive k: k inverter fingers; the stage stays at drive 1). The stage has an NMOS stack of two on A
(VSS - nx - s) and a PMOS stack of two on A (VDD - px - s); a feedback NMOS, gated by s, runs from
nx to VDD and a feedback PMOS from px to VSS. While s is high the feedback NMOS holds nx near
VDD - Vtn, so the lower NMOS must pull nx down against it before the upper one conducts: the
input must rise past VT+ > VDD / 2; the PMOS side mirrors this for VT- on the way down. Why this
topology:

- The thresholds are set by ratios of devices of one kind (the lower NMOS against the feedback NMOS
  for VT+, the PMOS pair for VT-), so they track process, voltage and temperature together: VT+ is
  0.63 - 0.65 VDD and VT- 0.36 - 0.38 VDD at all five corners
  ([`reports/schmitt.md`](reports/schmitt.md)).
- It is static and self-contained: no DC current in either state, no dependence on the driver
  (an inverter with a weak latch gets its hysteresis from fighting whatever drives it, which a
  cell cannot know), and fewer devices than two threshold inverters and a latch.
- The output inverter restores full swing, keeps the load off the feedback node s, and makes the
  cell a buffer (function "A", as Liberty and Verilog describe it; no hysteresis attribute).

What the generator does for it (no per-cell number, nothing that changes another cell; the 54
other cells' shapes are identical):

- A **feedback device** is any device with a diffusion on the other row's rail
  (`sizing.feedback`). It lies on no rail-to-output path, so the stack rule does not size it:
  it is `feedback_ratio` x its row's width (`sizing.device_widths`). Its row's width still comes
  from the stacks (both stacks of two: NMOS 0.84 um, PMOS 2.30 um, the bands).
- It sits in a **diffusion of its own** (`cells.feedback_apart` keeps only such sticks), since its
  width may differ from the row's and nothing else in its row shares its opposite-rail diffusion.
- Its opposite-rail diffusion gets a **signal stripe**, and the Metal1 router joins it to a stripe of
  that rail in the other row (a strap across the gap between the bands). In one Metal1 layer the
  two straps, VDD down to the NMOS and VSS up to the PMOS, must not cross, so the sticks are tried
  in order of strap length (`cells.strap_length`), then of diffusion breaks.

**Feedback width.** `feedback_ratio` (rules/template.csv) = **1.0**, from
[`reports/schmitt_sweep.md`](reports/schmitt_sweep.md) (`make schmittsweep`): the ratio swept 0.4 -
1.0 on the schematic at five corners. Each 0.1 adds about 0.08 V of hysteresis at tt and 2 - 3 %
of delay at 50 fF; we take the widest feedback that keeps the thresholds 0.03 VDD inside every
limit at every corner, since hysteresis is what the cell is for. The device band caps the ratio at
1 (the feedback device as wide as the stack it feeds).

**Limits** (`wardrow/char/schmitt.py`; `make schmitt` and `tests/test_schmitt.py` hold the
extracted cells to them at every corner): VT+ <= 0.70 VDD and VT- >= 0.30 VDD, so a driver at CMOS
input levels (VIH 0.7 VDD, VIL 0.3 VDD) is read right; hysteresis >= 0.20 VDD (594 mV at ss
2.97 V), the noise margin the cell is for (supply and substrate bounce beside the VCO's inductor,
slow edges). The limit is set where a feedback half as wide as the rule's (hysteresis 0.15 - 0.17
VDD) already fails it; the cells measure 0.26 - 0.28 VDD.

## How cells are generated

A cell is a stick diagram (`wardrow/cells.py`): the N row and the P row as alternating diffusion
and gate nets in one shared gate order (`'a|b'` marks a diffusion break), plus widths and
lengths. Drives and multi-stage cells are composed from the drive-1 sticks, never copied:
`fingers` puts k mirrored copies side by side (inverters, buffer stages), `folds` turns every
device of a drive-1 stick into k adjacent parallel fingers and enumerates the consistent N/P
gate orders, fewest diffusion breaks first (drive-2 logic), and `chain` joins two stages so they
share a diffusion (buffers, and3). Multi-stage logic (`staged`: xor2, xnor2, mux2) binds base
sticks to the cell's nets (each stage's own internal nets kept apart) and gives every stage its
finger count; up to five gate columns it enumerates every column order with `folds` (stages
interleave and share diffusion), beyond that it chains the stages in every order. Net names may
not differ only in case (SPICE and the CDL fold case).

- `xor2`: X = !((A&B) | q), q = nor2(A, B): 10 devices, and A and B drive two gates each with no
  input inverters (two inverters plus an a22oi would take 12 devices and put an inverter delay
  before half the inputs of the second stage).
- `xnor2`: the dual, Y = !((A|B) & q), q = nand2(A, B), 10 devices.
- `mux2`: S inverter, a22oi m = !((A0&!S) | (A1&S)), output inverter: 12 devices. A single-stage
  static gate is inverting, so a buffered mux needs the third stage; transmission gates would
  need different gate nets over the N and P device of one column, which the stick model does not
  draw.

The one-width-per-row rule makes every PMOS of these cells 2.30 um (each has a two-high PMOS
stack), the inverters of mux2 included.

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
when none routes in Metal1, every variant is tried again with the second layer (below); when none
does, the build stops naming the cell and the net.

### The flip-flop: many stages, one row

`SEQUENTIAL["dfrbp"]` is eight stages (the three cross-coupled NAND latches of the classic
edge-triggered flop, RESET_B into s2, s4 and qb, an output inverter per side): 36 devices, 18 gate
columns at drive 1. `staged` composes it like the other multi-stage cells (a stage that drives a
cell output x k, every other x k/2, so drive 2 doubles both output inverters), but 8! stage orders
times 4^8 gate-order variants are too many to chain one by one (more than `CHAIN_STICKS`), so it
ranks the stage orders instead: a depth-first walk keeps the `RANKED_ORDERS` orders whose densest
boundary between neighbouring stages is crossed by the fewest nets (then the fewest crossings in
all), a dynamic programme orients each stage (every variant, as drawn and mirrored) for the fewest
diffusion breaks, and the sticks are tried by fewest breaks, then least dense (`RANKED_STICKS`).
Each NAND's NMOS stack has the output at one end and VSS at the other, so two stages share a VSS
diffusion and the 8 stages need at least 3 breaks; the ranked sticks reach it (drive 2: 2, the
doubled inverters share VSS on both sides). The old chain of the stages in the description's order
took 6 breaks (45 sites at drive 1).

| cell | sites | width x height | area | Via1 | Metal2 (`pytest tests/test_flop_layout.py -s`) |
|---|---|---|---|---|---|
| `wr33_dfrbp_1` | 41 | 19.68 x 5.88 um | 115.7 um2 | 23 | 11 runs, 21.8 um |
| `wr33_dfrbp_2` | 45 | 21.60 x 5.88 um | 127.0 um2 | 20 | 10 runs, 16.9 um |

### The second layer: Metal2 where Metal1 does not route

![wr33_dfrbp_1 as generated](img_dfrbp_1.png)

*`wr33_dfrbp_1` (`python -m wardrow build wr33_dfrbp_1`, then `klayout -zz -r
wardrow/klayout/render.py -rd gds=build/gds/wardrow33.gds -rd cell=wr33_dfrbp_1 -rd
out=docs/img_dfrbp_1.png -rd size=1500x520`; colours as above, magenta hatched Metal2, dark
violet Via1). Stages from the left: nand2 s1, nand3 s2, nand3 s3, nand3 s4, nand3 qb, inverter
Q_N, nand2 qa, inverter Q.*

Every cell of the library routes in Metal1 alone and has no Metal2 or Via1 (their shapes are
identical to those before the second layer existed: `python -m wardrow.verify.same OLD.gds
NEW.gds`). The flip-flops do not: their densest column boundary is crossed by 4 nets while the
gap offers three poly-contact tracks (plus the two lanes by the rails, reached only between
stripes), and every output that joins its NMOS and PMOS stripes in Metal1 cuts all three gap
tracks at its x. None of the 18 least dense orders, each oriented for the fewest breaks, routed in
Metal1 even with 4000 rounds and a patience of 200 (10x and 12x the template's); the 120
orders tried before them failed too.

So the router (`wardrow/route.py`) takes a second layer, used only for a cell that no variant
routes in Metal1:

- Metal2 nodes only at the Metal2 tracks of the tech LEF (interior x = k x 0.48 um), joined by
  **vertical** wires only (Metal2's routing direction), each node with a Via1 to the Metal1 node
  below it; the via takes the pin pad (0.30 um: V1.c1 on every side).
- A Metal2 wire is max(M2.a, V1.a + 2 M2.c) = 0.20 um wide and reaches max(V1.a / 2 + M2.c1,
  (M2.d / width - pitch) / 2) = 0.15 um past its end nodes: the via endcap, and M2.d for a hop of
  one track. Two runs of a net closer than M2.b on one track are joined. Spacing between nets is
  M2.b in the router's conflict test, like M1.b in Metal1.
- A via costs `router_via_pitches` (4) Metal1 pitches of wire. After routing, every net that uses
  a via is routed again with the other nets fixed: first in Metal1 alone, else with Metal2 and vias
  priced so that a via costs as much as a Metal1 wire across the cell; the new route is kept when
  it is free of conflicts and uses less Metal2 (fewer vias, then less wire), and the pass repeats
  until it improves no net. In `wr33_dfrbp_1` this took the router's 25 vias and 27.1 um of Metal2
  down to 23 and 21.8 um.
- Pins stay on Metal1, on a pad at a Metal2-track x. The Metal2 of a via that the block router
  would drop on the pin (M2.c1 endcaps) is reserved: no in-cell Metal2 of another net comes
  within M2.b of it (a conflict in the router), nor of its own net (that Metal2 is OBS to the
  block router). `wardrow.verify.access` checks it from the GDS alone.
- The LEF has OBS for exactly the in-cell Metal2 and Via1 shapes: a full-cell Metal2 OBS would
  take every pin away from the block router (DRT-0073). The LEF of the Metal1-only cells is
  byte-identical.

In the flop the second layer carries the outputs' hops over the gap (a via on an NMOS or PMOS
stripe's track, a Metal2 run over the poly-contact tracks, a via on the other side), leaving the
gap's tracks to the horizontal runs between the gates.
