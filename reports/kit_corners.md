# Kit corners: FF and SS beside TT

The ten cells were characterised directly at the SS kit corner (ss_0p63v_100c:
`7nm_SS.pm`, 0.63 V, 100 C) and the FF kit corner (ff_0p77v_0c: `7nm_FF.pm`,
0.77 V, 0 C), each under the shipped SEQ, INVBUF and SIMPLE RVT headers of its
corner, with the decks, bracket, pass tests and per-cell index of TT. The TT delay
and slew tables were made again with the probe windows. The FF section at the end
gives the FF figures. Every figure below comes from runs on 2026-12-20 with
ngspice 45 on the 8-core development machine, and each names its run. Most of
these runs shared the machine with other ngspice runs (load 8 to 10), so their
seconds per transient are higher than on an idle machine. ICGx1's constraint
tables were made again at both corners on 2026-12-21 with the windowed pass
test (review row G-1), and its constraint figures here are of those runs and
of the gate reports made with them.

## Runs

| run | what | wall | core time |
|---|---|---|---|
| `make library WORKERS=2` (TT) | probes, delay, slew and pin capacitance made again; constraint decks from the cache | 42 min 59 s | 4,366 s |
| constraint batch at SS, two passes (4 then 6 workers) | the 2,352 constraint points | 29 min and 2 h 0 min 20 s | not measured (stopped) and 38,650 s |
| probe, delay, slew and capacitance batch at SS (2 workers) | 15 probes, 49 points per arc and state, pin capacitance | 56 min 27 s | 5,961 s |
| `make library-ss_0p63v_100c WORKERS=6` | the library from the batches' cache | 2 min 2 s | |
| `make gates-lib-ss_0p63v_100c WORKERS=6` | 144 verification rows and 192 unseen points | 13 min 39 s | 4,540 s |
| `taskset -c 0,1 make signoff-lib` (TT and SS) | 528 items | 2 min 38 s | |

The first constraint pass was stopped after 29 minutes and started again with
more workers; its finished decks were taken from the cache. The library run found
3,173 of its constraint decks under the netlists' other first line (row N-2 of the
review table) through a one-off lookup that is not committed.

## Delay windows

One window per cell and condition set, twice the longest 2 % settling time of
the cell's arcs at the largest slew and load (`reports/windows/`).

| cell | probe point | TT window (ps) | SS window (ps) | SS / TT |
|---|---|---:|---:|---:|
| DFFHQNx1 | 320 ps, 46.08 fF | 1,508.6 | 2,440.9 | 1.62 |
| DFFHQNx3 | 320 ps, 92.16 fF | 1,152.2 | 1,828.4 | 1.59 |
| SDFHx2 | 320 ps, 92.16 fF | 1,549.7 | 2,493.4 | 1.61 |
| DHLx1 | 320 ps, 46.08 fF | 1,475.7 | 2,390.9 | 1.62 |
| DLLx2 | 320 ps, 92.16 fF | 1,480.1 | 2,372.6 | 1.60 |
| ICGx1 | 320 ps, 46.08 fF | 1,381.4 | 2,260.7 | 1.64 |
| INVx1 | 320 ps, 46.08 fF | 1,520.0 | 2,363.2 | 1.55 |
| BUFx2 | 320 ps, 92.16 fF | 1,452.0 | 2,341.3 | 1.61 |
| NAND2x1 | 320 ps, 46.08 fF | 1,542.7 | 2,395.8 | 1.55 |
| NOR2x1 | 320 ps, 46.08 fF | 1,488.7 | 2,327.3 | 1.56 |

Settling against the window at SS, from `tests/test_window_settling.py` (two
probe transients at 5 ps, 65 s):

| cell | point | 2 % settling, fall / rise (ps) | window (ps) | window / settling |
|---|---|---|---:|---:|
| DFFHQNx1 | 5 ps, 46.08 fF | 858.3 / 1,155.1 | 2,440.9 | 2.11 |
| SDFHx2 | 5 ps, 92.16 fF | 903.1 / 1,180.2 | 2,493.4 | 2.11 |

The TT library made with these windows differs from the one before by at most
0.84 ps (BUFx2 `rise_transition` at 5 ps, 92.16 fF, +0.20 %) in delay and slew.
The largest relative change is NOR2x1 A to Y at 0.72 fF (`cell_rise` +0.36 ps,
+1.7 % at 80 ps; `rise_transition` −0.57 ps, −1.8 % at 160 ps), where the longer
wait before the rising edge leaves the PMOS stack node nearer its steady state.
The constraint tables did not change (`python -m adkin lib compare`).

## Constraints at SS

| cell | points | transients | greatest span (ps) | widest last bracket (ps) | doublings |
|---|---:|---:|---:|---:|---|
| DFFHQNx1 | 196 | 2,548 | 939.00 | 0.917 | none |
| DFFHQNx3 | 196 | 2,548 | 992.66 | 0.969 | none |
| SDFHx2 | 1,176 | 15,288 | 964.82 | 0.942 | none |
| DHLx1 | 196 | 2,548 | 821.64 | 0.802 | none |
| DLLx2 | 196 | 2,548 | 835.92 | 0.816 | none |
| ICGx1, remade (row G-1, `python -m adkin char --cells ICGx1 --update`) | 392 | 5,155 | 767.12 | 0.749 | 59 points, one each |

Every point took ten steps (no span reached 1024 ps) and 13 transients, 13.2
for ICGx1 with its doublings, and no point failed. ICGx1's remake ran 15 min
57 s on 5 workers beside other runs and retried no deck. The slowest point, DFFHQNx3
D `setup_rising` at 320/320 ps, printed this in a run of `python -m adkin
bracket-point` (the body of `make bracket-ss`):

| table | span (ps) | last bracket (ps) | result (ps) | 2 ps closer |
|---|---:|---:|---:|---|
| `rise_constraint` | 992.66 | 0.969 | 19.388 | misses, QN at 0.627 V at the end of the 218.47 ps window |
| `fall_constraint` | 955.20 | 0.933 | −27.984 | misses, QN at 0.521 V at the end of the 193.92 ps window |

Both results equal the SS library's values at that point.

## Retries

The write-cycle retry ran for 3 points of DLLx2 (one constraint step deck), 2 of
SDFHx2 and 1 of ICGx1 (its window probe with ENA moved, which stopped short of its
end from `.ic` at 6.6 ns). Each point had a value after it, and no point of any
cell failed.

## Seconds per transient

| deck kind | TT | SS |
|---|---:|---:|
| constraint reference | 0.71 for every kind together (362 core-minutes over 30,592 transients, issue 16's `make library`) | 1.66 |
| constraint bracket end | | 2.01 |
| constraint step | | 1.54 |
| `delay_slew` (49 points, one window) | 7.17 | 11.70 |
| `comb_delay` | 4.65 | 5.67 |
| `pin_cap` | 2.58 | 2.38 |
| window probe (6000 ps) | 26.5 | 22.1 |

TT and SS delay decks ran on 2 workers beside 6 to 7 other ngspice runs. The FF
constraint reference and bracket decks ran at 1.39 and 1.42 s a transient.

## Gates and sign-off

| figure | TT | SS |
|---|---|---|
| gate rows (`reports/gates/`; ICGx1 rows from `make gates-lib-<condition> WORKERS=2` of 2026-12-21) | 336, all pass | 336, all pass |
| worst unseen row by error | ICGx1 SE `setup_rising` `rise_constraint` when !ENA at 240/240 ps: 1.990 ps of 5.945 ps | ICGx1 ENA `hold_rising` `rise_constraint` when !SE at 240/240 ps: 2.913 ps of 6.827 ps |
| worst unseen row against its bound | SDFHx2 D `hold_rising` `fall_constraint` when (!SE * SI) at 7.5/240 ps: 1.335 of 2.012 ps | DHLx1 D `setup_falling` `rise_constraint` at 7.5/240 ps: 1.448 of 2.129 ps |
| median unseen error | 0.35 ps | 0.44 ps |
| widest unseen last bracket | 0.687 ps | 0.790 ps |
| signoff `arcs` | 213 items, all pass | 213 items, all pass |
| signoff `reference`, kit median of delay and slew | 3.41 % of 2,940 entries | 4.98 % of 2,940 entries |
| mapping (`python -m adkin map`) | BUFx2 1, DFFHQNx1 2, INVx1 1, NAND2x1 1 | the same, 0.69 s of Yosys |

Kit median per cell, from signoff's per-entry file of the same run:

| cell | TT | SS |
|---|---:|---:|
| DFFHQNx1 | 3.97 % | 6.27 % |
| DFFHQNx3 | 3.95 % | 6.12 % |
| SDFHx2 | 3.91 % | 6.12 % |
| DHLx1 | 3.42 % | 5.24 % |
| DLLx2 | 3.19 % | 4.90 % |
| ICGx1 | 3.61 % | 5.74 % |
| INVx1 | 2.64 % | 3.56 % |
| BUFx2 | 2.80 % | 4.10 % |
| NAND2x1 | 2.70 % | 3.67 % |
| NOR2x1 | 2.35 % | 3.61 % |

## FF

| run | wall | core time |
|---|---|---|
| constraint batch, five passes (3, 1, 2, 6 and 7 workers, each restart taking finished decks from the cache) | last pass 44 min 26 s | not measured in full |
| probe, delay, slew and capacitance batch (2 workers) | 30 min 4 s | 2,809 s |
| `make library-ff_0p77v_0c WORKERS=8` from the batches' cache | 1 min 40 s | |

| figure | FF |
|---|---|
| transients, constraint | DFFHQNx1, DFFHQNx3, DHLx1, DLLx2 2,548 each; SDFHx2 15,288; ICGx1 5,120 in its remake with the windowed pass test (row G-1, 21 min 55 s on 5 workers beside other runs) |
| transients, delay, slew, capacitance and probe | as at SS (918) |
| steps and doublings | 10 steps at every point; ICGx1 24 doublings in its remake, one each |
| greatest span, widest last bracket | 803.36 ps (DFFHQNx3), 0.785 ps (DFFHQNx3) |
| windows | 0.66 to 0.72 times TT (DFFHQNx1 1,027.7 ps, SDFHx2 1,062.3 ps) |
| seconds per transient | constraint reference 1.39, bracket end 1.42; `delay_slew` 5.09, `comb_delay` 3.05, `pin_cap` 2.35, probe 22.9 |
| retries | NAND2x1 28 points (A to Y from `.ic`: the operating point failed gmin and source stepping, singular at the node between its NMOS, at 4 of the 7 loads of each row, and the power-up retry ran clean), SDFHx2 10, ICGx1 3 (its remake: 3 again, one bracket deck), DHLx1 3, DFFHQNx3 1; no point failed |
| mapping | BUFx2 1, DFFHQNx1 2, INVx1 1, NAND2x1 1, 0.53 s of Yosys |
| `make gates-lib-ff_0p77v_0c WORKERS=6` | 336 rows, all pass, 15 min 13 s, 4,753 core-s; worst unseen ICGx1 ENA `hold_rising` `rise_constraint` when !SE at 240/240 ps, 1.436 of 3.892 ps; nearest its bound SDFHx2 SE `hold_rising` `fall_constraint` when (!D * SI) at 240/240 ps, 1.023 of 2.000 ps; median unseen error 0.29 ps, widest unseen bracket 0.619 ps; the ICGx1 rows were made again with its remade tables by `make gates-lib-ff_0p77v_0c WORKERS=2` on 2026-12-21, and these figures stayed the same |
| signoff `arcs` | 213 items, all pass |
| signoff `reference`, kit median of delay and slew | 2.18 % of 2,940 entries (per cell: DFFHQNx1 2.28 %, DFFHQNx3 2.57 %, SDFHx2 2.47 %, DHLx1 2.10 %, DLLx2 2.03 %, ICGx1 2.19 %, INVx1 2.27 %, BUFx2 1.72 %, NAND2x1 2.18 %, NOR2x1 1.85 %) |

Signoff of TT, FF and SS together (`taskset -c 0,1`, `signoff run signoff/adkin.toml`,
with the FF gates on the other six cores) took 5 min 9 s for 778 items: `arcs`
639, `logic` 30, `reference` 3, `liberty` 102 of 108 with the six held-out rows
open.
