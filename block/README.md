# cfgreg8

cfgreg8 is an eight-bit configuration register with a lock bit, built only
from the hv33 library's own cells. Every bit and the lock bit are written at
the rising edge of `strobe`. While the lock bit is 1, a strobe rewrites each
bit with its own value, so no clock is gated. `cfgreg8.v` is the structural
netlist, and the flow places it as written.

| port | direction | function |
|---|---|---|
| strobe | in | writes the eight bits and the lock bit at its rising edge |
| d[7:0] | in | data written while the lock bit is 0 |
| lock_d | in | next value of the lock bit |
| q[7:0] | out | voted register outputs, each through an hvbuf_x2 |
| locked | out | voted lock bit |
| id[3:0] | out | identification code 4'b1010, from tie cells |

| bits | register cell |
|---|---|
| 0 to 3 | hvtmrdff_x1 |
| 4, 5 | hvttmrdff_tight_x1 |
| 6, 7 | hvttmrdff_slow_x1 |
| lock | three hvdff_x1, each with an hvggf_x1 on D and on CK, voted by an hvmaj3_x1 |

Each bit's next value is `(d & !locked) | (q & locked)`, made from three
hvmaj3_x1 (two used as AND with a tied-low input, one as OR with a tied-high
input), and an hvbuf_x2 drives it into the register's D pin. The strobe
enters through one hvggf_x1 and an hvbuf_x4, then two levels of hvinv_x4, and
every register has a clock inverter of its own.

Every output's max_capacitance keeps a strike on its net under the guard
gates' cut-off (the Strike width study), so no x1 output drives a TMR pin,
whose D pin is 65 to 70 fF and CK pin about 62 fF. An hvbuf_x2 (103.1 fF at tt)
drives each D pin, and an hvinv_x4 (300 fF) each CK pin. The voted lock's
inverter into the load gates of bits 0 to 5 is an hvinv_x4 for the same
reason, and the two high bits of the identification code are buffered,
because hvtiehi's limit (30.47 fF) is under the ports' 50 fF load.

## Building

    make block        # platform folder and a full ORFS run
    make block-sim    # the netlist over the cells' Verilog models

`make block` needs the cells' LEF, Liberty and GDS (`make cells`, `make
liberty`). It writes the ORFS platform `hv33` with `python -m
gridtmrgen.block.platform` into `BLOCK_PLATFORM`, a folder under
`/tmp/gridtmrgen` by default, since the kit's files must stay out of the
repository. ORFS then runs from scratch in `build/block/orfs`, and the routed
database and stream are copied to `build/block/6_final.odb` and
`build/block/6_final.gds`, which `signoff run signoff/hvlib.toml --only
routed` checks. Run it on two cores with `taskset -c 6,7 make block`.

## Floorplan

The die is 213.12 by 94.08 um, and the core holds 14 rows of 420 sites
(201.6 by 82.32 um), so a row takes the widest TMR cell and both end taps.
hvtap is placed at the row ends only, since every cell ties its own wells,
and every gap is filled with hvfill cells. Signal pins are on the top and
bottom edges.

The three lock copies are placed before global placement and fixed there, in
rows 2, 7 and 11, each as guard gate on D, guard gate on CK and flip-flop side
by side (`floorplan.tcl`). The spacing bench measures 18.735 um between
same-type diffusions of two copies in the routed block.

No supply via is placed over the rows, because the TMR cells and hvggf_x1
run Metal2 and Metal3 joins over their own rails. The Metal1 rails run out to
the die's edges, and a VDD and VSS pair of TopMetal1 stripes in each side
margin feeds them. The stripes are the block's supply pins. `pdn_check.tcl`
stops the flow if a supply via lands over the rows.

The flow must not restructure the netlist. `keep.tcl` marks every instance
and signal net dont_touch (ORFS then logs ODB-0383 for each instance at every
global connection, which is expected), CTS skips the strobe tree, and the
platform's dont_use list keeps registers, guard gates, voters, ties, taps and
fills away from the resizer.

## Constraints

The strobe is a 100 ns clock. Inputs arrive at most 40 ns after the strobe
edge and must be held 7 ns after it. lock_d passes one guard gate fewer than
its clock and sets that hold: 4.0 ns at ss with the 0.5 ns uncertainty, plus
one guard delay (2.5 ns at ss) by which a strike near the edge can stretch it.
Outputs are budgeted 40 ns into a 50 fF load.

## Results

From `make block` and `make block-sta` (OpenSTA on the routed netlist with
its SPEF and the tt and ss Liberty).

| figure | tt | ss |
|---|---|---|
| worst setup slack | 53.58 ns | 50.57 ns |
| worst hold slack | 2.92 ns | 3.03 ns |
| least max_transition slack | 1.45 ns | 1.14 ns |
| least max_capacitance slack | 10.44 fF | 20.24 fF |

The least max_transition slack is on bit5_drive, the hvbuf_x2 in front of bit
5's D pin (0.55 ns at tt against 2 ns), and the least max_capacitance slack on
the Q of bit7_reg (32.92 fF at tt against its 43.36 fF). lock_inv1, the one
hvinv_x1, drives the load gates of bits 6 and 7 and lock_inv0 those of bits 0
to 5: with the four upper bits on lock_inv1, the route on the TMR cells'
contour setup left it 46.94 fF at tt, over its 43.36 fF. The die is 213.12
by 94.08 um (20050 um²), the core 201.6 by 82.32 um, and the 99 logic cells
(10296 um²) fill 62.0 % of it, with 28 hvtap and 579 hvfill besides. Before
the strike limits the block had 89 logic cells (10234 um², 61.7 %), and an
hvmaj3_x1 drove each TMR D pin.
