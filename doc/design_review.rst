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
       a D net of three hvdff_x1 past VDD/2 for 488 ps (x4 driver) to 865 ps
       (x1) at tt and 615 ps to 1053 ps at ss, all longer than 300 ps.
   * - S3
     - Guard delays set from strikes with an hvbuf_x2 driver are too short
       when a weaker cell (hvinv_x1) drives CK or D, or when the strike hits a
       driver's inner node.
     - high
     - Guard delays come from the widest transient that any library cell can
       put on CK or D, inner nodes included. The upset benches drive the
       inputs with that worst cell.
     - Not built yet. The strike-width study shows the case: on a D net held
       high at tt, an x1 driver leaves 865 ps, x2 653 ps and x4 488 ps, so
       halving the driver adds about 170 ps to 210 ps. Strikes on a driver's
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
