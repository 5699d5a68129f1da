# wardrow

An open 3.3 V standard-cell library for the IHP SG13G2 130 nm BiCMOS kit, on the thick-oxide
`sg13_hv_nmos` / `sg13_hv_pmos`: the digital logic around an LC-VCO PLL (divider, swallow counter,
lock-detect decode). Every cell carries its own pSD substrate tap under VSS and n-well tap under
VDD; sizing is leakage-first (L = 0.60 um, stacks). Layout is generated with gdstk from a rule
table and checked with the kit's own KLayout DRC and LVS decks.

## Two commands on a fresh machine

```
make          # builds the library: build/gds/wardrow33.gds (creates .venv, installs pinned packages)
make test     # all checks: rule table vs kit, generator, kit DRC, kit LVS, tap check, planted faults
```

The machine provides the tools (klayout, magic, netgen, ngspice, yosys, openroad, sta) and the kit
at `$PDK_ROOT/ihp-sg13g2`; `$PYTHON_EXE` must be the Python that runs the kit's `run_drc.py` /
`run_lvs.py`. A missing `PDK_ROOT`, kit file, tool or `PYTHON_EXE` stops with one line naming it.
The machine sets `PDK=sky130A`; the Makefile sets `PDK=ihp-sg13g2` for every kit script (and
refuses `make PDK=<other>`). Python packages (gdstk, numpy, jinja2, liberty-parser, pytest; pinned
in `requirements.txt`) go into `.venv` by the Makefile. All output goes to the git-ignored `build/`.

## Other targets

| target | what |
|---|---|
| `make drc` | kit `run_drc.py --no_density` (extra thick-oxide rules on) on every cell alone plus the abutment array, one run |
| `make lvs` | kit `run_lvs.py` per cell against `cells/<name>/<name>.cdl`, verdict read from the log, `JOBS` in parallel |
| `make taps` | our tap check: every tap contacted to its rail |
| `make xor` | KLayout XOR of Activ, GatPoly, Metal1 against every kit stdcell and io cell: no cell of ours equals one |
| `make check` | all four |
| `make render CELL=wr33_inv_1` | PNG of a cell (KLayout) |
| `make lsweep` | channel-length sweep, writes `docs/reports/l_sweep.md` |
| `make leakage` | leakage-first sizing report, writes `docs/reports/leakage.md` |
| `python -m wardrow.rowstudy` | row-height study, writes `docs/reports/row_height.md` (about 5 min) |

Any command takes `--rules FILE` (a different rule table, e.g. for a planted fault) and cell names.

## Layout of the repository

- `rules/sg13g2.csv` every SG13G2 value the generator uses, named as the kit deck spells it, with
  the kit key and file it comes from; `rules/layers.csv` layer numbers; `rules/template.csv` our
  template choices (row tracks, bands, default L, names).
- `wardrow/` `rules` (tables), `template` (row, rails, wells, taps), `layout` (columns, contacts,
  poly, Metal1 router, pins), `cells` (stick diagrams and sizes), `gds`, `library`,
  `route` (Metal1 router), `verify/` (kit DRC, kit LVS, tap check, XOR, abutment array),
  `char/` (ngspice benches: L sweep, leakage).
- `cells/<name>/<name>.cdl` hand-written schematics (the LVS reference).
- `docs/template.md` the row template, channel-length and height choices; `docs/reports/` short
  generated reports.
- `tests/` pytest; `tests/cases/` inputs we write.

## Cells

40 cells, one row height (5.04 um, 12 tracks), one site (`wr33site`, 0.48 um); sizes in
[`docs/reports/cells.md`](docs/reports/cells.md), leakage and drive per cell in
[`docs/reports/leakage.md`](docs/reports/leakage.md):

- `tap`, `fill_1/2/4`, `tiehi`, `tielo`
- `inv_1/2/4/8`, `buf_2/8`
- `nand2/3/4`, `nor2/3/4`, `and3`, `a21oi`, `a22oi`, `a211oi`, `a221oi`, `o21ai`, `o22ai`, `o211ai`,
  each at drive 1 and 2

All prefixed `wr33_`. Each has a hand-written `cells/<name>/<name>.cdl`.
