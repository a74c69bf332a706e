# Setup and hold at TT

DFFHQNx1 and DFFHQNx3 carry `setup_rising` and `hold_rising` tables on D at
tt_0p70v_25c, each with `rise_constraint` and `fall_constraint` on the 7x7 grid
of 5 to 320 ps in both axes. The CI sample (DFFHQNx1 only) carries the same four
tables on 5, 20 and 80 ps. Every figure below comes from runs made on
2026-12-20 with ngspice 45 on the 8-core development machine, and each line
names its run.

## Method in numbers

| quantity | value |
|---|---|
| output load during the bisection | 1.44 fF |
| reference data offset | 600 ps plus twice the sum of both slews, on the safe side |
| pass window | 1.1 times the reference settle time (clock 50 % to output within 10 % of vdd of its new rail) |
| bracket | 3 times reference clock-to-Q plus both slews, each side of the clock edge |
| steps | 10, so the final bracket is below 1e-3 of the span |
| transient step limit | 2 ps (1 ps on the retry, which also ends 3 ps later) |
| transients per bisection | 13 (1 reference, 2 bracket ends, 10 steps) at every point of both runs below, with no retry |
| loading the TT models and the DFFHQNx1 netlist, no transient | 0.09 s wall (one `ngspice -b` run of a deck that only loads them) |

At the unseen points of `make gates-lib` the final bracket ran from 0.35 ps
(DFFHQNx1 at D 7.5 ps, CLK 7.5 ps) to 1.59 ps (DFFHQNx3 at 240 ps, 240 ps).
The safe end is tabulated, so a value lies on the safe side of the boundary
by at most its bracket.

## Runs

| run | transients | wall | per transient |
|---|---|---|---|
| `python -m adkin char --cells DFFHQNx1 DFFHQNx3 ... --constraint-index 5 10 20 40 80 160 320 --workers 6` (delay decks from the cache) | 5,096 constraint | 8 min 18 s on 6 workers | 0.57 core-s |
| the same tables made again by `make library` from the cache | 0 | 4 s | |
| CI sample, `char ... --no-cache --constraint-index 5 20 80` under `taskset -c 6,7` | 53 delay and capacitance, 468 constraint | 3 min 21 s on 2 cores | 1.81 s delay, 0.60 s constraint |
| DFFHQNx1 `setup_rising` made again into a copy of the TT library (`char --timing-types setup_rising --update ... --no-cache`) | 1,274 | 2 min 23 s on 8 cores | |
| `make gates-lib` (TT library, 56 points) | 488 | 1 min 8 s on 8 cores | |
| `make gates-sample` (CI sample, 28 points) | 244 | 42 s on 8 cores | |

One 7x7 table costs 637 transients, about 6 core-minutes: 72 s of wall time
on 8 cores when two tables run alone, and 62 s a table on 6 workers when all
eight run together. The two setup tables made again without the cache equal
the committed ones digit for digit.
The sample made twice with `--no-cache` (the run above and `make
sample-commit`) gave the same file byte for byte apart from its first line.

## First attempts that failed

- A 3x3 grid (5, 40, 320 ps), made by `char --cells DFFHQNx1 DFFHQNx3
  --constraint-index 5 40 320` and checked by `python -m adkin gates` on that
  library, passed constraint verification at all 21 points
  but missed the unseen-point gate at 13 of 28 points, by up to 4.9 ps in the
  last interval (DFFHQNx1 hold_rising fall_constraint at D 22.5 ps, CLK 180 ps:
  ngspice 39.18 ps, table 35.13 ps). That library was not committed, and the
  grid became the 7 slews of the shipped constraint template.
- At ngspice's default step limit (0.5 ps here) 14 of 392 reference points
  (first run of `char ... --constraint-index 5 10 20 40 80 160 320`, stopped
  after its reference and bracket rounds) and 3 step points (the 3x3 run
  above, DFFHQNx1 hold_rising rise_constraint at D 320 ps) aborted with
  "timestep too small", mostly at the stop time
  with a last step of about one rounding unit, and once in a 10 ps data ramp.
  The retry with the write-cycle initial state aborted at the same places. All
  seven decks that held them ran clean by hand with a 2 ps step limit. On two
  reference decks of the same run that passed at the default, the 2 ps limit
  moved clock-to-Q by at most 0.015 ps and the settle time by at most 0.1 ps,
  and a 1 ps limit by at most 0.02 ps.

## Own gates

From `make gates-lib` and `make gates-sample` on the committed libraries.

| gate | library | points | failed | largest error | bound there |
|---|---|---|---|---|---|
| constraint verification | TT | 24 | 0 | | stores at the table value, misses the window 2 ps closer |
| constraint unseen points | TT | 32 | 0 | 1.80 ps (DFFHQNx3 hold_rising fall_constraint, D 240 ps, CLK 240 ps: ngspice 38.18 ps, table 36.38 ps) | 2 ps |
| constraint verification | CI sample | 12 | 0 | | as above |
| constraint unseen points | CI sample | 16 | 0 | 1.00 ps (setup_rising fall_constraint, D 12.5 ps, CLK 50 ps) | 2 ps |

The verification windows of DFFHQNx1 setup_rising rise_constraint on the TT
library were 72.85 ps at 5 ps slews, 84.26 ps at 40 ps and 127.76 ps at
320 ps, so the window follows the clock slew as the design review asked
(finding 3). The median unseen-point error on the TT library is 0.51 ps. The largest one
sits at the point whose own final bracket is 1.59 ps, so this gate has little
margin in the last interval.

## Cross-checks by a second simulation

- Clock-to-Q of the constraint deck's reference run against the delay deck's
  `cell_rise` at CLK 5 ps and 1.44 fF on DFFHQNx1: 53.86 ps and 53.99 ps
  (`tests/test_constraint.py::test_one_hold_point_in_ngspice`).
- The same test bisects DFFHQNx1 hold_rising rise_constraint at D 5 ps,
  CLK 5 ps with 7 steps: -2.68 ps with a 2.68 ps bracket, against -4.36 ps in
  the TT library (10 steps).

## Signoff

`signoff run signoff/adkin.toml` and `signoff run signoff/adkin-ci.toml`, made
by `make signoff` on the committed libraries. Every setup and hold item passed.

| library | item | table | signoff |
|---|---|---|---|
| TT | DFFHQNx1 setup fall | -18.69 ps at CLK 80, D 10 ps | works at -16.69 ps, disturbed at -24.29 ps |
| TT | DFFHQNx1 setup rise | 30.54 ps at CLK 5, D 160 ps | works at 32.54 ps, disturbed at 20.54 ps |
| TT | DFFHQNx1 hold fall | 36.63 ps at CLK 160, D 20 ps | works at 38.63 ps, disturbed at 25.64 ps |
| TT | DFFHQNx1 hold rise | -9.756 ps at CLK 40, D 80 ps | works at -7.756 ps, disturbed at -14.76 ps |
| TT | DFFHQNx3 setup fall | -10.28 ps at CLK 40, D 5 ps | works at -8.275 ps, disturbed at -16.96 ps |
| TT | DFFHQNx3 setup rise | 21.4 ps at CLK 10, D 80 ps | works at 23.4 ps, disturbed at 14.71 ps |
| TT | DFFHQNx3 hold fall | 37.93 ps at CLK 160, D 20 ps | works at 39.94 ps, disturbed at 26.55 ps |
| TT | DFFHQNx3 hold rise | -20.64 ps at CLK 5, D 160 ps | works at -18.63 ps, disturbed at -30.64 ps |
| sample | setup fall | -5.088 ps at CLK 20, D 5 ps | works at -3.088 ps, disturbed at -9.98 ps |
| sample | setup rise | 13.06 ps at CLK 5, D 20 ps | works at 15.06 ps, disturbed at 8.173 ps |
| sample | hold fall | 15.11 ps at CLK 20, D 5 ps | works at 17.11 ps, disturbed at 10.22 ps |
| sample | hold rise | -8.017 ps at CLK 5, D 20 ps | works at -6.017 ps, disturbed at -12.91 ps |

Signoff compares constraints with the kit's tables but does not judge them:
our setup and hold lie 25 % (TT library) and 28 % (sample) from the kit's at
the median. Delay and slew stay at a kit median of 3.94 % and 3.92 %. Two
entries of the sample are exactly 0 ps (setup_rising rise_constraint at D 5,
CLK 80 ps, and hold_rising fall_constraint at D 80, CLK 5 ps), where the first
step at offset 0 passed and every later one failed. Signoff did not pick
either point, so the near-zero case of the design review (finding 15) was not
met.

## Fault 3

The patch `tests/faults/bisection_pass_test_inverted.patch` inverts the pass
test. `make sample-hold` then made the sample's hold tables again on a copy
of the project, and `make verify-sample` failed on all six hold points with
exit status 2. Signoff's `faults` check caught it the same way ("the command
exited with 2 and printed 'FAIL constraint_verification'").

| D, CLK slew | hold rise clean | hold rise faulted | hold fall clean | hold fall faulted |
|---|---|---|---|---|
| 5, 5 ps | -4.36 ps | 171.57 ps | 10.60 ps | -169.31 ps |
| 20, 20 ps | -5.46 ps | 215.24 ps | 10.84 ps | -213.00 ps |
| 80, 80 ps | -5.91 ps | 378.46 ps | 19.92 ps | -376.94 ps |

The rise tables went to the safe bracket end, where the cell still meets the
window 2 ps closer. The fall tables went to the unsafe end, where the cell
does not store at all, because their first step at offset 0 missed the window.
