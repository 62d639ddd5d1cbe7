# Guard-gate filter

hvggf_x1 passes a change on A to Y only once A has held its new level for the
cut-off. A is inverted to ai, a stacked inverter of 12 NFETs and 8 PFETs in
series delays ai to ad, and a C-element sets Y when A and ad agree. The
C-element is a mirror majority gate whose third input is Y, so it needs no
ratioed keeper and holds Y for as long as A stays still. Every device is
0.76 um by 0.45 um. The cell is 37 sites wide and has 38 transistors and 27
nets.

## Cut-off

The filter bench (`ggf`, `gridtmrgen/benches/filter.py`) runs on the netlist that
`signoff extract` writes. It finds the narrowest pulse on A that takes Y across
VDD/2 by bisection, for positive and negative pulses. The cut-off is the
narrower of the two, because a strike can leave a pulse of either sign on CK
or D. The figures below come from the bench in the CI run ci8 of
`doc/budget.md` (`signoff run signoff/hvlib.toml`), on the runner.

| figure | tt | ss |
|---|---|---|
| cut-off, positive pulse | 1728 ps | 2497 ps |
| cut-off, negative pulse | 1625 ps | 2497 ps |
| cut-off D | 1625 ps | 2497 ps |
| line delay A to ad, A rising | 1617 ps | 2261 ps |
| line delay A to ad, A falling | 1176 ps | 1852 ps |
| C-element switching delay, worse edge | 475 ps | 708 ps |
| worst excursion of Y at 0.9 D | 2.3 % of VDD | 3.0 % of VDD |
| 1.1 D passes both polarities | yes | yes |
| 1.1 times the shorter line delay passes both polarities | no | no |

The cut-off lies 1 % to 6 % below the line delay plus the C-element's switching
delay, because the C-element starts to pull before ad reaches VDD/2. The bench
fails if the two differ by more than 20 %. A schematic simulation of the same
cell, without wiring, gave line delays of 1682 and 1304 ps at tt and cut-offs
of 1622 and 1589 ps, within 11 % of the extracted figures.

Pulses of 1.1 times the line delay do not pass, as case R4 of the design
review expects of a line delay taken for the cut-off. The fault patch
`tests/faults/ggf_cutoff_is_line_delay.patch` makes the bench do exactly that,
and the row `ggf_long_passed` fails.

With 7 PFETs in the stack the two cut-offs of the extracted cell were 1559 and
1616 ps at tt but 2253 and 2497 ps at ss. A pulse of 1.1 times the narrower
then failed to pass as a negative pulse at ss, so the stack holds 8 PFETs.

## Margin over the widest strike

The width of a strike transient grows with the load on the struck net, so the
cut-off holds only up to some load on each output. The Strike width study,
written by `make strike`, gives every output the largest load at which its
widest 1000 fC transient stays 10 % under the cut-off at the same corner, and
that load is the output's max_capacitance in Liberty. The figures come from
run s28.

| corner | cut-off D | bound | x1 outputs | hvggf_x1 Y | hvbuf_x2 | hvinv_x4, hvbuf_x4 |
|---|---|---|---|---|---|---|
| tt | 1625 ps | 1462 ps | 43.36 fF | 39.84 fF | 103.1 fF | 300 fF |
| ss | 2497 ps | 2247 ps | 52.73 fF | 48.05 fF | 114.8 fF | 300 fF |

The limits are found at tt and ss (125 C) only. At ss, 3.0 V and -40 C a
1000 fC strike on an output at its ss limit outlasts the guard gate's cut-off
and passes it, so these limits do not keep a block hard when cold.

Every x1 output (hvinv_x1, hvmaj3_x1 and the Q of the TMR cells) leaves 2.0 to
2.1 ns at tt on 75 fF, so without these limits the cut-off held only up to
about 43 fF. The strike source is ideal and errs long. A transient that is
legal at the input of a buffer loaded to its own limit can still leave it wider
than the cut-off, because its rise and fall delays differ there (design review
N1).

Schematic trials of other delay lines (run t19, the filter bench's bisection
on schematic netlists through the runner, without wiring) show which way the
two ways out lead.

| line | nets | devices | cut-off tt | cut-off ss | 1.1 D passes |
|---|---|---|---|---|---|
| 12 NFETs and 8 PFETs, 4 MOS capacitors on ai (as drawn) | 27 | 38 | 1672 ps | 2459 ps | yes |
| 16 NFETs and 12 PFETs, 4 MOS capacitors on ai | 35 | 46 | 2234 ps | 3125 ps | no |
| 4 NFETs and 3 PFETs, 17 MOS capacitors on ad | 14 | 38 | 1194 ps | 1728 ps | no |
| 2 and 2 into 3 and 2, 15 MOS capacitors on ad | 14 | 36 | 1006 ps | 1541 ps | yes |

A cut-off above the widest transient at 75 fF would need a deeper stack than
the drawn one, with more nets, while a line of about 14 nets and no more
devices reaches only about 70 % of today's cut-off, under the 1079 ps that a
strike on the voter's state node leaves on the Q of hvtmrdff_x1 at three
flip-flop pins. The line of 27 nets is therefore kept, and the limits above
carry the rule.

## Leakage

The bench also solves the DC operating point with A held at 0 and at 1, which
is the settled state, and reports the VDD supply current times VDD.

| state | tt | ss |
|---|---|---|
| A = 0 | 0.91 pW | 100.4 pW |
| A = 1 | 1.10 pW | 128.6 pW |

A hand calculation checks these figures. At tt an off 0.76/0.45 um HV NFET
leaks 0.091 pA and an off PFET 0.189 pA with 3.3 V across them (kit models, one
operating point each), and two off NFETs in series 0.016 pA. With A = 0 the
input inverter's NFET and the output inverter's PFET are off across the full
supply, and the C-element's two off pull-down paths are two-device stacks,
which gives about 0.31 pA or 1.0 pW. With A = 1 the input PFET, the output NFET
and the C-element's two off pull-up stacks give about 0.34 pA or 1.1 pW. The
stacked line adds little in either state, because it has at least 8 devices off
in series.
