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
Verilog model of every cell from these two files. The characteriser then
measures the extracted cells with ngspice and writes their Liberty, whose
typical delays go into the Verilog models' specify blocks.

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
pytest, all from PyPI), then runs four stages, each after the one before:
it builds every cell and view into `build/`, extracts the cells with `signoff
extract`, characterises them and writes their Liberty and the Verilog models
with the fresh typical delays, and places and routes the block with
OpenROAD-flow-scripts, which must be installed at `$FLOW_HOME`, on the views
in `build/`. A cell without a fresh Liberty stops the build. `make test` runs
the unit tests and, beside them, `signoff run signoff/hvlib.toml` whole on the
build that `make` left, then prints `signoff/pending`. `doc/budget.md` gives
the time of every stage.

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
| hvinv_x1 | A, Y | Y = !A, one finger | 3 | drawn |
| hvinv_x4 | A, Y | Y = !A, four fingers | 8 | drawn |
| hvbuf_x2 | A, Y | Y = A, one finger into two | 7 | drawn |
| hvbuf_x4 | A, Y | Y = A, one finger into four | 10 | drawn |
| hvtiehi | Y | constant 1 | 3 | drawn |
| hvtielo | Y | constant 0 | 3 | drawn |
| hvfill_1, hvfill_2, hvfill_4 | VDD, VSS | rails, wells and ThickGateOx only | 1, 2, 4 | drawn |

Every site is 0.48 um wide and every row 5.88 um (14 Metal1 tracks) high.
Widths come from `build/report/generator.md`, which also gives each cell's
device and net count and says which tool drew it.

The row cells use fingers of the one device width of the template (0.76 um),
so drive grows with width. hvbuf_x4 drives strobe and clock nets into several
TMR pins, and hvbuf_x2 or hvinv_x4 one TMR pin. For comparison, the kit's thin-oxide sg13g2_inv_1
is 3 sites and sg13g2_buf_2 5 sites wide on its 3.78 um row. The tie cells hold
the gate of their output device through a diode-connected device of the other
type, so no gate connects to a rail. The fill cells carry the row's NWell
and ThickGateOx, so a filled gap keeps the oxide continuous (TGO.e).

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

hvggf_x1 is marked `dont_use` in its Liberty. Its function is that of a
buffer, so a sizing or synthesis tool could otherwise insert a 2 ns filter as
one. A design instantiates it by name.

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
| functional model (Verilog) with typical specify delays | `views/verilog/CELL.v` | `build/verilog` |
| timing and power (Liberty) | `views/liberty/CORNER/CELL.lib` | `build/liberty` |
| max_capacitance of every output | `views/max_capacitance.toml` | `make strike` |
| generator report | not committed | `build/report/generator.md` |

The schematic is written from the cell's own netlist in
`gridtmrgen/layout/circuits.py` before the layout is drawn, and LVS compares the two.
The schematic of hvtmrdff_x1 defines its copy cell and takes hvggf_x1,
hvdff_x1 and hvmaj3_x1 from their own files. Pins are on Metal1. Where a net of
a cell is drawn in more than one Metal1 piece (A and Y of hvggf_x1), the pieces
are joined with Via1 on the Metal2 tracks, short Metal2 stubs and Metal3.
No datasheets are written yet, and the pending list holds them
(`views:datasheets`). Until then, the Liberty at each corner and the bench
figures below give each cell's timing, power and leakage.

## Characterisation

`make liberty` characterises every drawn cell at the specification's corners
(tt at 3.3 V and 25 C, ss at 3.0 V and 125 C) with the kit's cornerMOShv.lib,
on the netlists that `signoff extract` writes to `build/extracted`. No colder
corner is characterised. Each ngspice run has one thread and a folder of its
own under `build/characterise/runs`, and a process pool runs as many as the
machine has cores. `rules/liberty.toml` holds the table indices and the time
each event is given to settle, with their reasons.
`MODELS="hvdff_x1 hvmaj3_x1"` limits the run to some cells.

| figure | method |
|---|---|
| delay and output slew | one deck per arc and input slew, one DUT per load; 5 slews (0.04 to 2 ns, 20 to 80 %) by 5 loads (1 to 75 fF on an x1 output, times the drive of the cell's output stage: 150 fF for hvbuf_x2, 300 fF for hvinv_x4 and hvbuf_x4), delays at 50 % |
| voter arcs | every side state that lets the input through, the slowest taken at each point |
| pin capacitance | input charge over the swing at 0.25 ns and the lightest load |
| internal energy | supply charge times VDD, less the load's C V^2 where the output rises |
| setup and hold (hvdff_x1) | bisection of all 9 points of the 3 by 3 table in one ngspice run per step, 12 steps from a 4096 ps bracket; each DUT meets the four limits on four successive clock edges; the same on the 4 by 4 grid of the TMR copies' slews from a 1024 ps bracket |
| hold of the TMR cells | bisection at the middle point on the whole cell, both D edges in one deck, CK at rest and D taking the value the setup before the edge, through the fastest slew in one search and through the slowest in another, the later hold kept; 13 steps from a 1024 ps bracket |
| minimum CK pulse width | bisection on a high and a low pulse that must store D in every copy |
| leakage | operating point of every when-state, from node voltages that a transient left after clocking the state in |

A flip-flop's when-states are clocked in once a cell and corner by a
powered-up transient. The TMR cells have no operating point of their own that
Newton's method finds, so that transient starts from 0 V with `uic` and ramps
the supply. The operating point of each state is then solved from the node
voltages where the transient left it, which gives the state's leakage, and its
node voltages are stored. Every later flip-flop deck starts from a stored
state.

The TMR cells are too large to simulate at every table point, so their tables
are composed from measured parts, and their hold is searched on the whole
cell at one point:

- CK to Q is the delay from CK to the second copy's stored node, which depends
  on the input slew only, plus the voter's delay from that node to Q, which
  depends on the load only. One deck per slew drives one cell at the load of
  the same index.
- Setup and hold are one point of the cell's setup and hold contour. A guard
  gate passes an edge sooner the more recently its input moved the other way,
  as the inner nodes of its stacked line drift while it rests, and a value
  that stands on D for less than the guard gate's cut-off never reaches a
  copy. Setup is therefore the same at every table point: the D rest of
  `[rest]` in `rules/liberty.toml`, 2.0 ns at tt and 3.0 ns at ss, as long
  again as the slowest constraint ramp (2 ns, 20 to 80 %) is longer than the
  fastest (0.04 ns), which gives 5.27 ns at tt and 6.27 ns at ss. A value
  that STA accepts then stands at its rail at least 1.93 and 2.93 ns, over
  the guard gate's cut-off of 1625 and 2497 ps, whatever the slews of the
  edges that bring and end it. Hold is taken with CK at rest since power-up,
  where the CK guard gates are slowest, after D took the value only the setup
  before the edge, once through the fastest constraint slew and once through
  the slowest, and the later of the two stands. At the middle point (0.25 ns
  slews) hold is bisected on the cell's own netlist, both D edges in one deck
  for each take, every copy having to store (`[contour]`, 13 steps from a
  1024 ps bracket, 0.125 ps). In every TMR cell the slowest take, whose ramp
  ends latest, gave the later hold: 0.875 ps later at tt and 6.625 ps later
  at ss for a falling D, 0.75 and 2.0 ps for a rising D (run l43c of the CI
  budget). Takes through the slews in between are not searched.
- At the other eight points each copy's hold is composed: hvdff_x1's own limit
  at the slews that the copy's guard gates (or delay lines) give its
  flip-flop, moved by the copy's CK path delay less its D path delay, with
  the D path measured after the same moves the setup before through the
  fastest and the slowest slew, the faster of the two taken, and the CK path
  from rest, the worst copy taken. The table takes these, raised by as much
  as the composition fell short of the search at the middle point, and never
  lowered. hvdff_x1's own limits are searched
  for this on a 4 by 4 grid of the copies' slews at each corner
  (`[composition]`, 0.06 to 0.30 ns at tt and 0.10 to 0.46 ns at ss), since
  its Liberty table, read between 0.04, 0.25 and 2 ns, was up to 7 ps off
  there. These points are not simulated on the TMR netlists
  (`review:tmr_constraint_points`).
- The characteriser also composes setup from the slowest D path (from rest)
  with the fastest CK path (CK low only the CK rest of `[rest]` before the
  edge, 2.0 ns at tt and 3.0 ns at ss at the fastest slew, and as long again
  as a slower ramp is longer) and refuses a cell whose composed setup is
  longer than its setup at any point.
- Minimum CK pulse widths are simulated on the whole cell with CK at rest
  before the pulse and 0.04 ns slews, and lie above the guard gates' cut-off.
  A slower clock needs a wider pulse, which the Liberty does not say
  (`review:pulse_width_slews` on the pending list). min_pulse_width_low is at
  least the CK rest of `[rest]`, 2.0 ns at tt and 3.0 ns at ss, from which
  setup was composed.
- signoff's arcs check tries each setup 30 % short with D then held, where a
  contour setup still stores, so signoff/hvlib.toml declares setup in
  `[models] differs` for the library. The benches tmr_constraints and
  dff_constraints judge every setup and hold one tolerance either side
  instead, hvdff_x1's too.

`tests/test_hand_figures.py` compares one figure of each kind with a hand
calculation from the extracted netlist and the kit's devices, at tt (figures
as the test printed them on the committed Liberty):

| figure | Liberty | hand calculation |
|---|---|---|
| D capacitance of hvdff_x1 | 4.15 fF | 5.26 fF, gate oxide over W (L + 2 overlaps) of its two gates plus its wire |
| fall delay of hvdff_x1 from 12 to 75 fF at 0.25 ns | 287 ps | 268 ps, the added charge to VDD/2 over the output NFET's mean current (388 uA) |
| CK rise plus fall energy of hvdff_x1 at 0.25 ns | 275 fJ | 322 fJ, C V^2 of the clock phases ckn and ckb, gates and wire |
| leakage of hvmaj3_x1 in A&B&C | 0.7463 pW | 0.7458 pW, every device alone at the cell's operating point |

The same file compares the strike width that sets max_capacitance, which
signoff does not re-simulate: a 1000 fC strike on the Y of hvinv_x1, held high
and loaded to its tt limit of 43.36 fF, simulated by the study's code, leaves
1442 ps with a peak of -5.75 V. In the hand calculation the output peaks where
the strike's tail falls to the restoring current and then recharges the load
from the peak to VDD/2 at that current less the rest of the tail, which gives
1553 ps at the 341 uA that a DC sweep of the cell's output over that range
gives, averaged as the recharge weighs it.

CI characterises every cell, and signoff re-simulates the Liberty of every
cell at tt and ss. Each Liberty file records the sha256 of the netlist, the
characteriser, the cell table, the runner and the settings it came from. The Liberty writer
refuses a characterisation whose inputs have changed since it ran, so after a
change to any of them run `make liberty` and commit `views/liberty` and
`views/verilog`.

## Simulation

Every ngspice deck of the project, in the characteriser, the benches, the
strike studies and the unit tests, is written and run by
`gridtmrgen/runner.py`:

- The operating point is solved with KLU and without gmin stepping
  (`.option klu gminsteps=0`). No tolerance is loosened for speed.
- A deck that needs only a known state starts from stored node voltages. They
  are given as `.ic` without `uic`, so ngspice pins every listed node while it
  solves the operating point. With `uic` the transient stopped at its first
  time point on hvdff_x1, since the devices' own nodes start at 0 V.
- The largest step is set phase by phase: by the fastest edge where inputs
  move, and by the length of a hold, which runs as a deck of its own from the
  node voltages where the moving phase ended (the leakage bench). In the TMR
  cells' delay decks the fastest edge is Q's, so they step at 5 ps at the two
  smallest loads and at 10 ps from 12 fF (`step_ps` in `rules/liberty.toml`).
- A transient prints the time where it ended. A run that ends before its stop
  time is run again with trapezoidal integration instead of Gear, then with a
  step of at most 1 ps around the deck's fastest event (or where the run
  stopped), and is a failure if all three stop early. A run that needed a
  second rung is reported with the integration that finished it.
- Each run has one thread and a folder of its own.

## Benches

signoff runs the project's benches on the extracted netlists at tt and ss and
judges the specification's rows with their figures.

| bench | command | figures | rows |
|---|---|---|---|
| ggf | `gridtmrgen/benches/filter.py` | cut-off of hvggf_x1 by bisection in both polarities, line and switching delays, excursion of Y at 0.9 times the cut-off, 1.1 times the cut-off passed, leakage with A at 0 and 1 | ggf_short_removed, ggf_long_passed |
| spacing | `gridtmrgen/benches/spacing.py` | least distance between same-type diffusions of two copies, read from the GDS of each TMR cell | tmr_copy_spacing, ttmr_tight_copy_spacing, ttmr_slow_copy_spacing |
| leakage | `gridtmrgen/benches/leakage.py` | every when-state of every characterised cell, clocked in through a transient, then held 80 ms in a deck of its own from the node voltages where the writes ended, supply current averaged over 80 to 90 ms and 90 to 100 ms (which must agree within 1 %), against Liberty with a floor of 0.01 pW | leakage_states |
| strike_margin | `gridtmrgen/benches/margin.py` | the guard gate's cut-off, then every case of every output at its Liberty max_capacitance and the widest again at 1.25 times the limit where that lies inside the table, and hvinv_x1 at its limit struck into every inverter and buffer at its own | strike_margin, strike_limit_largest, strike_margin_through_stage |
| tmr_constraints | `gridtmrgen/benches/constraint.py` | each TMR cell at the middle table point (0.25 ns slews), every deck from the operating point: setup one tolerance (5 % or 2 ps) longer than the Liberty's with D at rest and CK low only the CK rest of the settings before the edge (2.35 ns at tt and 3.35 ns at ss at these slews), where every copy and voted Q must store; hold with CK at rest and D taking the value only the Liberty's setup before the edge, once through the fastest slew and once through the slowest, one tolerance later, where every copy and voted Q must store after each, and one tolerance shorter, where some copy must miss after one of the two; in the same two histories that setup one tolerance shorter with D moving away at the other edge's Liberty hold, where some copy must miss after one of the two (where both store, each counts as a miss); CK pulses of the Liberty width plus one tolerance storing 0 and 1, with CK at rest before them and after the shortest time at its other level; and a value on D that stands only from one tolerance before its setup to one after the other edge's hold | tmr_constraint_history, tmr_data_window |
| dff_constraints | `gridtmrgen/benches/constraint.py` | hvdff_x1 at the middle table point: setup with D at rest and CK low only the TMR cells' CK rest before the edge, D held, and hold with CK at rest and D moved the TMR cells' D rest before, each one tolerance either side | dff_constraint_limits |
| offset_tight, offset_slow | `gridtmrgen/benches/offset.py` | delay from D to each copy's sampled node ds, both edges, and the offset between successive copies farthest from T | ttmr_tight_offset, ttmr_slow_offset (tt only) |

`tests/test_tmr_strike.py` strikes the idle CK net of each extracted TMR cell
with 1000 fC while D differs from Q, at tt and ss, and checks that no copy
changes and that the next write reaches every copy. `tests/test_offset.py`
finds, at tt, the latest D edge before CK that each copy of
hvttmrdff_tight_x1 still captures, and compares the differences with the
offsets of the bench within 20 %.

The offsets of the committed cells, at tt from the bench in the CI run ci8 of
`doc/budget.md` and at ss from `signoff sim` of each bench (only tt is judged):

| cell | tt | ss |
|---|---|---|
| hvttmrdff_tight_x1 | 285 to 315 ps | 454 to 493 ps |
| hvttmrdff_slow_x1 | 559 to 591 ps | 872 to 957 ps |

## Studies

`make strike` extracts the library's cells and finds, for every output, the
largest load at which the widest transient of one 1000 fC strike stays 10 %
under the guard gate's cut-off at the same corner. The limits are found at tt
and ss (125 C) only. At ss, 3.0 V and -40 C a 1000 fC strike on an output at
its ss limit outlasts the guard gate's cut-off and passes it, so these limits
do not keep a block hard when cold. Each cell is struck on every net but its
rails and inputs (in the TMR cells, on Q and the voter) in every static state,
and a strike that leaves a stored value flipped is an upset, which sets no
limit. The load is bisected on the widest case to 2 % of the cell's load axis.
The limits go to `views/max_capacitance.toml`, from which `make liberty` takes
every output's max_capacitance, and the study to
`doc/studies/strike_width.md`. Run both after any change to a cell's layout or
to the guard gate.

| output | max_capacitance tt | ss |
|---|---|---|
| hvinv_x1, hvmaj3_x1, Q of the TMR cells | 43.36 fF | 52.73 fF |
| hvdff_x1, hvggf_x1 | 39.84 fF | 48.05 fF |
| hvbuf_x2 | 103.1 fF | 114.8 fF |
| hvinv_x4, hvbuf_x4 | 300 fF (axis end) | 300 fF (axis end) |
| hvtiehi | 30.47 fF | 30.47 fF |
| hvtielo | 75 fF (axis end) | 75 fF (axis end) |

The figures are those of run s28 (`doc/budget.md`). A strike that hvinv_x1
at its limit passes through a buffer or inverter loaded to its own limit can
still leave more than the cut-off (1964 ps through hvbuf_x4 at tt), which the
row strike_margin_through_stage shows and the pending list holds.
`doc/studies/guard_gate.md` gives the guard gate's cut-off and its leakage.

`make blockstrike` builds cfgreg8's strobe path and lock bit from the
extracted cells as `block/cfgreg8.v` connects them, with the other registers'
CK guard gates as load, and strikes the strobe filter's state node, every
buffer and clock net and lock_d with 1000 fC at tt and ss, while lock_d is
opposite the stored lock. A strike passes only if no lock copy's guarded clock
crosses VDD/2 and no copy or voted value changes. The results go to
`doc/studies/block_strike.md`. On the netlist before an hvbuf_x4 took over the
strobe buffer (it has not run since) all 68 strikes passed, and the widest clock
transient was 934 ps at tt and 1077 ps at ss with 60 fF of wire a net, against
cut-offs of 1625 ps and 2497 ps. `--spef` takes the routed wiring instead,
which widens the strikes upstream of the clock nets (1005 ps and 1211 ps in
three strikes rerun that way).

## Block

cfgreg8 (`block/`) is an eight-bit TMR configuration register with a lock
bit that uses every cell of the library. Bits 0 to 3 are hvtmrdff_x1, bits 4
and 5 hvttmrdff_tight_x1 and bits 6 and 7 hvttmrdff_slow_x1. While the lock
bit is 1, a strobe rewrites each bit with its own value through hvmaj3_x1
gates used as AND and OR, so no clock is gated. The lock bit is three
hvdff_x1, each with an hvggf_x1 of its own on D and on CK, placed as one copy
at a fixed position, and voted by an hvmaj3_x1. `block/README.md` gives the
ports, the floorplan and the constraints.

    make block        # platform folder and a full OpenROAD-flow-scripts run
    make block-sim    # the netlist over the cells' Verilog models

`make block` writes an ORFS platform from the kit's technology LEF and the
library's LEF, Liberty and GDS in `build/` into a folder outside the repository, then places and routes
the block from scratch into `build/block`. signoff's routed check runs the
kit's DRC and LVS on `build/block/6_final.gds`, and the spacing bench measures
the lock copies in the routed block (`spacing.lock_um`, at least 5.0 um).
`tests/test_block.py` runs the testbench, which writes, locks, writes while
locked and unlocks, and checks that a broken hold path fails it.
`tests/test_timing.py` times the routed block with OpenSTA at tt and ss
(`make block-sta`), and every setup, hold, slew and capacitance slack must be
positive.

| figure | value |
|---|---|
| die | 213.12 x 94.08 um |
| core | 14 rows of 420 sites, 201.6 x 82.32 um |
| instances | 99 cells, 28 hvtap and 579 hvfill |
| utilisation | 62.0 % |
| least spacing of the lock copies | 18.735 um (spacing bench) |
| flow wall time | 129 s on 2 cores (`taskset -c 6,7 make block`) |

## Continuous integration

`.ci/run` installs what it needs, builds and extracts every cell,
characterises every cell, routes the block on the fresh views and then runs
`make test`. It prints each stage's wall and CPU time. On the 8-core machine
(clean clone, run ci36a) it took 3001 s, 50 minutes: 40 s install, 13 s
generation and extraction, 877 s characterisation, 61 s routing and 2007 s for
`signoff run` with the unit tests beside it. With the contour constraints,
`make liberty` took 552 s and `make test` 1034 s on 8 otherwise idle cores
(runs l40b and s40b of the CI budget). On two cores (`taskset -c 0,1`, run
ci2b, of e749089, before the TMR cells' delay decks took their coarser step at
the larger slews, before the strike_margin bench, which adds about 18 minutes
there, before the tmr_constraints bench and the paths decks, which add about
39, and before the TMR cells' hold searches, about 8) it took 9104 s, 152
minutes, over the 60 minutes that the plan allows, and `signoff/pending` lists
the overrun. The CI budget in `doc/budget.md` gives the runs by stage, by
signoff check and by cell.

## Sign-off state

`signoff/pending` lists everything that is not built or not met yet, each with
its reason. No release is made while it holds a row. `doc/design_review.rst`
keeps the review of the plan and the test or run that covers each case.

## Repository

| folder | holds |
|---|---|
| `gridtmrgen/` | the package, one folder a stage (below), with the cell table (`library.py`), the rule file reader and the ngspice runner |
| `rules/` | the row template and the cell parameters |
| `views/` | committed CDL, LEF, Verilog and Liberty, all generated |
| `signoff/` | the sign-off configuration, the locked specification limits and the pending list |
| `block/` | cfgreg8's netlist, constraints, flow configuration and testbench |
| `doc/` | the design review, the CI budget and the studies |
| `benches/` | SPICE decks of the studies |
| `tests/` | unit tests, their inputs in `tests/cases`, and fault patches in `tests/faults` |

| package folder | holds |
|---|---|
| `gridtmrgen/layout` | canvas, circuits, cell layouts, TMR assembly, pins, ties, joins above Metal1, GDS export, and the build of every cell (`python -m gridtmrgen`) |
| `gridtmrgen/views` | LEF, Verilog and Liberty writers |
| `gridtmrgen/characterise` | characterisation of the extracted cells (`python -m gridtmrgen.characterise`) |
| `gridtmrgen/benches` | spacing, filter, offset and leakage benches, and the strike studies |
| `gridtmrgen/block` | ORFS platform and timing of cfgreg8 |

Each cell is one entry of the cell table in `gridtmrgen/library.py`, which
every stage reads: its pins and their use, its circuit, its layout class and
arguments or the cells it is assembled from, its LEF class, its function or
stored nodes, and its marks for the Liberty and the block flow. To add a cell
or a drive, you add its entry there, with a circuit and, for a new layout, a
layout class. Every stage refuses a cell that is not in the table, and
`tests/test_library.py` checks the cell table above and the specification's
cell list against it.
