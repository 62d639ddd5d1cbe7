# CI budget

CI must end within 60 minutes on the machine that runs it, which has 8 cores
today, and its time on 2 cores is measured as well. This page gives the time
of one clean-clone run of `.ci/run` on each, by stage, by signoff check and by
cell. Every figure names its run. CPU time is user plus system time of every
process that a stage waited for, as the stage lines of `.ci/run` print it. An
issue that adds a stage adds its line here.

| run | commit | machine |
|---|---|---|
| ci8 | 901f12e | `git clone` of main, `HOME=$(mktemp -d) CI=true bash .ci/run`, 8 cores, nothing else running |
| ci2 | 901f12e | the same under `taskset -c 0,1`, with other jobs on cores 2 to 7 |

## Stages

| stage | ci8 wall s | ci8 CPU s | ci2 wall s | ci2 CPU s |
|---|---|---|---|---|
| install | 53 | 50 | CI2_INSTALL |
| generate | 14 | 15 | CI2_GENERATE |
| extract | 8 | 19 | CI2_EXTRACT |
| characterise (every cell, tt and ss) | 1029 | 7968 | CI2_CHAR |
| block (OpenROAD-flow-scripts) | 80 | 138 | CI2_BLOCK |
| test: `signoff run` whole, with the unit tests beside it | 2253 | 10855 | CI2_TEST |
| of which the unit tests (609) | 637 | 693 | CI2_UNIT |
| total | 3441 (57.4 min) | | CI2_TOTAL |

The characterisation and the signoff run take almost all of it. The stages
run one after the other, because the Verilog models take their delays from
the fresh Liberty and the block takes the fresh views.

## signoff checks

signoff runs its checks side by side on every core it may use, so the seconds
of report.json overlap and add up to more than the run's wall time.

| check | ci8 s | ci2 s |
|---|---|---|
| lock | 0.4 | CI2_lock |
| drc | 81 | CI2_drc |
| abutment | 1019 | CI2_abutment |
| lvs | 8 | CI2_lvs |
| pex | 7 | CI2_pex |
| lef | 3 | CI2_lef |
| original | 3 | CI2_original |
| routed | 553 | CI2_routed |
| logic | 658 | CI2_logic |
| liberty | 8 | CI2_liberty |
| arcs | 1873 | CI2_arcs |
| spec (the project's benches) | 380 | CI2_spec |
| rebuilt | 9 | CI2_rebuilt |
| faults (5) | 377 | CI2_faults |

In ci8 the arcs check ends last: for its final ten minutes one TMR deck runs
alone.

## By cell

| cell | characterisation CPU s (ci8) | signoff model decks CPU s | unit tests s (ci8) |
|---|---|---|---|
| hvttmrdff_tight_x1 | 2276 | DECK_tight | 450 (the capture bisection) and 51 (the CK strike) |
| hvttmrdff_slow_x1 | 2274 | DECK_slow | 51 (the CK strike) |
| hvtmrdff_x1 | 2148 | DECK_tmr | 51 (the CK strike) |
| hvdff_x1 | 813 | DECK_dff | |
| hvmaj3_x1 | 277 | DECK_maj3 | |
| hvggf_x1 | 81 | DECK_ggf | |
| hvbuf_x2 | 46 | DECK_buf | |
| hvinv_x4 | 39 | DECK_inv4 | |
| hvinv_x1 | 9 | DECK_inv1 | |
| hvtiehi, hvtielo | 0 | DECK_ties | |
| taps and fills | none | none | |
| total | 7963 | DECK_total | 627 |

In the characterisation the TMR cells' delay decks take 4659 s, their pulse
width searches 1501 s and their states 538 s; hvdff_x1's setup and hold search
takes 621 s. The unit tests other than the three that simulate a TMR cell take
under 25 s together.

## Speed-up of the simulation practice

Each figure below compares the code before the runner (e2640db) with the code
of ci8 on the same extracted netlists, in CPU seconds.

| simulation | before | after | speed-up |
|---|---|---|---|
| hvtmrdff_x1 states with their leakage, tt | 112 | 76 | 1.5 |
| hvtmrdff_x1 minimum pulse widths, tt | 373 | 224 | 1.7 |
| hvtmrdff_x1 delay deck at 0.25 ns, tt | 134 | 129 | 1.04 |
| hvdff_x1 setup and hold, tt | DFF_OLD | 281 | DFF_SPEEDUP |
| whole characterisation | CHAR_OLD | CHAR_NEW | CHAR_SPEEDUP |
| ggf bench, tt and ss | 66, 68 | 39, 37 | 1.7, 1.9 |
| offset_tight bench, tt and ss | 17.4, 16.9 | 19.3, 17.7 | 0.90, 0.95 |
| offset_slow bench, tt and ss | 19.9, 20.0 | 21.3, 19.6 | 0.93, 1.02 |
| leakage bench, tt and ss | 259, 231 | 321, 309 | 0.81, 0.75 |
| spacing bench | no simulation | | |
| strike-width study, one case of an x1 driver | 26 to 28 | 2.8 to 3.6 | 8 |
| strike-width study, the widest case (hvtmrdff_x1 voter), tt and ss | 83, 54 | 19, 17 | 4.3, 3.1 |
| block strike bench, one strike | 375 to 485 | about 80 | 5 |
| unit test of the CK strike, one TMR cell | 70 to 80 wall | 38 to 46 wall | 1.8 |
| unit test of the capture bisection | 500 | 464 | 1.08 |

The matched characterisation tasks ran side by side on two otherwise idle
cores. The bench figures come from `signoff sim` of each bench before and
after, on cores shared with other jobs, which moved single runs by up to
25 %.

Most of the gain comes from KLU, which halved a deck of eight TMR cells, and
from decks that start from stored node voltages instead of an operating point
that needed gmin and source stepping. The TMR cells' delay decks gained
little: they run 46 to 67 ns at a 5 ps step, which their own internal edges
need (a 16 ps step moved the CK pin charge at ss by 3 %), and Gear integration,
the runner's first rung, takes 10 to 15 % more time points than the
trapezoidal rule at the same step. The offset bench is slower for the same
reason. The leakage bench is slower because each state now loads the models
twice, once for the writes and once for the hold.

One hold of the leakage bench, hvtmrdff_x1 in !D&!CK&!Q at tt, takes 68 time
points and 2.7 s of CPU, with its step set by the hold (a fiftieth of it and at
most a fifth of a 10 ms window). The single deck before let its step grow to
2 ms after each edge and took 240 time points for the writes and the hold.

## Figures that moved

Liberty of every cell, before and after, as signoff's rebuilt check compared
them (1 % or 0.5 ps). Every other figure stayed within that tolerance.

| figure | before | after | reason |
|---|---|---|---|
| hvdff_x1 setup and hold, 3 points at tt and 3 at ss | for example 0.124 ns, -0.031 ns | 0.122 ns, -0.030 ns | 1 to 2 ps, the search's 1 ps resolution with the DUTs of a run sharing their time steps, and Gear integration |
| the TMR cells' hold at tt, taken from hvdff_x1's table | -0.0588 ns | -0.0577 ns | the same 1.1 ps |
| hvtmrdff_x1 setup at one point, tt | 0.0538 ns | 0.0530 ns | the same |
| hvggf_x1 output slews at one point, tt | 112.8 ps, 101.3 ps | 114.9 ps, 102.4 ps | Gear integration at the 20 ps step of its delay decks |
| hvinv_x1 falling internal energy at one point, tt | 0.981 fJ | 0.994 fJ | Gear integration of the supply charge |
| hvmaj3_x1 rising internal energy at two points at tt and two at ss | 0.297, -0.465, -0.591, 9.27 fJ | 0.333, -0.436, -0.567, 12.86 fJ | each is the supply energy less the load's C V^2, about 690 fJ against 675 fJ at 75 fF, so Gear's 0.5 % on the supply charge moves it by up to 40 % |
| hvggf_x1 | no dont_use | dont_use | intended |

Bench figures that moved, from `signoff sim` before and after:

| bench | figure | before | after | reason |
|---|---|---|---|---|
| ggf | line delays, tt and ss | 1618.7, 1175.0, 2262.8, 1851.3 ps | 1617.0, 1175.6, 2261.5, 1851.7 ps | Gear integration and the step raised from 15 to 30 ps (a fifth of the 150 ps ramp); within the cut-off bisection's 9.4 ps step, and every cut-off is unchanged |
| ggf | switching delays, tt and ss | 193.5, 477.2, 358.9, 708.8 ps | 193.6, 475.2, 360.2, 707.7 ps | the same |
| ggf | leakage with A at 0 and 1, tt | 0.9098, 1.0989 pW | 0.9111, 1.0991 pW | KLU's operating point, under the 1 pA absolute tolerance |
| offset_tight, offset_slow | offsets | 284.4 to 955.7 ps | up to 1.9 ps apart | Gear against the trapezoidal rule at the bench's 50 ps step; both lie within 3.1 ps of a 2 ps-step reference |
| offset_tight, offset_slow | D to ds delays | 2051.7 to 4981.8 ps | up to 5.3 ps apart | the same, within 9 ps of the reference |
| leakage | every state | | within 0.08 % | KLU and the hold starting from 6-digit node voltages, against the 1 % settling bound |
| strike-width study | widths, peaks | | widths within 1.3 ps, peaks within 0.07 V | Gear at the 5 ps step; a 1 ps trapezoidal run gives the peaks only to 0.03 V too |

No spec row changed its verdict: the tight cell's offset meets its row at tt
(284.8 ps) and both offsets miss 270 to 330 ps at ss, where the
specification does not judge them.

## signoff's decks without gmin stepping

`[spice] options = "gminsteps=0"` was tried in `signoff/hvlib.toml` on the
committed Liberty of e2640db, in two runs of `signoff run --only
logic,liberty,arcs -D t_cells='hvt*'` on 4 cores each. logic and liberty gave
the same items and texts. arcs did not: at tt the operating point of the arcs
decks of hvttmrdff_tight_x1 and hvttmrdff_slow_x1 failed ("timestep too small")
and the deck of hvtmrdff_x1 timed out after 30 minutes, so three items failed
and 55 went unreported, and 28 figures differed slightly (CK to Q at 75 fF of
hvtmrdff_x1 at ss: 4904 ps against 4897 ps). The option is therefore not used.
The two runs shared the machine with other jobs, so their times (44 and 76
minutes) were not compared.
