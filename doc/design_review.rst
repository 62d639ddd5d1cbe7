Design review
=============

Before design work, concrete cases were worked through the plan of the library.
Each row below is a case in which the plan failed, with its severity, the fix,
and the test or run that covers it today. A row whose part
is not built yet says so, and its case is on the pending list
(``signoff/pending``).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - TMR cells are wider than any tap interval, so P+Activ in a middle copy
       lies past LU.a (20 um) and detailed placement of the block fails.
     - high
     - Every cell carries an NWell tie and a substrate tie under its rails.
       The generator refuses a cell with a diffusion farther from a tie of its
       well than ``ties.max_distance`` (10 um) in ``rules/hv33.toml``.
     - ``tests/test_ties.py``: cases at the limit and one grid step past it in
       both wells, two ties and two diffusions in both orders, and hvdff_x1
       built with the limit one grid step inside its own worst distance, which
       the generator refuses. signoff drc on hvdff_x1, hvmaj3_x1 and hvtap
       placed between taps. Placement of cfgreg8: not covered yet.
   * - R2
     - A strike on the shared CK or D net of a TMR cell reaches every copy,
       and the strike set never held D different from Q.
     - high
     - Guard gate on each copy's CK (and D in hvtmrdff_x1), own delay line per
       temporal copy, strikes in all eight states and across the capture
       window.
     - Not covered yet: no TMR cell and no SEU sweep exist.
   * - R3
     - Temporal TMR setup read at voted Q is T short, so the last copy stays
       stale on a path timed to it.
     - high
     - Setup on the last copy, hold on the first, from their stored nodes,
       with an own constraint bench.
     - Not covered yet: no temporal cell and no characteriser exist.
   * - R4
     - A pulse of 1.1 times the line delay cannot pass a correct filter.
     - medium
     - The cut-off is found by bisection and the 0.9 and 1.1 pulses are taken
       from it.
     - Not covered yet: hvggf_x1 and its filter bench do not exist.
   * - R5
     - The clocked-in leakage bench reads stacked nodes before they settle.
     - medium
     - Hold each state for its settling time, and require two windows to
       agree within 1 %.
     - Not covered yet: the leakage bench does not exist.
   * - R6
     - A correct TMR cell leaves the critical-charge bisection undecided.
     - medium
     - Simulate both ends first, watch the struck copy, rerun a failed
       lockstep run in halves.
     - Not covered yet: the SEU sweep does not exist.
   * - R7
     - Characterisation and the SEU sweep did not fit 60 minutes of CI on two
       cores.
     - high
     - Lockstep bisection, edge-limited time steps, stage times printed.
     - ``.ci/run`` prints the time of each stage. The stages that would cost
       the most (characterisation, SEU sweep) do not exist yet.

Second review of the plan
-------------------------

These cases came from a second reading of the plan and the specification.
Each held for the plan as written. None of the parts involved is built yet, so
each rule below stands for the part when it is built, and each case is a row of
the pending list (``review:...``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - The lock bit is three plain hvdff_x1 on one strobe. One strike on a
       strobe buffer after the single hvggf_x1 clocks all three copies while
       D differs from Q, and the voted lock flips.
     - high
     - Each lock flip-flop takes CK and D through its own hvggf_x1, with a
       delay above the widest transient, and the copies keep the copy
       spacing. The block bench strikes the lock's shared nets.
     - Not built yet: the block does not exist. The strike-width study
       (``make strike``, ``doc/studies/strike_width.md``) shows the case: one
       1000 fC strike on the idle strobe of three hvdff_x1 flips all three
       copies at tt and ss, with x1, x2 and x4 strobe drivers.
   * - S2
     - The 300 ps offset of ttmr_tight cannot mask a 1000 fC strike on D,
       whose transient outlasts 300 ps, so two copies sample the same wrong
       value.
     - high
     - Each copy of a temporal cell takes D through its own guard gate, as in
       hvtmrdff_x1, with a delay above the widest D transient. T stays as
       specified.
     - Not built yet. The strike-width study shows the case: 1000 fC holds
       a D net of three hvdff_x1 past VDD/2 for 301 ps (x4 driver, net held
       low) to 867 ps (x1, held high) at tt and 387 ps to 1055 ps at ss, none
       shorter than 300 ps.
   * - S3
     - Guard delays set from strikes with an hvbuf_x2 driver are too short
       when a weaker cell (hvinv_x1) drives CK or D, or when the strike hits a
       driver's inner node.
     - high
     - Guard delays come from the widest transient that any library cell can
       put on CK or D, inner nodes included. The upset benches drive the
       inputs with that worst cell.
     - Not built yet. The strike-width study shows the case: on a D net held
       high at tt, an x1 driver leaves 867 ps, x2 654 ps and x4 489 ps, so
       halving the driver adds about 165 ps to 215 ps. Strikes on a driver's
       inner node are not simulated yet.
   * - S4
     - Nine strike times across the capture window step over the narrow bands
       in which a strike reaches two copies.
     - high
     - Strike D and CK in steps of 20 ps or less, from one transient width
       before the earliest guarded sampling instant until after the last,
       with the instants taken from the extracted netlist.
     - Not built yet: the SEU sweep does not exist.
   * - S5
     - A strike defeats every copy when D or CK moves at its Liberty limit,
       because all guard gates delay the same edge.
     - high
     - Publish hardened setup, hold and CK pulse widths that include the
       strike's delay, constrain the block with them, and strike with D and
       CK switching at those limits.
     - Not built yet: no characteriser and no SEU sweep exist.
   * - S6
     - Limits taken from voted Q can leave one copy unwritten after a legal
       write, and the next strike on a good copy flips Q.
     - medium
     - In every TMR cell, setup, hold and minimum pulse width are taken on
       the worst copy's stored node, and the constraint bench checks that all
       three copies capture at those limits.
     - Not built yet: no characteriser exists.

Review of row template version 1
--------------------------------

These cases came from a reading of the requirements, the plan and version 1 of
the row template as built (rails inside the cell edge, every device 0.76 um
wide, a 10 um tie distance, a two-site tap, pins where the generator puts them)
together with the strike-width study. Nothing was simulated for them beyond that
study and one DC sweep of an HV drain below ground.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - One strike on the voter or the output buffer of a TMR cell leaves a
       transient of up to about 1.1 ns on voted Q (the study's x1 case). A
       register behind it whose guard delay on D is shorter stores it in all
       copies.
     - high
     - Guard delays on D come from the widest transient that any library cell
       can put on a net, the TMR cells' own outputs included (as S3).
     - Not built yet: no TMR cell or guard gate exists. Pending row
       ``review:q_transient_downstream``.
   * - V2
     - The plan builds delay lines from long-channel HV inverters, but every
       device of the library must be drawn at L = 0.45 um.
     - medium
     - Delay lines and guard gates use stacked 0.45 um devices or more
       stages, not longer channels, and their leakage is counted.
     - Not built yet. Pending row ``review:delay_lines_at_045``.
   * - V3
     - A copy flipped by one strike stays flipped until the next write, so a
       second strike on another copy flips voted Q.
     - medium
     - No fix in this release: the plan leaves the rewrite interval to the
       system, and a self-correcting variant with the voter in each copy's
       loop is planned.
     - Stated in the plan. Not simulated.
   * - V4
     - Without DigiBnd, NW.c1 and NW.d1 take 0.62 um each side of the NWell
       edge, which leaves room only for 0.76 um devices at 14 tracks, keeps
       the PFET the weak side of every driver and makes the tap two sites
       wide.
     - medium
     - No change yet: the kit's own cells draw no DigiBnd, and no drive target
       has been set. A later version of the rule file can draw DigiBnd or move
       to 15 tracks, with the DRC result that supports it.
     - ``rules/hv33.toml`` (wells.digibnd and its reason).
   * - V5
     - Pin columns lie off the Metal2 tracks, so a Via1 on a pin blocks a
       neighbouring track, and the kit's technology LEF gives Metal2 an
       offset of 0 where the plan says 0.24 um.
     - medium
     - The generator widens each signal pin over its nearest Metal2 track for
       one Via1 length where Metal1 spacing allows, and reports any pin left
       off the tracks. The block must set its Metal2 tracks to the rule
       file's offset.
     - ``tests/test_pins.py`` (nearest track on either side, blocked tracks,
       a neighbour at the spacing limit and one step inside it). Every pin of
       hvdff_x1 and hvmaj3_x1 reaches a track (``build/report/generator.md``),
       and signoff drc, lvs and lef pass with the widened pins. The block's
       tracks: not built yet.
   * - V6
     - The strike is an ideal current source. An HV drain carries only
       0.05 mA at 1 V below ground (DC sweep at tt), so the source drives nets
       to -7 V and +11 V, which a struck junction would not reach, and the
       widths of the study are probably longer than a real strike gives.
     - medium
     - The study reports the peak with every width. Guard delays sized from
       these widths err on the long side. A source that collapses as its
       junction forward-biases is an open choice for the SEU sweep.
     - ``doc/studies/strike_width.md``. Pending row
       ``review:strike_source_model``.
   * - V7
     - ThickGateOx reaches 0.27 um past the outline, so an empty gap of two
       sites between cells leaves 0.42 um of oxide space, under TGO.e
       (0.86 um).
     - low
     - The block fills every gap with hvfill cells, and no thin-oxide cell
       sits within the overhang.
     - Not built yet: the block and the fill cells do not exist. Pending row
       ``review:tgo_gaps_filled``.
