# gridtmrgen

gridtmrgen generates a 3.3 V cell library for IHP SG13G2 in which every
transistor is a thick-oxide device (sg13_hv_nmos, sg13_hv_pmos) at L = 0.45 um.
The library serves housekeeping logic, such as power sequencing and
configuration registers, in space electronics. Its central cells are
single-event hardened registers built from a plain flip-flop, a majority voter
and guard-gate filters.

Every cell is drawn on the project's own row template, hv33, which is fixed in
`rules/hv33.toml`. One call of the generator builds the schematic, the layout,
the LEF abstract and the Verilog model of every cell from that file.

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
| hvtmrdff_x1 | D, CK, Q | spatial TMR flip-flop | | not drawn yet |
| hvttmrdff_tight_x1 | D, CK, Q | temporal TMR, T = 300 ps | | not drawn yet |
| hvttmrdff_slow_x1 | D, CK, Q | temporal TMR, T = 600 ps | | not drawn yet |
| hvggf_x1 | A, Y | guard-gate filter | | not drawn yet |
| hvinv_x1, hvinv_x4, hvbuf_x2, hvtiehi, hvtielo, hvfill_1, hvfill_2, hvfill_4 | | row cells | | not drawn yet |

Every site is 0.48 um wide and every row 5.88 um (14 Metal1 tracks) high.
Widths come from `build/report/generator.md`, which also says which tool drew
each cell.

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
Liberty, the specify blocks of the Verilog models and the datasheets follow
once the cells are characterised.

## Studies

`make strike` extracts hvdff_x1 and measures how long one 1000 fC strike holds
a CK or D net of three flip-flops past VDD/2, for HV inverter drivers of one,
two and four fingers, at tt and ss. It also strikes the shared strobe of three
plain flip-flops, as a lock bit without guard gates would have. The results go
to `doc/studies/strike_width.md`, and they set the guard-gate delays of the TMR
cells once those are drawn.

## Sign-off state

`signoff/pending` lists everything that is not built or not met yet, each with
its reason. No release is made while it holds a row. `doc/design_review.rst`
keeps the review of the plan and the test or run that covers each case.

## Repository

| folder | holds |
|---|---|
| `gridtmrgen/` | the generator |
| `rules/` | the row template |
| `views/` | committed CDL, LEF and Verilog, all generated |
| `signoff/` | the sign-off configuration, the locked specification limits and the pending list |
| `doc/` | the design review and the studies |
| `benches/` | SPICE decks of the studies |
| `tests/` | unit tests, their inputs in `tests/cases`, and fault patches in `tests/faults` |
