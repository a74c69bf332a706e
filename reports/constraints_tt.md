# Setup and hold at TT

Every constraint table of the ten-cell TT library
(`liberty/tt_0p70v_25c/adkin_seq_rvt_tt_0p70v_25c.lib`) was made again for
issue 16 by the method that every other condition set will use: the narrower
bracket with counted doublings, a last bracket of at most 1 ps, and a write
cycle before every constraint run. That is 48 tables of 7x7 points on DFFHQNx1,
DFFHQNx3, SDFHx2, DHLx1, DLLx2 and ICGx1, each on 5 to 320 ps in both axes.
Every figure below comes from runs made on 2026-12-20 with ngspice 45 on the
8-core development machine, and each line names its run.

## Method in numbers

| quantity | value |
|---|---|
| output load during the bisection | 1.44 fF |
| start of every constraint run | a write cycle from power-up: one clock pulse with the data pin at its first level (it stores the flop's output, closes and reopens the latch, or pulses the clock gate), then the run 400 ps later |
| retry | the same write cycle with a 1 ps step limit |
| reference data offset | 600 ps plus twice the sum of both slews, on the safe side |
| pass window | 1.1 times the reference settle time (clock 50 % to output within 10 % of vdd of its new rail) |
| bracket | reference clock-to-Q (D to Q for a latch, clock to GCLK for the clock gate) plus the larger slew, each side of the clock edge |
| an end judged the wrong way | moved out by doubling its distance from the clock edge, at most three times |
| steps | the least that bring the step below 1e-3 of the span and the last bracket to 1 ps: 10 at every TT point, whose spans are at most 879.46 ps (a span over 1024 ps takes more, since issue 17) |
| last bracket | at most 1 ps, or the point fails with its width |
| transient step limit | 2 ps |

The write cycle replaced `.ic` (and, for the latches and the clock gate, the
bare operating point) because the operating point leaves the floating nodes
of the clocked stacks at their leakage level. The second simulations behind
that are in `tests/cases/second_sim/` and the review table (row I-1).

## Runs

| run | points | transients | wall | CPU |
|---|---|---|---|---|
| `make library`, first run (delay decks from the cache) | 2,352 | 30,592 constraint, 13.007 per point, at most 14 | 48 min 28 s on 8 cores | 362 min |
| `make library` again with the write-cycle retry, from the cache where a deck had not changed | 2,352 | 30,612 counted, of which the decks of 6 step rounds and of 3 tables were simulated afresh | 14 min 44 s on 8 cores | 92 min |
| `make sample-commit` (CI sample, DFFHQNx1 on 5, 20 and 80 ps) | 36 | 468 constraint | 23 min 15 s on 2 cores shared with another run | |

The first run left two SDFHx2 tables out (SE `setup_rising` and `hold_rising`
`rise_constraint` when `(!D * SI)`), because 4 of their points stopped with
"timestep too small" at the SE ramp from both the write cycle and `.ic`. The
same point ran clean with a 1 ps step limit, so the retry became the write
cycle at 1 ps, and the second run wrote every table. The second run's
bisection log (`--bisection-log`) gives every figure of the next two sections.

Every bracket end was judged the right way at first, except 36 points of
ICGx1, where the clock-to-GCLK bracket at 5 to 20 ps slews left the enabling
end too close. Each of them was moved out once and passed. No point failed.
ICGx1's tables were made again since (next section), where 34 points were
moved out once.

## Last bracket

The old bracket's width is worked out from the same reference delays
(2 (3 d + clock slew + data slew) / 1024), because that run kept no log.

| cell | widest last bracket now | at D, CLK | widest by the old bracket | at D, CLK |
|---|---|---|---|---|
| DFFHQNx1 | 0.827 ps | 5, 320 ps | 1.856 ps | 320, 320 ps |
| DFFHQNx3 | 0.859 ps | 5, 320 ps | 1.952 ps | 320, 320 ps |
| SDFHx2 | 0.843 ps | 5, 320 ps | 1.904 ps | 320, 320 ps |
| DHLx1 | 0.766 ps | 320, 5 ps | 1.673 ps | 320, 320 ps |
| DLLx2 | 0.778 ps | 320, 5 ps | 1.708 ps | 320, 320 ps |
| ICGx1 | 0.709 ps | 5, 320 ps | 1.500 ps | 320, 320 ps |

The widest last bracket of the TT tables is 0.859 ps (DFFHQNx3 D
`setup_rising` `rise_constraint` at D 5 ps, CLK 320 ps), against 1.952 ps by
the old bracket.

## Old and new tables

`python -m adkin lib compare` of the TT library of f3f20be (old) against the
one made here (new), greatest change NEW − OLD of each cell and constraint
kind, in ps:

| cell | kind | pin | timing group | change | D | CLK | old | new |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 | rise_constraint | D | CLK setup_rising | -2.30332 | 20 | 320 | -7.62129 | -9.92461 |
| DFFHQNx1 | fall_constraint | D | CLK setup_rising | +3.6495 | 320 | 320 | -18.4988 | -14.8493 |
| DFFHQNx3 | rise_constraint | D | CLK hold_rising | +1.9775 | 40 | 320 | 8.1334 | 10.1109 |
| DFFHQNx3 | fall_constraint | D | CLK setup_rising | +3.5487 | 320 | 80 | 17.6263 | 21.175 |
| SDFHx2 | rise_constraint | SE | CLK hold_rising when (D * !SI) | +3.4221 | 10 | 320 | 31.1372 | 34.5593 |
| SDFHx2 | fall_constraint | D | CLK hold_rising when (!SE * !SI) | +5.8843 | 320 | 5 | -26.7131 | -20.8288 |
| DHLx1 | rise_constraint | D | CLK hold_falling | -0.8972 | 320 | 40 | -25.9162 | -26.8134 |
| DHLx1 | fall_constraint | D | CLK setup_falling | -1.1039 | 20 | 320 | 23.1523 | 22.0484 |
| DLLx2 | rise_constraint | D | CLK setup_rising | -1.2813 | 320 | 320 | 43.0116 | 41.7303 |
| DLLx2 | fall_constraint | D | CLK setup_rising | +2.9456 | 320 | 40 | 49.9296 | 52.8752 |
| ICGx1 | rise_constraint | ENA | CLK hold_rising when !SE | -1.9776 | 40 | 320 | -91.5413 | -93.5189 |
| ICGx1 | fall_constraint | ENA | CLK setup_rising when !SE | -1.8746 | 320 | 160 | 75.3251 | 73.4505 |

The changes come from the write-cycle start and, up to the old last bracket
(1.5 to 1.95 ps), from the narrower bracket. The largest, SDFHx2 D
`hold_rising` `fall_constraint` when `(!SE * !SI)` at D 320 ps, CLK 5 ps, moved
5.88 ps and was not looked into further; the own gates below judge the new
table.

## ICGx1 with the windowed pass test

ICGx1's constraint tables were made again in place for review row G-1, with the
enabling step passing only if GCLK is within 10 % of vdd of its high rail 1.1
reference settle times after the CLK 50 % crossing.

| figure | value |
|---|---|
| run | `python -m adkin char --cells ICGx1 --condition tt_0p70v_25c --update liberty/tt_0p70v_25c/adkin_seq_rvt_tt_0p70v_25c.lib`, 2026-12-21, 11 min 42 s on 5 workers |
| points and transients | 392 points, 5,130 transients (13.087 a point, at most 14), none failed |
| bracket ends moved out | 34 points, once each, all at 5 to 20 ps slews |
| retries | one step deck (SE `hold_rising` `fall_constraint`), one point |
| widest last bracket | 0.709 ps (ENA `setup_rising` `rise_constraint` at D 5 ps, CLK 320 ps) |
| change of the enabling tables | +3.3 to +10.6 ps (setup `rise_constraint` and hold `fall_constraint` of ENA and SE) |
| change of the disabling tables | none, to the printed digit |
| setup plus hold of the rising edge | 3.95 to 11.34 ps (4.38 ps at 5/5 ps, 3.99 ps at 20/20 ps) |
| setup plus hold of the falling edge | 7.00 to 11.17 ps (9.44 ps at 5/5 ps, 7.97 ps at 20/20 ps) |

The sums are the band of ENA placements where GCLK neither stays low nor
pulses inside the window. The hand-written deck
`tests/cases/second_sim/icgx1_ena_rise.sp`, with the same window, switches at
42.194 ps from its write cycle and 42.223 ps from the operating point at
20/20 ps, against 42.107 ps in the table. The table lies 0.09 ps short of the
probe because its reference settle time with the constraint decks' 2 ps step
limit is 30.46 ps (its reference deck at 20/20 ps in the run above), against
30.377 ps at the probe's 1 ps limit (`ngspice -b` of the deck, 2026-12-21). A
copy of the probe's reference run with a 2 ps limit gives 30.458 ps (same day). The check of this point in
`tests/test_latch_icg_pass.py` stays in as a listed miss.

## Second simulation at the points of issue 16

Setup is positive when D must come before CLK. "Second simulation" is the
hand-written deck with a write cycle of `tests/cases/second_sim/` (default
step), and for the first two rows also the independent run quoted by the issue.

| table | D, CLK | old table | new table | second simulation |
|---|---|---|---|---|
| DFFHQNx1 D `setup_rising` `fall_constraint` | 160, 20 ps | 19.43 | 21.76 | 21.53 (issue: 21.86) |
| DFFHQNx1 D `setup_rising` `fall_constraint` | 320, 320 ps | −18.50 | −14.85 | −15.53 (issue: −15.26) |
| DFFHQNx3 D `setup_rising` `fall_constraint` | 160, 20 ps | 20.10 | 22.17 | 22.27 |
| SDFHx2 D `setup_rising` `fall_constraint` when `(!SE * SI)` | 160, 20 ps | 36.34 | 36.36 | 35.71 |
| DFFHQNx1 D `hold_rising` `fall_constraint` | 160, 20 ps | −1.38 | −0.43 | −0.5 to −0.75 (our deck from the write cycle, 0.25 ps sweep) |
| DLLx2 D `setup_rising` `fall_constraint` | 160, 20 ps | 37.29 | 39.09 | 39.02 |
| DLLx2 D `setup_rising` `fall_constraint` | 320, 320 ps | 13.66 | 15.55 | 14.89 |

Every new value agrees with its second simulation within 0.7 ps. All but one
lie on the safe side of it, by 0.07 to 0.68 ps; DFFHQNx3 lies 0.10 ps below,
where the second simulation's own sweep steps 0.25 ps.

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

From `make gates-lib` on the remade TT library (7 min 49 s on 8 cores, 56 min
of CPU) and `make gates-check gates-rerun` after it. The ICGx1 rows are from
`make gates-lib-tt_0p70v_25c` of 2026-12-21 on the tables of the section above
(the other cells' decks from the cache), and the figures below are of that report.

| gate | points | failed | largest error | bound there | its last bracket |
|---|---|---|---|---|---|
| constraint verification | 144 | 0 | | stores at the table value, misses the window 2 ps closer | |
| constraint unseen points | 192 | 0 | 1.990 ps (ICGx1 SE `setup_rising` `rise_constraint` when `!ENA`, D 240 ps, CLK 240 ps: ngspice 118.899 ps, table 116.909 ps) | 5.945 ps | 0.545 ps |

The median unseen-point error is 0.35 ps, and the widest last bracket at an
unseen point is 0.687 ps (DFFHQNx3 `setup_rising` `rise_constraint` at D 7.5 ps,
CLK 240 ps), against 1.59 ps under the old bracket. The fixed re-run list (the
four DFFHQNx1 tables at D 240 ps, CLK 240 ps) gave each row's value again to
the digit, 13 transients each. `gates-check` found all 336 rows fresh.

## Fault 3

The table below is from the run of a00aa28, with the old bracket and `.ic`;
fault 3 is caught the same way by signoff's `faults` check in every `.ci/run`.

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
