# Latches and the clock gate at TT

DHLx1, DLLx2 and ICGx1 joined the committed library
`liberty/tt_0p70v_25c/adkin_seq_rvt_tt_0p70v_25c.lib` at tt_0p70v_25c. Every
figure below comes from runs made on 2026-12-20 with ngspice 45 on the 8-core
development machine, and each names its run. The method is in the README
(latch and clock gate setup and hold).

The constraint figures below belong to the tables as first made, from the
operating point with the old bracket. Those tables were made again for
issue 16 from a write cycle with the narrower bracket, and the new values,
runs and last brackets are in the report on setup and hold at TT. DLLx2's
D-falling setup moved by up to 2.95 ps with it (D 320 ps, CLK 40 ps). ICGx1's
tables were made once more with a window in the enabling pass test (review row
G-1), and its present figures are in the same report.

## Tables

| cell | delay arcs | constraint tables |
|---|---|---|
| DHLx1 | CLK to Q `rising_edge`, D to Q `combinational` | D `setup_falling`, `hold_falling` |
| DLLx2 | CLK to Q `falling_edge`, D to Q `combinational` | D `setup_rising`, `hold_rising` |
| ICGx1 | CLK to GCLK `combinational_rise` and `combinational_fall` when `(ENA) + (!ENA * SE)`, `combinational_fall` when `(!ENA * !SE)`, and the unconditioned `combinational` group | ENA `setup_rising`, `hold_rising` when `!SE`; SE the same when `!ENA`; each with its unconditioned table |

No table was left out. Delay tables are on each cell's own shipped index, and
the constraint tables on 5 to 320 ps in both axes.

## Runs

| run | what it made | transients | wall |
|---|---|---|---|
| `make library` (the flops, INVx1 and BUFx2 from the cache) | the three cells | 10,192 constraint, 392 delay, 20 pin capacitance | 22 min 1 s on 8 cores, 164 CPU minutes |
| `taskset -c 0,1 make signoff-lib` | SIGNOFF PASS on all eight cells, 216 items | | 60 s on 2 cores |
| `taskset -c 2-7 make gates-lib` | `reports/gates/tt_0p70v_25c.csv`, 336 rows (112 for the new cells), all passing | | 3 min 2 s on 6 cores |

The delay decks of the three cells were begun by a first `make library` that
was stopped after its delay decks, because the latch hold runs were sampled
one window after the moving D edge instead of at the closing edge. The second
run took the finished delay decks from the cache and made every constraint
table afresh.

Every constraint point took 13 transients (one reference, two bracket ends and
ten steps), so the bisection ran 10 steps at every point (mean and greatest),
with no failed point and no retry. Seconds per transient, from the deck times
of the second run with 8 decks running at once:

| tables | s per transient |
|---|---|
| DHLx1, all four | 0.34 to 0.41 |
| DLLx2 hold | 0.72 to 0.74 |
| DLLx2 setup | 1.78 to 1.85 |
| ICGx1 tables whose edge must keep GCLK low | 0.67 to 0.70 |
| ICGx1 tables whose edge lets the pulse through | 1.47 to 1.50 |
| ICGx1 CLK to GCLK with ENA moved low while CLK is high | 3.42 |

## Sign-off and gates

`make signoff-lib` gives `arcs` 177 of 177, `logic` 8 of 8 and `liberty` 28
of 28. The kit median of delays and slews is 3.56 % over 2,156 entries
(DHLx1 3.37 %, DLLx2 3.17 %, ICGx1 3.61 %, read from the run's
`reference.tt_0p70v_25c.csv`). The constraints of the new cells are 38 %
(DHLx1), 25 % (DLLx2) and 24 % (ICGx1) from the kit's at the median. They are
not judged, because the definitions differ: ours requires Q within 10 % of
vdd of its rail at the closing edge, and for these first clock gate tables it
required a GCLK pulse that stays above 50 % until CLK falls.

Of the 112 gate rows of the new cells, 48 verification rows and 64 unseen
points pass. The largest unseen-point error is DLLx2 `hold_rising`
`fall_constraint` at D 240 ps, CLK 7.5 ps: 1.178 ps against a 2.284 ps bound
(ngspice −45.687 ps, table −44.510 ps). The final brackets were at most
1.35 ps.

## Against the probe decks

The hand-written decks behind `reports/review2_probes.md` used their own
stimulus at 20 ps slews and 1.44 fF. Each committed value lies on the safe
side of the probe's switching point, and a test keeps it so.

| table | probe fails at | probe passes at | committed |
|---|---|---|---|
| ICGx1 ENA `setup_rising` `rise_constraint` | 37.710 ps | 37.715 ps | 37.76 ps |
| ICGx1 ENA `setup_rising` `fall_constraint` | 34.572 ps | 34.573 ps | 34.79 ps |
| DHLx1 D `hold_falling` `rise_constraint` | 2.5 ps (Q lost) | 2.6 ps | 2.72 ps |
| DLLx2 D `hold_rising` `fall_constraint` | −6.5 ps (Q dips to 0.307 V) | −6.0 ps (0.370 V) | −6.12 ps |

In these tables the setup and hold of one clock gate edge summed to the final
bracket width at every point (37.76 and −37.56 ps for the ENA rise at 20 ps),
because one switching point decided both tables of that edge. In the remade
tables, with the windowed test, they sum to 3.95 to 11.34 ps on the rising
edge and 7.00 to 11.17 ps on the falling one (`python -m adkin char --cells
ICGx1 --update` at tt_0p70v_25c, 2026-12-21).

## Not run

- Any corner other than TT, and any load other than 1.44 fF during the
  bisection.
- The write-cycle retry of the latch and clock gate constraint decks, which
  only steps differently; no point needed it.
- The clock gate with its CLK high phase changed, which under the pass test
  of these tables moved a value by the pushout allowed before CLK fell.
