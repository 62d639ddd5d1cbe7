# gridtmrgen

gridtmrgen generates a 3.3 V cell library for IHP SG13G2 in which every
transistor is a thick-oxide device (sg13_hv_nmos, sg13_hv_pmos) at L = 0.45 um.
The library serves housekeeping logic, such as power sequencing and
configuration registers, in space electronics. Its central cells are
single-event hardened registers built from a plain flip-flop, a majority voter
and guard-gate filters.

Every cell is drawn on the project's own row template, hv33, which is fixed in
`rules/hv33.toml`. The cells' own parameters (the guard gate's delay line and
the TMR copy spacing) are in `rules/cells.toml`, each with its reason. One call
of the generator builds the schematic, the layout, the LEF abstract and the
Verilog model of every cell from these two files.

## Setting up

You need a Linux machine with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11
or later with `venv`, KLayout, Magic, netgen, ngspice and `signoff`. `signoff`
is the project's sign-off tool: it runs the kit's DRC and LVS, extraction and
the other checks that `signoff/hvlib.toml` configures. A cell or a release is
signed off only when the last line of `signoff run` is `SIGNOFF PASS`.

Two commands set up and check the library:

    make
    make test

`make` creates the virtual environment in `.venv` with the pinned packages
(pdkmaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3, klayout and
pytest, all from PyPI) and builds every cell and view that exists into
`build/`. `make test` runs the unit tests, then `signoff run
signoff/hvlib.toml` whole, then prints `signoff/pending`.

After a change to the generator or the rule file, run `make views` and commit
what changed under `views/`. signoff's rebuilt check compares the committed
views with a fresh build.

## Cells

| cell | pins | function | width in sites | state |
|---|---|---|---|---|
| hvdff_x1 | D, CK, Q | Q takes D at the rising edge of CK | 24 | drawn |
| hvmaj3_x1 | A, B, C, Y | Y = AB + BC + CA | 13 | drawn |
| hvtap | VDD, VSS | NWell and substrate ties | 2 | drawn |
| hvggf_x1 | A, Y | Y follows A once A has held for the cut-off | 37 | drawn |
| hvtmrdff_x1 | D, CK, Q | spatial TMR flip-flop | 317 | drawn |
| hvttmrdff_tight_x1 | D, CK, Q | temporal TMR, T = 300 ps | 341 | drawn |
| hvttmrdff_slow_x1 | D, CK, Q | temporal TMR, T = 600 ps | 359 | drawn |
| hvinv_x1, hvinv_x4, hvbuf_x2, hvtiehi, hvtielo, hvfill_1, hvfill_2, hvfill_4 | | row cells | | not drawn yet |

Every site is 0.48 um wide and every row 5.88 um (14 Metal1 tracks) high.
Widths come from `build/report/generator.md`, which also gives each cell's
device and net count and says which tool drew it.

### Guard-gate filter

hvggf_x1 is an inverter from A to ai, one stacked inverter from ai to ad, and a
static C-element whose output Y changes only when A and ad agree. The stack
holds 12 NFETs and 8 PFETs in series (`ggf.line_nmos` and `ggf.line_pmos`),
and its spare PFET gates load ai as MOS capacitors, so the line needs no device
longer than 0.45 um. The C-element is a mirror majority gate with Y fed back as
its third input, so the keeper never fights a switching input and Y holds its
value for as long as A stays still. A pulse on A shorter than the cut-off does
not reach Y. The cut-off and its margin over the widest strike transient are
given in `rules/cells.toml`.

### Spatial TMR flip-flop

hvtmrdff_x1 has the pins of hvdff_x1. It holds three instances of one copy cell,
each a guard gate on D, a guard gate on CK and an hvdff_x1, so no node of a
guard gate feeds two copies. The D and CK pins sit in the gap between the first
two copies. The voter is an hvmaj3_x1 whose output is Q, placed right after the
second copy. The copies' diffusions, ties included, are at least
`tmr.copy_spacing` (5.005 um, the rule plus one grid step) apart. D and CK run
on Metal3 along the whole cell, and each copy's output runs on Metal3 only as
far as the voter, never beside another copy's output, because the flip-flop's
keeper reads its own output. The cell's LEF blocks Metal2 and Metal3 where they
are drawn. The six guard gates take 222 of its 317 sites.

### Temporal TMR flip-flops

hvttmrdff_tight_x1 and hvttmrdff_slow_x1 are hvtmrdff_x1 with offset lines.
Copy k takes guarded D through k offset lines of its own into its flip-flop, so
it samples D k times T later than copy 0 on the same clock edge, and no node of
a line feeds two copies. A line is a stacked inverter and an x1 inverter
(`ttmr_tight.line` and `ttmr_slow.line`). Every line and guard gate ends in an
x1 inverter and drives a short wire, so that the two offsets of a cell match.

## Row template

| item | value |
|---|---|
| site | CoreSiteHV33, 0.48 um by 5.88 um |
| rails | Metal1, 1.22 um, VSS at the bottom and VDD at the top, inside the cell edge |
| pins | Metal1, each signal pin over a Metal2 track (x = 0.24 + k 0.48 um) for at least one Via1 |
| NWell and pSD edge | 2.94 um from the bottom edge |
| ThickGateOx | the whole outline grown by 0.27 um |
| devices | L = 0.45 um, W = 0.76 um |
| ties | both ties under the rails of every cell; no diffusion more than 10 um from a tie of its well |
| copy spacing | 5.0 um between same-type diffusions of two TMR copies |

The rule file gives, for every value, the kit rules that bound it and the
reason for the value. The loader refuses a file that is missing, is not valid
TOML, lacks a key, names another kit, or holds a value past the kit limit that
it cites. The generator refuses a cell in which a diffusion lies farther from a
tie of its well than the rule file allows.

## Views

| view | committed in | built in |
|---|---|---|
| schematic (CDL) | `views/cdl/CELL.cdl` | `build/cdl` |
| layout (GDS) | not committed | `build/gds` |
| abstract (LEF) | `views/lef/CELL.lef`, site in `views/lef/hv33_site.lef` | `build/lef` |
| functional model (Verilog) | `views/verilog/CELL.v` | `build/verilog` |
| generator report | not committed | `build/report/generator.md` |

The schematic is written from the cell's own netlist in
`gridtmrgen/circuits.py` before the layout is drawn, and LVS compares the two.
The schematic of hvtmrdff_x1 defines its copy cell and takes hvggf_x1,
hvdff_x1 and hvmaj3_x1 from their own files. Pins are on Metal1. Where a net of
a cell is drawn in more than one Metal1 piece (A and Y of hvggf_x1), the pieces
are joined with Via1 on the Metal2 tracks, short Metal2 stubs and Metal3.
Liberty, the specify blocks of the Verilog models and the datasheets follow
once the cells are characterised.

## Benches

signoff runs the project's benches on the extracted netlists at tt and ss and
judges the specification's rows with their figures.

| bench | command | figures | rows |
|---|---|---|---|
| ggf | `gridtmrgen/filter.py` | cut-off of hvggf_x1 by bisection in both polarities, line and switching delays, excursion of Y at 0.9 times the cut-off, 1.1 times the cut-off passed, leakage with A at 0 and 1 | ggf_short_removed, ggf_long_passed |
| spacing | `gridtmrgen/spacing.py` | least distance between same-type diffusions of two copies, read from the GDS of each TMR cell | tmr_copy_spacing, ttmr_tight_copy_spacing, ttmr_slow_copy_spacing |
| offset_tight, offset_slow | `gridtmrgen/offset.py` | delay from D to each copy's sampled node ds, both edges, and the offset between successive copies farthest from T | ttmr_tight_offset, ttmr_slow_offset (tt only) |

`tests/test_tmr_strike.py` strikes the idle CK net of each extracted TMR cell
with 1000 fC while D differs from Q, at tt and ss, and checks that no copy
changes and that the next write reaches every copy. `tests/test_offset.py`
finds, at tt, the latest D edge before CK that each copy of
hvttmrdff_tight_x1 still captures, and compares the differences with the
offsets of the bench within 20 %.

The offsets of the committed cells, from `signoff sim` of each bench at tt and ss (only tt is judged):

| cell | tt | ss |
|---|---|---|
| hvttmrdff_tight_x1 | 284 to 313 ps | 454 to 491 ps |
| hvttmrdff_slow_x1 | 558 to 590 ps | 871 to 956 ps |

## Studies

`make strike` extracts the library's cells and measures how long one 1000 fC
strike holds a CK or D net of three flip-flops past VDD/2, for every cell that
can drive such a net: HV inverters of one, two and four fingers, a two-stage
buffer, hvmaj3_x1, hvggf_x1 and the TMR cells, each struck on its output and
inner nets in every state. It also strikes the shared strobe of three plain
flip-flops, as a lock bit without guard gates would have. The results go to
`doc/studies/strike_width.md`, and the widest sets the guard gate's cut-off.
`doc/studies/guard_gate.md` gives the guard gate's cut-off, its margin over
that transient and its leakage.

## Sign-off state

`signoff/pending` lists everything that is not built or not met yet, each with
its reason. No release is made while it holds a row. `doc/design_review.rst`
keeps the review of the plan and the test or run that covers each case.

## Repository

| folder | holds |
|---|---|
| `gridtmrgen/` | the generator |
| `rules/` | the row template and the cell parameters |
| `views/` | committed CDL, LEF and Verilog, all generated |
| `signoff/` | the sign-off configuration, the locked specification limits and the pending list |
| `doc/` | the design review and the studies |
| `benches/` | SPICE decks of the studies |
| `tests/` | unit tests, their inputs in `tests/cases`, and fault patches in `tests/faults` |
