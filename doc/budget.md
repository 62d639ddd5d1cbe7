# CI budget

CI must end within 60 minutes on the machine that runs it, which has 8 cores
today, and its time on 2 cores is measured as well. This page gives the time
of clean-clone runs of `.ci/run`, by stage, by signoff check and by cell.
Every figure names its run. CPU time is user plus system time of every
process that a stage waited for, as the stage lines of `.ci/run` print it. An
issue that adds a stage adds its line here.

| run | commit | machine |
|---|---|---|
| ci8b | 61e7842 | `git clone` of main, `HOME=$(mktemp -d) CI=true bash .ci/run`, 8 cores, nothing else running |
| ci2b | e749089 | the same under `taskset -c 0,1`, with run ci6 and simulation trials on cores 2 to 7 |
| ci8 | 901f12e | as ci8b, before the TMR cells' delay decks took a coarser step at the larger slews |
| ci6 | bb53cd9 | as ci8b under `taskset -c 2-7`, beside ci2b; its rebuilt check failed on the three TMR cells' Verilog models, which 1f03485 then renewed from this run |
| ci18 | dea52db | as ci8b, the cell table and the package in stages |
| ci19a | d68deeb | as ci8b, the strike-width study at the heaviest load (not part of CI) |
| ci28a | 5fc05a4 | as ci8b, max_capacitance from the strike width, hvbuf_x4 and the strike_margin bench |
| ci36a | efcdfaf | as ci8b without `CI=true`, the TMR constraints from the histories of D and CK and the tmr_constraints bench |
| l40b, s40b | this change's working tree | `make liberty`, then `make block` and `make test`, on 8 otherwise idle cores; not a clean clone and not `.ci/run` |

ci2b ran the code before the step list of the TMR cells' delay decks
(bb53cd9), so its characterisation is slower than that commit's would be.
No 2-core run of the final commit was made, because a 2-core run takes over
two hours and the 8-core run had to follow it on an idle machine.

## Stages

| stage | ci8b wall s | ci8b CPU s | ci2b wall s | ci2b CPU s | ci8 wall s | ci8 CPU s |
|---|---|---|---|---|---|---|
| install | 47 | 44 | 51 | 49 | 53 | 50 |
| generate | 14 | 14 | 15 | 14 | 14 | 15 |
| extract | 8 | 18 | 11 | 16 | 8 | 19 |
| characterise (every cell, tt and ss) | 773 | 6048 | 3401 | 6789 | 1029 | 7968 |
| block (OpenROAD-flow-scripts) | 82 | 144 | 111 | 151 | 80 | 138 |
| test: `signoff run` whole, with the unit tests beside it | 2137 | 10773 | 5512 | 10966 | 2253 | 10855 |
| of which the unit tests | 639 | 681 | 882 | 676 | 637 | 693 |
| total | 3064 (51.1 min) | | 9104 (151.7 min) | | 3441 (57.4 min) | |

The characterisation and the signoff run take almost all of it. The stages
run one after the other, because the Verilog models take their delays from
the fresh Liberty and the block takes the fresh views. On 2 cores the same
simulations take less CPU time than on 8 busy cores (ci2b's characterisation
6785 s against ci8's 7968 s on the same decks but for the step list), since
the cores share their caches and clock.

The cell table and the strike study's loads added no stage. In ci18 and
ci19a the stages took, in wall and CPU seconds: install 48 and 43, generate 14
and 13, extract 5 and 4, characterise 712 (5569 s of CPU) and 686 (5397 s),
block 79 and 69, the signoff run with the unit tests beside it 2281 and 1803,
of which the unit tests 637 and 563, and 3141 s (52.4 min) and 2620 s (43.7
min) in all. The tests they added (`tests/test_library.py` and the 10 load
tests of the strike study) take 0.07 s on 8 cores and 0.05 s under `taskset
-c 0,1` by pytest's own durations; run alone, each file spends about 8 s on
either, almost all of it importing the kit's flexcell package, which the
suite pays once. No 2-core run of these commits was made, so
`ci:two_core_time` keeps the figure of ci2b.

### The strike limits

Run ci28a took 2888 s (48.1 min) on 8 cores: install 46 s, generate 10, extract
4, characterise 708 (5615 s of CPU), block 73, and the signoff run with the
unit tests beside it 2044 s (11445 s of CPU), of which the unit tests 879 s.
Against ci19a's 2620 s it adds the strike_margin bench, hvbuf_x4 and the new
tests. The signoff checks took, in seconds of report.json: drc 447, abutment
1262, lvs 10, pex 11, lef 3, original 6, routed 854, logic 958, liberty 11,
arcs 1759, spec 724, rebuilt 13, faults 284.

| part | 8 cores (ci28a) | 2 cores |
|---|---|---|
| strike_margin bench at tt, 433 ngspice runs | 308 s wall beside the other checks | 1041 s wall |
| strike_margin bench at ss, 433 ngspice runs | 360 s wall beside the other checks | 1037 s wall |
| both corners of strike_margin side by side, as signoff runs them | | 1054 s wall, 2090 s of CPU |
| `tests/test_strike_step.py` (nine cases at 20 and 5 ps) | 45 s | 45 s |
| `tests/test_hand_figures.py`, the strike width | 0.5 s | 0.5 s |
| the other new tests (`tests/test_strike.py`, `tests/test_margin.py`, `tests/test_liberty.py`) | under 1 s | under 1 s |

The strike width study (`make strike`) is not part of CI. Run s28 (the
working copy of 5fc05a4, `make strike` on 8 otherwise idle cores) took 502 s:
257 s and 1756 s of CPU at tt, 244 s and 1682 s at ss, with 851 and 843 strike
runs. A TMR strike case costs 5.0 s of CPU at its 20 ps largest step against
11.8 s at 5 ps (hvtmrdff_x1, 75 fF, tt).

The 8-core test times come from pytest's durations on the idle machine, the
2-core ones from `signoff sim signoff/hvlib.toml strike_margin` under `taskset
-c 0,1` and the tests under `taskset -c 2,3`, both on the built clone of
ci28a. No whole 2-core run of ci28a's commit was made, so `ci:two_core_time`
keeps the figure of ci2b, to which these parts add about 18 minutes.

### The constraint histories

Run ci36a took 3001 s (50.0 min) on 8 cores: install 40 s, generate 10,
extract 3, characterise 877 (6949 s of CPU), block 61, and the signoff run
with the unit tests beside it 2007 s (11490 s of CPU), of which the unit tests
821 s. Against ci28a the characterisation took 169 s more. The signoff checks
took, in seconds of the log: drc 51, abutment 1101, lvs 9, pex 9, lef 7,
original 7, routed 352, logic 1279, liberty 9, arcs 1771, spec 1345, rebuilt
9, faults 234.

| part | 8 cores | 2 cores |
|---|---|---|
| paths decks of the three TMR cells, 18 tasks | 1846 s of CPU, the longest 156 s (run c36d) | not measured |
| hvdff_x1 on the grid of the copies' slews, 2 tasks | 509 s of CPU, the longest 277 s (run c36d) | not measured |
| tmr_constraints at tt, 6 decks | 391 s wall beside the other checks (ci36a) | |
| tmr_constraints at ss, 6 decks | 457 s wall beside the other checks (ci36a) | |
| both corners of tmr_constraints side by side, as signoff runs them | | 1126 s wall, 2163 s of CPU (run b36e) |
| `tests/test_constraint.py` and the new tests of `tests/test_characterise.py` | under 1 s | |

Run c36d is `make liberty` on the committed tree on 8 otherwise idle cores
(913 s); its task times come from `build/characterise/tasks.json`. Run b36e
is `signoff sim signoff/hvlib.toml tmr_constraints --corner tt,ss` under
`taskset -c 0,1` on the same tree, with the unit tests on cores 2 to 7. No
whole 2-core run was made; at half their CPU time the new characterisation
tasks would add about 20 minutes there and the bench 19, so
`ci:two_core_time` stays pending with ci2b's figure and names these parts.

### The contour constraints

Run l40b is `make liberty` on the working tree of this change, on 8
otherwise idle cores: 552 s, 4396 s of CPU. Run s40b is `make test` on the
same tree after `make block`, on the same idle machine: 1034 s, with the unit
tests (796, 497 s) beside the signoff run. The signoff checks took, in
seconds of the log: routed 436, spec 553, abutment 574, logic 576, arcs 877,
faults 155, the others under 5. The arcs check no longer simulates any setup
(`models.differs`), and its 270 items are 16 fewer than ci36a's 286.

| part | 8 cores | 2 cores |
|---|---|---|
| hold searches of the three TMR cells, 6 tasks of 11 decks | 935 s of CPU, the longest 181 s (l40b) | not measured |
| paths decks of the three TMR cells, 18 tasks | 902 s of CPU, the longest 77 s (l40b) | not measured |
| hvdff_x1 on the grid of the copies' slews, 2 tasks | 242 s of CPU, the longest 132 s (l40b) | not measured |
| tmr_constraints at tt and ss, 6 decks each | 320 and 328 s wall beside the other checks (s40b) | not measured |
| dff_constraints at tt and ss, 1 deck each | 3.5 and 5.6 s (s40b) | not measured |
| the new tests of `tests/test_characterise.py` and `tests/test_constraint.py` | under 1 s | |

No whole run of `.ci/run` on this change is in this page, which was
written before it; no 2-core run was made. At half their CPU time the hold
searches would add about 8 minutes on 2 cores.

### The slow take

The TMR cells' hold is searched after D took the value through the fastest
and through the slowest constraint slew, each in a task of its own, to
0.125 ps, and their paths decks measure D after both takes. All runs below
are `make liberty` on 8 otherwise idle cores of this machine, whose speed
varied from run to run: the pulse-width searches, whose code none of these
runs changed, took 625, 811 and 566 s of CPU in them.

| run | what ran | wall | CPU | hold searches | paths decks |
|---|---|---|---|---|---|
| l43a | both takes as four DUTs of one deck, 11 steps | 877 s | 6986 s | 2520 s of CPU in 6 tasks, the longest 484 s | 1605 s in 18 tasks, the longest 141 s |
| l43b | one task for each take, 11 steps | 960 s | 7644 s | 2466 s in 12 tasks, the longest 248 s | 2012 s, the longest 177 s |
| l43c | one task for each take, 13 steps (committed) | 908 s | 7235 s | 2752 s in 12 tasks, the longest 308 s | 1666 s, the longest 146 s |

Four DUTs in one deck cost about as much CPU as two decks of two, so the
takes run as separate tasks, which lets them run side by side. Against run
l40b's 935 s of CPU for the searches after the fastest take alone, on the
machine of that time, the hold searches now take about three times as much.
`signoff sim` of tmr_constraints (16 constraint cases and 8 pulse cases a
cell) on the committed Liberty took 319 s at tt and 385 s at ss, both
corners side by side (run b43d). Run s43 is `make test` on the committed
tree after `make block`, on the same machine with nothing else running:
signoff 1166 s with the unit tests (817, 499 s) beside it, SIGNOFF OPEN with
arcs 270 of 270 and the project's rows 14 of 24, every open row pending.
Run ci43 is `.ci/run` on a clean clone of e4a9a00 with the lock compared,
on 8 otherwise idle cores: 1891 s in all, install 22 s, generate 5, extract
2, characterise 829 s (6566 s of CPU), block 31 s, and the signoff run 998 s
with the unit tests (817, 412 s) beside it; SIGNOFF OPEN with 13 checks
passed, the lock among them. Run ci43_2core is `.ci/run` on a clean clone
of bf0ac99 under `taskset -c 0,1`, its first 40 minutes beside run ci43b
(the same commit on cores 2 to 7, 2406 s): 6924 s (115 minutes) in all,
characterise 3230 s (6398 s of CPU), block 41 s, and the signoff run 3618 s
(arcs 3400 s) with the unit tests (817, 454 s) beside it; SIGNOFF OPEN with
13 checks passed. It is over the 60 minutes, so `ci:two_core_time` stays on
the pending list.

## signoff checks

signoff runs its checks side by side on every core it may use, so the seconds
of report.json overlap and add up to more than the run's wall time.

| check | ci8b s | ci2b s | ci8 s |
|---|---|---|---|
| lock | 0.1 | 0.0 | 0.4 |
| drc | 93 | 452 | 81 |
| abutment | 1329 | 1479 | 1019 |
| lvs | 11 | 382 | 8 |
| pex | 11 | 382 | 7 |
| lef | 10 | 10 | 3 |
| original | 8 | 3 | 3 |
| routed | 330 | 685 | 553 |
| logic | 821 | 2565 | 658 |
| liberty | 11 | 13 | 8 |
| arcs | 1769 | 4931 | 1873 |
| spec (the project's benches) | 624 | 1718 | 380 |
| rebuilt | 10 | 16 | 9 |
| faults (5) | 367 | 579 | 377 |

In ci8 and ci8b the arcs check ends last: hvttmrdff_slow_x1's two decks at tt
(906 and 257 s of CPU alone) run one after the other and start after the
first wave of decks. The faults then take about six minutes, set by the
D and CK fault's logic decks of hvttmrdff_tight_x1 and by the leakage bench.

## By cell

| cell | characterisation CPU s (ci8b) | signoff model decks CPU s | unit tests s (ci8b) |
|---|---|---|---|
| hvttmrdff_slow_x1 | 1776 | 2623 | 51 (the CK strike) |
| hvttmrdff_tight_x1 | 1653 | 2301 | 452 (the capture bisection) and 48 (the CK strike) |
| hvtmrdff_x1 | 1495 | 1431 | 54 (the CK strike) |
| hvdff_x1 | 676 | 60 |  |
| hvmaj3_x1 | 276 | 11 |  |
| hvggf_x1 | 62 | 16 |  |
| hvinv_x4 | 49 | 4 |  |
| hvbuf_x2 | 46 | 5 |  |
| hvinv_x1 | 9 | 3 |  |
| hvtielo | 0 | 1 |  |
| hvtiehi | 0 | 1 |  |
| taps and fills | none | none | |
| total | 6043 | 6454 | 604 (the whole suite 630) |

signoff's model decks were timed by running again, four at a time on cores
2 to 7 beside other jobs, the command line that signoff logged for each
ngspice deck of ci8's logic and arcs checks (76 decks with the arcs check's
leakage decks, one ngspice run each, every one finished with status 0). The
decks of ci8b differ from them only by the TMR cells' renewed Liberty.

In ci8b's characterisation the TMR cells' delay decks take 3022 s of CPU,
their pulse width searches 1412 s and their states 490 s; hvdff_x1's setup
and hold search takes 521 s. The unit tests other than the three that
simulate a TMR cell take 26 s together.

## Speed-up of the simulation practice

Each figure below compares the code before the runner (e2640db) with the code
of ci8 on the same extracted netlists, in CPU seconds.

| simulation | before | after | speed-up |
|---|---|---|---|
| hvtmrdff_x1 states with their leakage, tt | 112 | 76 | 1.5 |
| hvtmrdff_x1 minimum pulse widths, tt | 373 | 224 | 1.7 |
| hvtmrdff_x1 delay deck at 0.25 ns, tt | 134 | 129 | 1.04 |
| hvdff_x1 setup and hold, tt | 326 | 281 | 1.16 |
| 57 tasks of the whole characterisation (every states, search and delay task that the run before the runner finished) | 8040 | 5460 | 1.47 |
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

The whole characterisation before the runner was not timed on the same
machine: a run of it stopped after 57 of its 150 tasks. Those 57 tasks took
8040 s of CPU with the old code and 5460 s with the runner, both on cores
shared with other jobs. The matched single tasks ran side by side on two
otherwise idle cores. The bench figures come from `signoff sim` of each bench
before and after, on cores shared with other jobs, which moved single runs by
up to 25 %.

Most of the gain comes from KLU, which halved a deck of eight TMR cells, and
from decks that start from stored node voltages instead of an operating point
that needed gmin and source stepping. The offset bench is slower because
Gear integration, the runner's first rung, takes 10 to 15 % more time points
than the trapezoidal rule at the same step. The leakage bench is slower
because each state now loads the models twice, once for the writes and once
for the hold.

One hold of the leakage bench, hvtmrdff_x1 in !D&!CK&!Q at tt, takes 68 time
points and 2.7 s of CPU, with its step set by the hold (a fiftieth of it and at
most a fifth of a 10 ms window). The single deck before let its step grow to
2 ms after each edge and took 240 time points for the writes and the hold.

### The TMR cells' delay decks

These decks run 46 to 91 ns, and their time points are set by the largest
step, not by the error control: hvtmrdff_x1's deck at 0.25 ns and tt took
9318 points at a 5 ps step and 991 at 50 ps, with no rejected point. They
gained 1.04 times from the runner alone. Trials on that cell's decks of run
ci8 (single ngspice runs, against the same deck at a 1 ps step):

| deck | step | CPU s | worst delay or tap error | worst charge error | Q slew at the deck's load |
|---|---|---|---|---|---|
| 0.04 ns, 1 fF, tt | 5 ps | 91 | 0.29 ps | 0.37 % | 27.84 ps against 27.19 ps |
| 0.04 ns, 1 fF, tt | 7 ps | 64 | 0.48 ps | 0.75 % | 28.54 ps |
| 0.04 ns, 1 fF, tt | 10 ps | 52 | 0.89 ps | 0.70 % | 29.73 ps |
| 0.25 ns, 12 fF, tt | 5 ps | 83 to 94 | 0.33 ps | 0.08 % | 86.55 ps against 86.32 ps |
| 0.25 ns, 12 fF, tt | 10 ps | 46 | 1.24 ps | 0.18 % | 87.17 ps |
| 2 ns, 75 fF, ss | 5 ps | 175 | 0.22 ps | 0.01 % | 627.65 ps against 627.63 ps |
| 2 ns, 75 fF, ss | 10 ps | 88 | 0.78 ps | 0.02 % | 627.66 ps |

A 10 ps step is therefore taken from the 0.25 ns slew on, where Q's slews
exceed 80 ps, and 5 ps stays at 0.04 and 0.1 ns (`step_ps` in
`rules/liberty.toml`). Two other ways were tried and not kept: a 50 ps step
with a step grid (a source whose corners bound the step) over 3 ns after each
input edge took 35 % less time but moved the pin charges by up to 3.2 % at
0.04 ns, since ngspice takes a first-order step after every corner; and a
sinusoid on a node of its own, gated to the same windows, held the step by
its truncation error at equal accuracy but saved only 12 %, because the
error control then rejected one point in five. Shorter event slots were
measured and not taken either: the supply charge of a slot still grows by up
to 0.15 % in its last nanosecond at tt, and at ss and 75 fF by 1 % in its
last 2.8 ns, so a shorter slot would move the energies (and the slots at ss
may themselves miss some tenths of a percent of the charge).

On the three TMR cells, with hvdff_x1, the step list took the delay decks at
0.25 to 2 ns from 3271 s to 1329 s of CPU on cores 2 to 7 (runs beside
other jobs, in which the unchanged decks at 0.04 and 0.1 ns went from 1790
s to 1372 s), and the whole characterisation from 7968 s of CPU (ci8) to
6043 s (ci8b).

## Figures that moved

Liberty of every cell, before and after the runner, as signoff's rebuilt
check compared them (1 % or 0.5 ps). Every other figure stayed within that
tolerance.

| figure | before | after | reason |
|---|---|---|---|
| hvdff_x1 setup and hold, 3 points at tt and 3 at ss | for example 0.124 ns, -0.031 ns | 0.122 ns, -0.030 ns | 1 to 2 ps, the search's 1 ps resolution with the DUTs of a run sharing their time steps, and Gear integration |
| the TMR cells' hold at tt, taken from hvdff_x1's table | -0.0588 ns | -0.0577 ns | the same 1.1 ps |
| hvtmrdff_x1 setup at one point, tt | 0.0538 ns | 0.0530 ns | the same |
| hvggf_x1 output slews at one point, tt | 112.8 ps, 101.3 ps | 114.9 ps, 102.4 ps | Gear integration at the 20 ps step of its delay decks |
| hvinv_x1 falling internal energy at one point, tt | 0.981 fJ | 0.994 fJ | Gear integration of the supply charge |
| hvmaj3_x1 rising internal energy at two points at tt and two at ss | 0.297, -0.465, -0.591, 9.27 fJ | 0.333, -0.436, -0.567, 12.86 fJ | each is the supply energy less the load's C V^2, about 690 fJ against 675 fJ at 75 fF, so Gear's 0.5 % on the supply charge moves it by up to 40 % |
| hvggf_x1 | no dont_use | dont_use | intended |

The step list then moved the TMR cells' Liberty, run ci6 against the views
of ci8's code, all within 1 % or 0.5 ps:

| figure | before | after |
|---|---|---|
| hvttmrdff_tight_x1 Q fall slew, 0.04 ns and 12 fF, tt (the worst, 0.82 %) | 87.00 ps | 87.71 ps |
| CK to Q of the three cells at tt, the Verilog models' typical delays | 2.645 ns and 2.496 ns (hvtmrdff_x1) | 2.646 ns and 2.497 ns |
| setup and hold of the three cells, composed from the copies' taps | | at most 0.94 ps apart |
| D rise capacitance of the three cells | 64.39 fF (hvtmrdff_x1, tt) | 64.33 fF (0.1 %) |
| energies | | at most 0.05 % apart |

Bench figures that moved, from `signoff sim` before and after the runner:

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
minutes) were not compared. One arcs deck of hvttmrdff_slow_x1 at tt, cut to
its first transient, spends 3.4 s of its 28 s in the operating point (1418
iterations, source stepping after both gmin stepping methods fail) and the
rest in the transient, so the option could save at most about an eighth of
those decks.
