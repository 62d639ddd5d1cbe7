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
     - Guard gate on each copy's CK and D, own delay line per temporal copy,
       strikes in all eight states and across the capture window. Each guard
       gate has its own delay line and C-element. A line shared by the copies
       was rejected: a strike on its output just after the CK edge clocks all
       three copies early, before a legal new D has passed the D guard gates,
       and every copy keeps the old value.
     - ``tests/test_tmr_strike.py`` strikes the idle CK net of the extracted
       hvtmrdff_x1 with 1000 fC through an x1 HV driver at D = 1, Q = 0, at tt
       and ss. Q and every copy stay below VDD/2 (at most 0.29 V at tt and
       0.39 V at ss), and the following write reaches all three copies.
       The temporal cells and the sweep's upsets row: not covered yet.
   * - R3
     - Temporal TMR setup read at voted Q is T short, so the last copy stays
       stale on a path timed to it.
     - high
     - Setup on the last copy, hold on the first, from their stored nodes,
       with an own constraint bench.
     - The characteriser takes each copy's setup and hold from hvdff_x1's
       own table, moved by the copy's D path less its CK path, and the
       Liberty gives the worst copy at each point. signoff's arcs check
       re-simulates them at tt and ss in CI (run ci8b of the CI budget).
       tmr_constraints judges every copy one tolerance either side of each
       limit at the middle table point, tt and ss.
   * - R4
     - A pulse of 1.1 times the line delay cannot pass a correct filter.
     - medium
     - The cut-off is found by bisection and the 0.9 and 1.1 pulses are taken
       from it.
     - The filter bench (``ggf``) at tt and ss. It prints
       ``line_case_passed`` for pulses of 1.1 times the shorter line delay,
       which is 0 at both corners: the case stands as a listed miss of the
       line delay, not of the filter. A fault patch that reports the line
       delay as the cut-off fails ``ggf_long_passed``.
   * - R5
     - The clocked-in leakage bench reads stacked nodes before they settle.
     - medium
     - Hold each state for its settling time, and require two windows to
       agree within 1 %.
     - The leakage bench holds every state 80 ms and compares the windows of
       80 to 90 and 90 to 100 ms. ``tests/test_leakage.py``: windows 0.99 %
       and 1.01 % apart, and hvggf_x1 held 1 us at tt, which fails as
       unsettled.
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
     - ``.ci/run`` prints the time of each stage. On two cores CI took
       9104 s, of which characterisation 3401 s and the signoff run 5512 s
       (run ci2b of the CI budget), so the 60 minutes are not met
       (``ci:two_core_time``). The SEU sweep does not exist yet.

Second review of the plan
-------------------------

These cases came from a second reading of the plan and the specification.
Each held for the plan as written. Each rule below stands for the part when it
is built, and each case that is not covered yet is a row of the pending list
(``review:...``).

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
     - Built in cfgreg8 (lock_gd0 to lock_gd2 and lock_gc0 to lock_gc2 in the
       routed netlist). ``make blockstrike`` (``doc/studies/block_strike.md``)
       strikes every net of the strobe path and lock_d with 1000 fC at tt and
       ss, both stored values, with lock_d opposite the lock: 68 of 68 pass,
       and the widest clock transient is 934 ps at tt and 1077 ps at ss with
       60 fF of wire a net. Three strikes rerun with the routed SPEF's wiring
       gave 1005 ps and 1211 ps, under the 1625 ps and 2497 ps cut-offs.
       Before the guard gates, the strike-width study flipped all three
       copies of a plain lock. Pending row ``review:lock_bit_strobe_strike``
       until the whole study runs on the routed wiring.
   * - S2
     - The 300 ps offset of ttmr_tight cannot mask a 1000 fC strike on D,
       whose transient outlasts 300 ps, so two copies sample the same wrong
       value.
     - high
     - Each copy of a temporal cell takes D through its own guard gate, as in
       hvtmrdff_x1, with a delay above the widest D transient. T stays as
       specified.
     - Built: each copy of hvttmrdff_tight_x1 and hvttmrdff_slow_x1 takes D
       through an hvggf_x1 of its own, whose cut-off (1625 ps at tt, 2497 ps
       at ss, filter bench) exceeds every transient of the strike-width study.
       signoff lvs matches the guard gates. The CK strike of R2 passes on both
       temporal cells. Strikes on D across the capture window: not covered
       yet, since the SEU sweep does not exist.
   * - S3
     - Guard delays set from strikes with an hvbuf_x2 driver are too short
       when a weaker cell (hvinv_x1) drives CK or D, or when the strike hits a
       driver's inner node.
     - high
     - Guard delays come from the widest transient that any library cell can
       put on CK or D, inner nodes included. The upset benches drive the
       inputs with that worst cell.
     - The strike-width study (``make strike``) strikes the outputs and inner
       nets of the x1, x2 and x4 inverters, a two-stage buffer, hvmaj3_x1,
       hvggf_x1 and the three TMR cells, on a net of three hvdff_x1 pins. The
       widest is the voter's state node in a TMR cell with one copy
       disagreeing: 1079 ps at tt and 1332 ps at ss. The guard gate's default
       cut-off is 51 % and 87 % above it. The upset benches: not built yet.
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
     - The characteriser takes each copy's setup and hold and the worst copy
       at each point, and a pulse width only where every copy stores.
       tmr_constraints judges every copy one tolerance either side of each
       limit at the middle table point, tt and ss.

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
     - The strike-width study strikes the voter's state node (xvote_out) in
       all eight copy states and Q where the copies agree, with Q driving three
       hvdff_x1 pins. The widest, 1079 ps at tt and 1332 ps at ss, lies below
       the guard gate's cut-off. A heavier load on Q widens it (W1).
   * - V2
     - The plan builds delay lines from long-channel HV inverters, but every
       device of the library must be drawn at L = 0.45 um.
     - medium
     - Delay lines and guard gates use stacked 0.45 um devices or more
       stages, not longer channels, and their leakage is counted.
     - hvggf_x1 delays by one stack of 12 NFETs and 8 PFETs at 0.45 um, and
       the offset lines by a stack and an inverter. The filter bench gives the
       guard gate's leakage, 0.91 and 1.10 pW at tt for A = 0 and 1.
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
       every cell reaches a track (``build/report/generator.md``), and
       signoff drc, lvs and lef pass with the widened pins. The block's
       platform (``gridtmrgen/block/platform.py``) sets the Metal2 tracks at the
       rule file's 0.24 um offset, and every pin of cfgreg8 has an access
       point.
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
     - hvfill_1, hvfill_2 and hvfill_4 carry ThickGateOx over their outline
       grown by 0.27 um, and abutment passes with them. cfgreg8 fills every
       gap (598 fill cells) and its routed GDS passes the kit's DRC in
       signoff's routed check.

Review of the revised plan
--------------------------

These cases came from one reading of the requirements and the plan revised
after the second review and the review of the row template (guard gates on CK
and D in every copy, guard delays sized from the weakest driver, worst-copy
limits, hardened limits, 20 ps window steps, guard gates for the lock bit).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - T1
     - Hardened setup and hold add one transient width to the electrical
       figures, but a filtered CK strike still inside every delay line when
       the real edge arrives clocks all copies up to one guard delay early.
     - high
     - Hardened setup and hold are the electrical figures plus the guard
       delay of the same corner. Window strikes run from one guard delay plus
       one transient width before the pin edge to one transient width after
       the last guarded sampling instant.
     - Not covered yet: no characteriser and no SEU sweep exist.
   * - T2
     - hvinv_x1 is not the weakest driver of a shared net: the C-element of
       hvggf_x1 and the voter's inner nodes restore through two devices in
       series.
     - high
     - The guard gate's cut-off exceeds the widest transient of any library
       cell, series-stack nodes included, rather than strengthening them.
     - The strike-width study, whose widest cases are the voter's state node
       (1079 ps at tt) and the guard gate's state node c (1078 ps at tt). The
       block bench striking the strobe filter: not built yet.
   * - T3
     - Six guard gates of about 1 ns add so many nets to a TMR cell that the
       SEU sweep no longer fits CI.
     - high
     - Delay lines of few stages, loaded with MOS gates.
     - The generator report gives 27 nets for hvggf_x1, 18 of them inside
       its stack, and 203 for hvtmrdff_x1. The SEU stage time: not covered
       yet. W2 finds the fix short of its aim.
   * - T4
     - The placer clusters the lock bit's six guard gates, so one ion reaches
       two copies' guard gates.
     - medium
     - Each lock flip-flop and its two guard gates are placed together at
       fixed positions as one copy.
     - Not covered yet: the block does not exist.
   * - T5
     - Worst-copy setup can fail signoff's arcs check on a correct spatial
       TMR cell, since two good copies hide the limit at voted Q.
     - medium
     - Limits stay on the worst copy, with setup and hold declared in
       [models] differs where needed and checked copy by copy.
     - Setup is declared in ``models.differs`` for the whole library, since
       a contour setup stores 30 % short of it (K3); signoff's arcs check
       compares every hold. Copy by copy: tmr_constraints at the middle table
       point, tt and ss (row tmr_constraint_history), and hvdff_x1's setup and
       hold by dff_constraints.

Review of the guard gate and TMR cells as built
-----------------------------------------------

These cases came from one reading of the requirements of the guard gate and
TMR work and the plan as built (a 12 by 7 stack in the guard gate, since made 12 by 8, a majority
C-element, joins on Metal2 and Metal3, three copies and a voter), with
schematic trials of the reviewer's own, from the second simulation of the
offset bench (W9), and from the CK strike case while the cells were drawn
(X1). Figures marked as trials come from those schematic
simulations, not from the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - W1
     - The widest transient grows with the driven net's load, and a TMR
       cell's CK or D pin with its Metal3 bus is about 40 to 50 fF. In trials
       an x1 driver on two TMR pins and 40 fF, held high, stays past VDD/2
       for 2.26 ns at tt and 3.21 ns at ss, and every guard gate passes it.
       The voter's x1 output driving Q behaves the same way.
     - high
     - Each output's Liberty max_capacitance is the largest load at which
       its widest 1000 fC transient stays 10 % under the guard gate's cut-off
       at the corner (M1 to M4), so STA and the block's repair enforce the
       rule. A TMR pin takes hvbuf_x2, hvinv_x4 or hvbuf_x4, never an x1
       output.
     - The Strike width study writes ``views/max_capacitance.toml`` (run s28
       of ``doc/budget.md``): 43.36 fF at tt and 52.73 fF at ss for the x1
       outputs of hvinv_x1, hvmaj3_x1 and the TMR cells' Q, 39.84 and 48.05 fF
       for hvdff_x1 and hvggf_x1, 103.1 and 114.8 fF for hvbuf_x2, 30.47 fF
       for hvtiehi, and the axis end (300 fF) for hvinv_x4 and hvbuf_x4. The
       strike_margin bench re-simulates every output at its Liberty limit in
       CI. cfgreg8 drives every TMR D pin through an hvbuf_x2 and meets
       max_capacitance at tt and ss. A transient passed through a loaded
       stage is not covered (N1).
   * - W2
     - Each guard gate still adds 24 inner nets, so the six of a TMR cell
       add about 144, and the capture window is about 5.5 ns at tt and 7.7 ns
       at ss. The sweep is estimated at about 80 core-minutes a cell.
     - high
     - Not fixed in this part. Strike guard-gate nets on the netlist of one
       copy and watch that copy, strike only the states that matter to a
       guard gate, and time one cell under two cores before the others.
     - Not covered yet: the SEU sweep does not exist. Pending row
       ``review:sweep_cost_guard_nets``.
   * - W3
     - The block's rows are shorter than a TMR cell (152 to 172 um) at a
       default square core, so detailed placement fails.
     - medium
     - The block's core is set explicitly, with rows longer than the widest
       cell and its taps.
     - cfgreg8's core holds 14 rows of 420 sites (201.6 um), so every row
       takes the widest TMR cell (172.32 um) and both end taps
       (``block/config.mk``). ``make block`` places and routes it, and
       signoff's routed check passes.
   * - W4
     - Metal2 stubs and Metal3 buses inside the cells take router access
       points and Metal3 tracks, and buses over the rails make the power grid
       drop its via stacks there.
     - medium
     - Not fixed in this part. Keep joins off the rails and off the pins'
       access tracks, and check pin access and the grid's via count in the
       block.
     - In cfgreg8 no supply via lies over the rows: the Metal1 rails run to
       the die's edges and TopMetal1 stripes in the side margins feed them,
       and ``block/pdn_check.tcl`` stops the flow if a via lands over a row.
       A first grid with via stacks over the rows shorted the TMR cells'
       Metal2 and Metal3 joins to the rails (LVS and Via2 errors). In
       ``make block`` every one of the 199 pins has an access point, detailed
       routing ends with no violation, and signoff's routed check passes DRC
       and LVS.
   * - W5
     - The strobe filter puts about 1.7 ns into the block's clock path, and
       the hardened hold at the data inputs is about 3.5 to 4 ns at tt.
     - medium
     - The block's constraints give the input hold, and the characteriser
       starts its bracket from the measured guard delay.
     - ``block/constraint.sdc`` holds d and lock_d 7 ns after the strobe.
       lock_d passes one guard gate fewer than its clock and needs 4.02 ns at
       ss. ``tests/test_timing.py`` times the routed block with its SPEF at
       tt and ss in CI (``make block-sta``), and every setup, hold, slew and
       capacitance slack must be positive (hold slack 2.98 ns at both).
   * - W6
     - On the site grid the copy spacing can take only 0.205 plus whole
       sites, so a fault 10 nm inside the rule cannot be built.
     - low
     - None needed: the copies are placed on the 5 nm grid, not on sites.
       Only the cell's pins lie on Metal2 tracks.
     - The spacing bench reads 5.005 um on all three TMR cells, and the fault
       built 10 nm inside the rule fails ``tmr_copy_spacing``.
   * - W7
     - The edge of ai couples through the stack's gates and kicks ad past the
       rails, to about -0.6 V and 4.0 V at tt in a trial, and more at a fast
       corner.
     - low
     - Not fixed in this part. MOS capacitors from ad to the rails divide the
       kick, and a fast-corner check of the peak gate voltage is to follow.
     - Not covered yet. Pending row ``review:ad_kick``.
   * - W8
     - The guard gate's stack settles over tens of milliseconds after A
       changes (16 % above the settled current at 1 ms in a trial), so a
       leakage hold of milliseconds calls the state unsettled.
     - low
     - The leakage bench holds every state of every characterised cell for
       80 ms, since some states of hvdff_x1 and the TMR cells still moved by
       up to 3 % between 40 and 50 ms at tt.
     - The leakage bench at tt and ss (``spec:leakage_states``).
   * - W9
     - The offset row reads the D path only. The copies' own CK guard gates
       clock copies 1 and 2 of hvttmrdff_tight_x1 16 ps and 12 ps later than
       the copy before, so copy 1 captures only 263 ps after copy 0 at tt
       (capture bisection, 4 ps steps), under the row's 270 ps.
     - medium
     - Not fixed in this part. The offset lines can be trimmed against the
       capture instants, or the row measured on them.
     - ``tests/test_offset.py`` compares the capture instants with the
       offsets at tt within 20 %. Pending row ``review:ttmr_capture_spacing``.
   * - X1
     - Metal3 buses that ran the whole TMR cell side by side coupled 32 fF
       between copy outputs and 13 fF from CK to a copy output. A 1000 fC
       strike on CK then lifted a held-low copy output to 1.15 V at tt and
       1.43 V at ss, and the flip-flop's keeper reads its output.
     - high
     - The voter sits right after copy 1, each copy output runs only to the
       voter, and no two copy outputs share a stretch of the cell.
     - ``tests/test_tmr_strike.py`` on all three TMR cells: a held-low copy
       output now rises to at most 0.35 V at tt and 0.48 V at ss.

Review of the characterisation
------------------------------

These cases came from one reading of the requirements of the characterisation
and the plan as built (flip-flop states clocked in from a powered-up
transient, operating-point leakage, the TMR cells' tables composed from their
copies' paths and hvdff_x1's own limits, and the TMR cells' Liberty kept out of
signoff's list in CI), with schematic trials of the reviewer's own. Figures
marked as trials come from those schematic simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The temporal cells' setup lies on the last copy and their hold on the
       first, so 30 % short of either the other two copies still capture and
       signoff's arcs check sees no disturbance at voted Q. ``models.differs``
       applies to every cell of the library at once.
     - high
     - Setup is declared in ``models.differs`` since it became a contour
       point (K3), so hvdff_x1's setup is judged by the project's
       dff_constraints bench; every hold stays re-simulated by signoff. The
       copy-by-copy constraint bench checks every copy one tolerance either
       side of the Liberty limits.
     - Copy by copy: tmr_constraints, one tolerance (5 % or 2 ps) either
       side of each limit at the middle table point, tt and ss; row
       dff_constraint_limits for hvdff_x1.
   * - Y2
     - The TMR cells' setup and hold are composed from hvdff_x1's table and
       the copies' path delays, and never simulated on the TMR netlist. A
       guard gate's slew past the table's ends would be extrapolated.
     - high
     - The composition refuses a slew outside the table. The check on the
       TMR netlist is the constraint bench of Y1.
     - ``tests/test_characterise.py``: slews just past both ends refused,
       worst copy taken with unequal copies in both orders. On the netlist:
       tmr_constraints at the middle table point, tt and ss.
   * - Y3
     - The voter's delay depends on its side state (270 against 333 ps for A
       falling into 10 fF at tt in a trial), and a re-simulation in the faster
       state would miss the table by 23 %.
     - high
     - The table takes the slowest side state at each point, with the slew of
       that same state, which is the state that signoff's arcs check
       simulates when no ``when`` is given.
     - signoff arcs on hvmaj3_x1 at tt and ss in CI.
       ``tests/test_characterise.py``: the slower state taken in both
       orders.
   * - Y4
     - A committed TMR Liberty goes stale without notice, since CI does not
       remake it, and the digests left out the kit's models and hvdff_x1,
       whose limits the TMR tables take.
     - high
     - CI characterises every cell, and signoff's rebuilt check compares
       every committed Liberty with the fresh one. Each Liberty records the
       sha256 of its netlist, hvdff_x1's netlist for a TMR cell, the
       characteriser, the runner, its settings and the kit's cornerMOShv.lib,
       sg13g2_moshv_mod.lib and sg13g2_moshv_parm.lib, and the Liberty
       writer refuses a characterisation whose inputs have changed.
     - signoff rebuilt on the Liberty of every cell at tt and ss in CI (run
       ci8). ``tests/test_liberty.py``: a stale characterisation is
       refused.
   * - Y5
     - ``wrnodev`` writes ``.ic`` lines, which an operating point ignores, and
       an operating point can differ from a state held 30 ms (0 to 2.4 %
       lower over a flip-flop's states in a trial).
     - medium
     - The characteriser turns every node voltage into ``.nodeset`` and checks
       every copy's stored level in each state. The independent leakage bench
       holds each state 80 ms and compares it with Liberty within 5 %.
     - The leakage bench (``spec:leakage_states``) at tt and ss on every
       characterised cell in CI, and its fault ``leakage_state_swapped``.
   * - Y6
     - The minimum pulse width was searched storing 1 from 0 only, while the
       guard gates' rising and falling delays differ.
     - medium
     - Each pulse level is searched storing either value, and the wider is
       published.
     - The characterisation runs. signoff's arcs check notes
       ``min_pulse_width`` as not simulated, and no own test repeats it yet.
   * - Y7
     - The TMR cells' CK to Q tables are composed, so no point off the
       diagonal is simulated, and their internal energy drops its dependence
       on the load.
     - low
     - None in this part. signoff's arcs check tests a grid point and the
       sharp bends. An earlier full run failed the TMR cells' output slews
       at 1 and 4 fF by up to 87 %, which came from a 50 ps transient step,
       since made 5 ps at those loads and 10 ps from 12 fF, where Q's slews
       exceed 80 ps.
     - signoff arcs on the three TMR cells at tt and ss in CI (runs ci8,
       ci6 and ci8b), every delay, slew and energy item passed.
   * - Y8
     - The state transient of hvttmrdff_slow_x1 at ss may stop before its
       last copy settles.
     - low
     - Every copy's stored level is checked at the end of the state transient
       and again at each operating point.
     - The characterisation runs, which stop on a copy that has not settled.
   * - Y9
     - A setup or hold found with pass read just before the next clock edge
       allows any push-out of CK to Q near the limit.
     - low
     - None in this part.
     - Not covered yet. Pending row ``review:constraint_pushout``.
   * - Y10
     - A constraint test began from whatever value the test before it had
       left, so near that test's own limit the edge under test did not have
       to write the cell. hvdff_x1's hold of a rising D at a CK slew of 40 ps
       and a D slew of 250 ps came out as -126 ps at tt, and signoff's arcs
       check found the cell still failing at -114.9 ps.
     - high
     - An extra clock edge before every test stores the other value than the
       test wants, and the characteriser checks it before the test's edge.
       The same point now reads -95 ps.
     - signoff arcs on hvdff_x1 at tt and ss in CI.
   * - Y11
     - The nine DUTs of a constraint run share its time steps, so each
       limit moves by a picosecond or two with the other DUTs' offsets. A
       search about the committed figures, whose bracket followed them, gave
       -0.085 ns where the committed Liberty said -0.083 ns, and signoff's
       rebuilt check failed in CI.
     - medium
     - Every search halves the same wide bracket, so a run repeats the last
       one's figures exactly.
     - signoff rebuilt on the Liberty of hvdff_x1, hvmaj3_x1, hvggf_x1 and
       hvtap in CI.
   * - Y12
     - Composed from paths whose pins had just moved, the TMR cells' setup
       and hold missed once D or CK rested, as guard gates slow at rest.
     - high
     - A contour point: setup the widened D rest, hold after the shortest take,
       searched at the middle point (K rows).
     - Row tmr_constraint_history.

Review of the row cells and the block
-------------------------------------

These cases came from one reading of the requirements and the plan with the
row cells and cfgreg8 as built (one-finger row cells, tie cells held by a
diode-connected device, fill cells with ThickGateOx, no tap named to signoff,
a clock inverter for every register, no supply via over the rows, a 100 ns
strobe). The reviewer ran no simulation, so its widths are estimates from the
plan's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - Z1
     - The strobe filter's C-element restores through two devices in series,
       so a strike there leaves about 1.1 ns at tt and 1.3 ns at ss on the
       strobe, stretched by the buffer and inverter stages. Every register's
       CK guard gates see it at once, and a bench with D equal to Q would not
       notice an extra clock edge.
     - high
     - The transistor-level strike bench of the strobe path and lock bit holds
       lock_d opposite the stored lock, strikes the filter's state node and
       every buffer net, and watches each guarded clock for an edge as well
       as every stored value, at tt and ss.
     - ``make blockstrike`` (``doc/studies/block_strike.md``): 68 strikes,
       none of which moves a guarded lock clock, a copy or the voted lock.
       The filter's state node gives the widest transient, 934 ps at tt and
       1077 ps at ss with 60 fF of wire a net, and 1005 ps and 1211 ps with
       the routed wiring (three strikes rerun), against 1625 ps and 2497 ps.
       Pending row ``review:lock_bit_strobe_strike``.
   * - Z2
     - The voted lock, its buffer and inverters, and each bit's three
       hvmaj3_x1 in front of the TMR D pin are unguarded and shared. While
       locked, a strike on the lock voter's inner node sets next = d | q on
       all eight bits, and if the widened pulse outlasts the D guard delay
       across a strobe edge every copy of every bit captures it.
     - high
     - Not fixed in this part. The strike sweep must reach these nets, with
       capture-window strikes, d different from q, at tt and ss, watching
       every copy.
     - Not covered yet. Pending row ``review:shared_hold_path``.
   * - Z3
     - max_capacitance is the edge of the delay table (75 fF), not an
       electrical limit. An x1 output slews about 1.9 ns at 75 fF at tt and
       more at ss, past the 2 ns top of the input-slew index, and bit 6's
       next gate drives 74.6 fF.
     - medium
     - max_capacitance comes from the strike width at each output (W1, M2),
       which keeps the x1 outputs under 53 fF and their slews under the
       2 ns of default_max_transition. An hvbuf_x2 drives each TMR D pin.
     - ``tests/test_timing.py``: cfgreg8's routed nets at tt and ss, whose
       least max_capacitance slack is 5.30 fF at tt and 15.78 fF at ss, on
       lock_inv1 (``block/README.md``).
   * - Z4
     - The routed block lacks the metal, Activ and GatPoly densities of the
       kit's density rules (TopMetal1 covers 3.1 % against 25 %).
     - medium
     - None in this part. Density is met when the chip is filled, and
       signoff's routed check leaves density out, which its report notes.
     - Pending row ``review:block_density``.
   * - Z5
     - The ss corner of the block is timed in one OpenSTA run outside the
       flow, and the 6 ns input hold left about 0.7 to 0.9 ns over lock_d's
       4.02 ns at ss once a strike stretches it by a guard delay.
     - medium
     - The inputs are held 7 ns (``block/constraint.sdc``), which covers
       4.02 ns plus the 2.5 ns cut-off of hvggf_x1 at ss.
     - ``tests/test_timing.py`` (OpenSTA on the routed block at tt and ss in
       CI, hold slack 2.98 ns at both).
   * - Z6
     - The testbench wrote 00, 5a, c3 and 3c, so a hold path that takes a
       neighbouring bit's Q passed it.
     - low
     - The testbench locks on a5 and on 5a, so every bit holds both values
       and differs from its neighbours, and checks id and the strobes that
       lock or unlock.
     - ``tests/test_block.py``, which also plants three broken hold paths
       that must fail the testbench. The routed netlist is not simulated
       with delays.

Review of the plan revised for cost and hardened timing
-------------------------------------------------------

These cases came from one reading of the requirements and the plan revised
with measured costs (one ngspice runner with a simulation practice, a guard
gate with fewer nets, a sweep that runs outside CI where CI cannot hold it,
CI sized to the machine that runs it, hardened limits in Liberty), with trials
on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The list of SEU cases that CI simulates again took every case on a
       shared net, which holds the whole capture-window sweep: about 3,000
       cases a cell at tt, some two hours on 8 cores.
     - high
     - The list holds every static case on a shared net in every state,
       every undecided or upset case, and for each shared net, state and
       corner the three window cases closest to an upset. Its cost is a line
       of the budget table.
     - Not covered yet: the SEU sweep does not exist. Pending row
       ``review:seu_ci_list``.
   * - U2
     - A largest step set by the deck's fastest edge (100 ps) over a 10 ms
       leakage hold is 10^8 steps, about 44 hours of one core for one state
       of hvtmrdff_x1.
     - high
     - The runner sets the step phase by phase. The leakage bench clocks
       each state in with a deck whose step follows its 100 ps edges, saves
       the node voltages, and holds the state in a deck of its own that
       starts from them, with its step set by the hold (a fiftieth of it, at
       most a fifth of a window).
     - ``tests/test_leakage.py``: the hold deck starts from the writes'
       node voltages and takes its step from the hold. One state of
       hvtmrdff_x1 at tt holds in 68 time points and 2.7 s of CPU (``signoff
       sim`` of the leakage bench). The committed bench had let its step
       grow to 2 ms after each edge, so it met the case in 240 points.
   * - U3
     - Bisection at voted Q gave the C-element state node of copy 0's CK
       guard gate, which clocks its copy at about 100 fC, no critical
       charge.
     - medium
     - Copy 0's nets are bisected against copy 0's stored value in the whole
       extracted cell, and every net of every copy gets the 1000 fC case at
       voted Q.
     - Not covered yet: the SEU sweep does not exist. Pending row
       ``review:copy_bisection``.
   * - U4
     - The Verilog models and the block took Liberty that the build had not
       written yet, so a changed cell committed Verilog with old delays.
     - medium
     - ``make`` runs generate, extract, characterise, the Verilog models from
       the fresh Liberty, then the block, each after the one before. The
       Liberty writer refuses a characterisation whose netlist, characteriser,
       runner or settings have changed since it ran, and a cell without a
       typical Liberty. The block takes its views from ``build/``.
     - ``tests/test_liberty.py``: a stale characterisation and a missing
       typical Liberty are refused. A trial on a clean clone of 917dc7e with
       hvinv_x4 drawn with three fingers (device width 3.04 um to 2.28 um):
       one ``make`` (39 minutes on 4 cores), ``make views``, and signoff's
       rebuilt check passed 76 of 76 items, the new Verilog model of
       hvinv_x4 included. Extraction and LVS take the fresh schematic in
       ``build/cdl``, since with the committed one the changed cell failed
       LVS and stopped ``make``.
   * - U5
     - The SEU report's digests followed source files, so a runner change for
       characterisation alone would force hours of sweep, while an ngspice
       upgrade changed no digest.
     - low
     - Digests are taken per case, of the deck text, every file it includes
       and the ngspice version.
     - Not covered yet: the SEU sweep does not exist. Pending row
       ``review:seu_deck_digests``.

Review of the runner and CI as built
------------------------------------

These cases came from one reading of the requirements of the runner and the
TMR cells' Liberty in CI and the plan as built (one runner with KLU, no gmin
stepping, stored states given as ``.ic`` without ``uic``, a Gear,
trapezoidal and fine-step ladder, a leakage hold as a deck of its own, four
build stages one after the other), with schematic trials of the reviewer's
own, marked as trials.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The setup, hold and pulse-width searches step at 50 to 100 ps. In a
       trial on an HV master-slave flip-flop a setup found at a 100 ps step
       was 2 to 4 ps off the one found at 1 to 10 ps, so the 1 to 2 ps moves
       of hvdff_x1's limits come from the step as much as from the search's
       1 ps resolution.
     - medium
     - Not fixed in this part. signoff's arcs check, which finds each cell
       working at its limits and disturbed 30 % short of them, passes at tt
       and ss. A search step from the edges near the capture edge is to
       follow, with a test at half the step.
     - Not covered yet. Pending row ``review:search_step``.
   * - Q2
     - CI on 8 cores took 3441 s against 3600 s, and the arcs check ends with
       one TMR deck running alone for ten minutes, so a slower stage or a
       climb of the ladder in that deck passes the budget.
     - high
     - The TMR cells' delay decks step at 10 ps from the 0.25 ns slew on,
       where Q's slews exceed 80 ps, which cut the characterisation from
       7968 s to 6043 s of CPU and from 1029 s to 773 s of wall time; the
       budget gives every stage and check, and an issue that adds a stage
       adds its line. A wall-clock limit on ngspice runs was not added,
       because the project's limits are counts. signoff's own decks have its
       30-minute time-out.
     - Run ci8b (3064 s). The 2-core run is over 60 minutes and listed as
       ``ci:two_core_time``.
   * - Q3
     - ngspice drops an ``.ic`` or ``.nodeset`` on a node the circuit lacks
       with a warning only, so a misnamed stored state starts a deck in
       another state (in a trial a latch settled at mid-rail).
     - high
     - The runner fails a run whose output names a value on a non-existent
       node, and drops its own grid node from saved voltages. The
       characteriser checks every copy's stored node before each test, pulse
       and delay slot, and at each state's operating point.
     - ``tests/test_runner.py``: a dropped value fails. The characterisation
       in CI, which stops on a copy that is not at its rail.
   * - Q4
     - signoff's own decks keep gmin stepping, so they lie outside the
       simulation practice.
     - medium
     - None: signoff's decks are signoff's. ``[spice] options =
       "gminsteps=0"`` made three TMR arcs decks fail their operating point
       at tt, so it is not set.
     - The trial in ``doc/budget.md``.
   * - Q5
     - hvmaj3_x1's rising internal energy at 75 fF is the supply energy less
       C V^2, about 690 fJ less 675 fJ, so 0.5 % on the supply charge moved
       it from 9.27 to 12.86 fJ at ss.
     - medium
     - Not fixed in this part. An integrator of the supply current inside
       the circuit and an absolute floor for small energies are to follow.
       signoff's arcs check, within a factor of 1.35 on rise plus fall
       energy, passes.
     - Not covered yet. Pending row ``review:energy_cancellation``.
   * - Q6
     - The Liberty writer checked only the typical Liberty before writing
       the Verilog models, so a cell without its ss Liberty did not stop the
       build.
     - medium
     - The writer refuses a cell without Liberty at every corner of the
       specification.
     - ``tests/test_liberty.py``: a cell without Liberty at tt or at ss is
       refused.
   * - Q7
     - The Liberty's digests leave out the kit's OSDI model files and the
       ngspice version, so a characterisation made with another build of the
       models would be taken as fresh.
     - low
     - Not fixed in this part. signoff's rebuilt check in CI compares every
       committed Liberty with a fresh characterisation, so CI does not
       depend on the digests.
     - Pending row ``review:characterisation_digests``.
   * - Q8
     - The fine rung's 1 ps grid makes ngspice take a first-order step of a
       tenth of the gap after each corner, so the window is stepped at 0.04
       to 0.5 ps and partly with backward Euler, not the trapezoidal rule at
       1 ps.
     - low
     - Stated in the runner. The rung only decides whether a run that
       stopped can finish, and its integration is reported.
     - ``tests/test_runner.py``: the grid spacing and window.

Review of the cell table and the package in stages
--------------------------------------------------

These cases came from one reading of the requirements of the cell table and
the package in stages and the plan as built (one table of cells in
``gridtmrgen/library.py`` that every stage reads, checked for contradictions
when it is imported, and one sub-package a stage).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Every view names its generator's path in its first line and every
       Liberty the digest of the characteriser, so the move rewrites those
       lines in every view. Once the views are committed again, signoff's
       rebuilt check compares the new build with the new views and cannot
       show that no figure moved.
     - high
     - The build before the change and the build after it are compared line
       by line with only the first line of each view and the digest line of
       each Liberty left out.
     - The build of this change (make cells, extract, liberty and block in
       the working copy, run c18) against the build of a1e77ea in run ci8c.
       CDL, LEF and Verilog differ in their first line only, and the 30
       Liberty files in their first line and in the digests of the
       characteriser and the new cell table only. The extracted netlists,
       the generator report and cfgreg8's routed DEF are byte-identical, and
       the GDS are equal by klayout's layout comparison.
   * - P2
     - The characterisation kind is worked out from the entry (a flip-flop
       entry or a function), so a new kind of register could be taken as an
       existing one.
     - medium
     - None in this part. The kind is derived in the table module from its
       own fields, and the TMR cells' constraints follow each copy's stored
       node and taps, which the entry holds. The table refuses an entry that
       is both a flip-flop and a logic cell, and a flip-flop whose signal
       pins are not D, CK and Q.
     - ``tests/test_library.py``: both cases refused.
   * - P3
     - The strike and offset benches keep the names of the inner nets they
       strike or measure, so a renamed net could leave a strike on a node of
       its own.
     - medium
     - The strike studies bring every struck net out through a probe copy of
       the cell, which refuses a net that the extracted cell does not have,
       and the runner fails a run that drops a value on a missing node.
     - ``tests/test_strike.py``: a missing net refused.
       ``tests/test_runner.py``: a value on a missing node.
   * - P4
     - A table check that only ever sees the committed table cannot be
       shown to fail, and an agreement test on a subset passes a cell that
       was dropped from signoff.
     - medium
     - Every rule of the table check is tried on one broken copy of the
       table. The specification's cells and the README's must equal the
       table's, and every cell that a bench or a fault of signoff names must
       be in it.
     - ``tests/test_library.py``. signoff's faults check (5 fault patches,
       moved to the new paths).
   * - P5
     - The Liberty records the digest of the whole cell table, so any edit
       of it makes every Liberty stale.
     - low
     - None. CI characterises every cell on every run, so this costs only a
       local ``make liberty`` of the whole library after a table edit.
     - Not covered.
   * - P6
     - A marked row cell can contradict its function, and two cells can
       carry one mark, so the block flow would tie or buffer with the wrong
       cell while its DRC and LVS still pass.
     - medium
     - The table needs exactly one tap, high tie, low tie and buffer, the
       function 1 or 0 on a tie, A on a buffer and !A on an inverter, no
       signal pin on a tap or fill, and every flip-flop and every dont_use
       cell kept from the flow.
     - ``tests/test_library.py``: a case of each refused.
   * - P7
     - A circuit's port order could differ from the table's pins, which LVS
       cannot see, and a cell parameter could be left unread.
     - medium
     - Every circuit takes its ports and directions from the table entry.
     - ``tests/test_library.py``: every circuit's ports and directions
       against the table, and every parameter of ``rules/cells.toml`` read.

Review of max_capacitance as the carrier of the guard rule
----------------------------------------------------------

The strike width study at the heaviest load showed the guard gate's cut-off
short of the transients that legal loads allowed (W1), and a delay line of 14
nets, whose cut-off was 1006 ps at tt, lay under the 1079 ps that a strike on
the voter's state node leaves on the Q of hvtmrdff_x1 at three flip-flop pins.
The plan therefore kept the line of 27 nets and moved the rule into Liberty.
One reviewer read the requirements and the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - M1
     - The SEU sweep drove D and CK through hvinv_x1, which a TMR pin of 61
       to 70 fF puts past its limit, so the sweep struck a net that no legal
       block has and missed the widest legal one.
     - high
     - Each input of a swept cell is driven by the weakest output whose
       max_capacitance covers the pin, loaded to that limit, and that
       output's input by hvinv_x1 at its limit, and both nets are struck.
     - Not covered yet: the SEU sweep does not exist. In cfgreg8 every TMR D
       pin is driven by an hvbuf_x2 and every CK pin by an hvinv_x4.
   * - M2
     - max_capacitance ended at the table's 75 fF, so an x4 output, which
       leaves 758 ps at 75 fF and tt, took its limit from the end of its
       table and not from the strike width.
     - high
     - The load axis is scaled by the drive that the cell table gives each
       cell (75 fF for x1, 150 fF for x2, 300 fF for x4), and max_capacitance
       never exceeds it.
     - The Liberty of every cell at tt and ss. hvinv_x4 and hvbuf_x4 keep
       their 300 fF axis end with 55.8 % and 21.1 % margin at tt (run s28).
       ``tests/test_strike.py``: a limit past the axis refused, the committed
       limits inside each axis.
   * - M3
     - "Struck on any of its nets" gave hvdff_x1 no limit, because a strike
       on its slave node flips its stored value and Q never returns.
     - high
     - A width is taken only where every stored net of the cell ends where
       it rested. A flipped stored value is an upset for the SEU sweep.
     - ``tests/test_strike.py``: a strike that flips the slave is refused as
       a width. The study lists the upsets of hvdff_x1 by net and state.
   * - M4
     - The SEU sweep's cost was stated about four times too low.
     - medium
     - The plan states the measured cost per case. A TMR strike case costs
       5.0 s at a 20 ps largest step and 11.8 s at 5 ps (hvtmrdff_x1, tt,
       75 fF, one idle core a run).
     - ``doc/budget.md``, the strike study's and strike_margin's lines.

Review of the strike limits as built
------------------------------------

One reviewer read the requirements, the plan and a description of the study,
the limits file, the Liberty writer and the strike_margin bench as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - N1
     - A transient that is legal at a stage's input leaves the stage wider
       when the stage is loaded to its own limit, because its rise and fall
       delays differ there. hvinv_x1 at its limit, struck, leaves about
       1430 ps at tt, and hvbuf_x4 at 300 fF passes it on as about 1960 ps,
       past the cut-off of 1625 ps.
     - high
     - Not fixed. The per-output rule bounds only the stage that is struck.
       A rule for the rise and fall delay difference at the limit, balanced
       stages or a longer guard delay are the choices, and the plan must
       choose. The SEU sweep strikes the driver and buffer nets of each TMR
       pin (M1).
     - strike_margin strikes hvinv_x1 into every inverter and buffer, both
       loaded to their limits, and row strike_margin_through_stage fails
       (figures in the study and on the pending list,
       ``hvlib:spec:strike_margin_through_stage``).
   * - N2
     - The bound comes from the standalone hvggf_x1, while the guarded nets
       end at the guard gates inside the TMR cells, whose wiring differs.
     - high
     - The cut-off is the narrower of both polarities. The narrowest pulse
       on each TMR cell's D and CK pin that moves any copy is to be measured
       and the least taken.
     - Not covered. Pending row ``review:guard_gate_in_situ``.
   * - N3
     - A case that ends undecided, or an output still away from its rail
       with every stored net in place, could drop out of the margin unseen.
     - high
     - Every run climbs the runner's ladder, and a run that fails through
       it fails the study and the bench. An upset needs a flipped stored
       net. An output still away with every stored net in place stops the
       study as too short to decide.
     - ``tests/test_strike.py``: a run that never finishes, a logic output
       and a flip-flop output that do not return.
   * - N4
     - The check at 1.25 times the limit passes a limit up to 20 % under
       the largest, so a limit left stale after a change that narrows the
       transients passes CI.
     - medium
     - None in CI. The study bisects to 2 % of the axis, and a change to a
       cell's layout or to the guard gate needs ``make strike``, then
       ``make liberty``.
     - The study's widths at the limits, within 1.5 % of the axis under the
       bound (run s28).
   * - N5
     - ``views/max_capacitance.toml`` is a generated view that CI does not
       rebuild, so nothing shows that its limits still hold.
     - medium
     - strike_margin re-simulates every case of every output at its
       committed Liberty limit on the fresh netlists at tt and ss in every CI
       run, and a stale limit that breaks the margin fails it.
     - Rows strike_margin and strike_limit_largest.
   * - N6
     - The TMR cells' struck nets were a list of names, so a new net of the
       output stage would never be struck.
     - low
     - The struck nets of a TMR cell are every net of its extracted netlist
       outside the copies, less its rails, inputs and the copies' outputs.
     - ``tests/test_strike.py``: the struck nets of a TMR netlist.

Review of the constraint histories
----------------------------------

One reviewer read the requirements, the plan and a description of the change
that measures each TMR copy's D and CK paths from rest and after a short rest.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - H1
     - STA accepts a value that stands on D only from its setup before the
       edge to the other edge's hold after it: 8 to 202 ps in hvtmrdff_x1 and
       at most 1.93 ns in hvttmrdff_slow_x1 at ss, under the D guard gate's
       cut-off (1625 ps at tt, 2497 ps at ss), so no copy stores it. A value that stands longer than the cut-off but under the D rest
       meets a faster D path than hold was composed from.
     - high
     - Fixed. Setup is the widened D rest (K2), longer than the cut-off, and hold is
       taken after D took the value only that long before the edge, so
       every value that STA accepts reaches and stays in every copy; setup
       is declared in ``models.differs`` for the library (K3).
     - tmr_constraints' window cases, row tmr_data_window.
   * - H2
     - A clock running at its shortest period, or D toggling every D rest,
       could leave a faster path than one move the other way.
     - medium
     - Measured on hvtmrdff_x1 at tt: a clock of 2 ns high and 2 ns low gave
       1878 ps against 1864 ps after one low time, and D toggled every
       3.5 ns arrived 0.4 to 0.5 ps later than after one move, so one move
       stays the recent history.
     - Run p36b (hvtmrdff_x1, tt). Not run at ss or on the temporal cells.
   * - H3
     - The plan's Liberty carries hardened limits, which a 1000 fC strike in
       the capture window cannot beat; the bench's loose side would fail
       them, and the hardened figures would use one guard delay.
     - medium
     - The Liberty carries electrical limits today. When hardened limits are
       built, the loose side is to be judged against the electrical figures
       and the window strikes are to start from the rest histories.
     - Not covered (``review:strike_at_liberty_limits``).
   * - H4
     - Picking the slowest D path and the fastest CK path each with its own
       slew can miss a pair whose slews give hvdff_x1 a longer limit; the
       bench checks the middle table point only.
     - medium
     - Every pair of a D history and a CK history is composed at each point
       and the largest limit taken. hvdff_x1's own limits are searched on a
       grid of the copies' slews at each corner, since its Liberty table
       read between 0.04, 0.25 and 2 ns was up to 7 ps off there (run p36d).
       The other eight points are not simulated on the TMR netlists.
     - ``tests/test_characterise.py``: a pair with the wider slew wins in
       both orders. tmr_constraints at the middle point, tt and ss.
   * - H5
     - The temporal copies take D through offset lines of stacked devices,
       which drift at rest too.
     - medium
     - None needed: each copy's D path ends at ds, the flip-flop's D after
       its line, so the line's drift is in the measured path.
     - tmr_constraints on both temporal cells at tt and ss.
   * - H6
     - min_pulse_width_low becomes 2.0 ns at tt and 3.0 ns at ss, 17 % and
       12 % over the narrowest low pulse that stores with 0.04 ns slews.
     - medium
     - Kept: the narrowest pulse grows with the slew, while the Liberty has
       one width for every slew. After a low pulse of 1.77 ns with 0.25 ns
       slews hvtmrdff_x1's guarded CK did not rise at tt (run p36b), nor
       copy 0's of hvttmrdff_slow_x1 after 3.8 ns with 2 ns slews at ss (run
       c36c). Widths at slews slower than 0.04 ns are not characterised.
     - signoff's arcs check stores at each width and is disturbed 30 %
       short; tmr_constraints' pulses from rest and after the other level.
       Slower slews: not covered (``review:pulse_width_slews``).
   * - H7
     - The operating point that defines rest could depend on the
       simulator's gmin, since an off HV device leaks about 0.15 pA at tt.
     - low
     - Not checked: the rest delays have not been run with a lower gmin.
     - Not covered.
   * - H8
     - The bench's figures on the old Liberty differ from the issue's for
       the temporal cells, and a passing run on the new Liberty is needed.
     - low
     - The bench's CK rests 2.0 ns (tt) before the setup edge against 5 ns
       in the issue, so its CK path is faster and more setups miss. A fault
       that composes from the delay deck alone is not planted, since its
       build is a characterisation of a TMR cell.
     - Run b36a (old Liberty, tt and ss) and run ci36a of the CI budget.
   * - H9
     - Found by tmr_constraints on the rebuilt Liberty: for a falling D the
       copies store as if D fell about 10 ps earlier than the composition
       takes it. On hvtmrdff_x1 at tt every copy stored D falling 39 to
       42 ps before the edge (setup 51.2 ps) and lost it when D fell under
       58 ps after it (hold 47.6 ps), run p36h. Rising D, and setup and hold
       read on the old 3 by 3 table, are not the cause: hvdff_x1's own
       limits moved by at most 4 ps with 10 ps steps, the other way (run
       p36g).
     - high
     - Fixed at the middle point: hold there is searched on the TMR
       netlist itself, and setup is the widened D rest (K2). At the other points the
       composition is raised by the middle point's shortfall (K5).
     - Row tmr_constraint_history at tt and ss.

Review of the contour constraints
---------------------------------

One reviewer read the requirements, the plan and a description of the change
that takes each TMR cell's setup and hold as a point of its setup and hold
contour.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - K1
     - A 1000 fC strike on D just before D legally moves away at the hold
       lets every D guard gate pass the new value up to one guard delay
       early, and a CK strike just before the edge clocks every copy early;
       the contour point is an electrical figure, not a hardened one.
     - high
     - Not fixed. The contour point is the electrical figure from which
       the plan's hardened setup, hold and pulse widths are to be derived,
       with the window strikes at the Liberty limits.
     - Not covered (``review:strike_at_liberty_limits``).
   * - K2
     - STA looks hold up at the slew of the edge that moves D away, but D
       may have taken the value through a faster edge only the setup at
       that slew before: at tt a hold taken after 2.35 ns would miss after
       2.0 ns by about 50 ps.
     - high
     - Fixed. Setup is the same at every point, the D rest as long again as
       the slowest ramp is longer than the fastest (5.27 ns at tt, 6.27 ns
       at ss), since with a setup that grew with the taking edge's slew a
       value taken 2.0 ns before through a 0.04 ns edge and ended through a
       2 ns one never reached copy 0 of hvttmrdff_slow_x1 at tt (run c40b).
       Every hold, searched or composed, is taken after D took the value
       through the fastest and the slowest slew only that setup before the
       edge (K9), and the bench's hold cases take it so.
     - ``tests/test_characterise.py``: the contour and paths decks' ramps.
       tmr_constraints' hold cases at tt and ss.
   * - K3
     - signoff's hold comparison uses a D history of its own; if D rests
       longer there, the cell still stores 30 % short of a contour hold.
     - high
     - Measured: signoff's arcs check passed every TMR hold at tt and ss
       on the contour Liberty, so only setup is declared in
       ``models.differs``; hvdff_x1's setup is judged by dff_constraints.
     - Runs s40a and s40b of the CI budget (signoff on the contour
       Liberty, arcs 270 of 270); row dff_constraint_limits.
   * - K4
     - Six hold searches of 11 decks each add about 1000 s of CPU to a CI
       run that took 50 to 57 minutes.
     - medium
     - The searches start first once their cell's states are stored and
       read the copies 4.0 ns (tt) and 5.5 ns (ss) after the last move
       rather than the delay decks' 6 and 9 ns, and the tmr_constraints
       decks begin 1 ns before their first ramp instead of at a fixed
       12 ns. A search seeded from the composed hold would need the paths
       first and was not built. The searches took 935 s of CPU.
     - The CI budget, runs l40b and s40b.
   * - K5
     - The middle point's shortfall is added to the eight composed points,
       where the composition error may be larger: in the 0.04 ns column
       the rest is shortest and hold steepest.
     - medium
     - Not fixed: a search at every point costs about nine times as much.
     - Not covered (``review:tmr_constraint_points``).
   * - K6
     - cfgreg8's lock bit takes D and CK through hvggf_x1 into hvdff_x1, so
       STA checks only hvdff_x1's own limits, accepts a lock value shorter
       than the cut-off, and takes one A to Y delay of hvggf_x1 whatever
       its input did before.
     - medium
     - Not fixed: a block timing check of the lock's window, or hvggf_x1
       characterised from rest and after a recent move as late and early
       libraries, is to follow.
     - Not covered (``review:lock_guard_history``).
   * - K7
     - The specification's fault of a temporal setup taken from voted Q
       can no longer reach Liberty, since setup is the widened D rest.
     - medium
     - The fault stays on the pending list with its new reach: a hold
       taken from voted Q, which two good copies hide.
     - Not planted (``fault:ttmr_setup_from_voted_q``).
   * - K8
     - With the clock-period rule gone, only min_pulse_width_low keeps CK
       low for the CK rest that setup was composed from, and the block's
       STA reports no pulse-width check.
     - low
     - Not fixed in the block's timing script.
     - Not covered (``review:block_pulse_width``).
   * - K9
     - A falling D taken through the slowest slew lost a copy one
       tolerance past the ss hold (run b43a).
     - high
     - Fixed: hold searched and composed after both takes, the later
       kept; short cases judged after both.
     - tmr_constraints, ``hold_*_slow``.
