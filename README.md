# ADKIN

```
make char    # characterise DFFHQNx1 at tt_0p70v_25c into build/liberty/ (the embedded default)
make test    # everything .ci/run runs: pytest, the CI sample afresh, the mapping gate, the Liberty round trip, signoff, the own constraint gates and gate reports
```

ADKIN characterises the sequential cells of the ASAP7 7 nm kit (R flavour) with
ngspice and writes Liberty that OpenSTA and Yosys read. A condition record
(process, supply, temperature, load, clock slew, data slew) fills one SPICE deck
template per measurement; each deck is an ngspice control loop over the points
of one table. Measurements become Liberty tables, tables become `cell` groups,
and the cells of one condition set are written under a header read from the
shipped ASAP7 Liberty of that corner.

Both commands set up what they need: the first run makes a Python 3.11 venv in
`build/venv` from the pinned `requirements.txt`. The machine must provide
Python 3.11, ngspice 45 (with OSDI), OpenSTA (`sta`), Yosys, `signoff`, the
ASAP7 PDK in `$PDK_ROOT` (default `/opt/pdk`) and OpenROAD-flow-scripts in
`$FLOW_HOME` (default `/opt/orfs/flow`).

## Sign-off

The project needs the `signoff` tool. It re-simulates what we write and judges
it; only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means everything that failed stands on `signoff/pending`, the list of figures
the plan still owes.

| configuration | judges | run by |
|---|---|---|
| `signoff/adkin.toml` | every committed library under `liberty/<condition>/` | `make signoff-lib` |
| `signoff/adkin-ci.toml` | the CI sample, characterised afresh into `build/samples/ci/`, its `[[rebuilt]]` twin in `liberty/samples/ci/` and every planted fault | `make signoff-ci` |

The `*.limits.toml` files are locked copies and are never edited here. The
specification locks nine corners: TT, the FF and SS kit corners and the six held-out
TT conditions. A corner gets its `lib` in `signoff/adkin.toml` once its library is
committed; until then its `adkin:liberty:<corner>/present` row stands on
`signoff/pending`. TT, both kit corners and the three held-out conditions at 0.63 V
are committed, so `signoff/adkin.toml` is `SIGNOFF OPEN` on the rows of the three
held-out conditions at 0.77 V only.
The CI sample holds DFFHQNx1, INVx1, BUFx2 and NAND2x1, each on its own 7x7
delay index.

Each committed condition set has its library in `liberty/<condition>/`, its window
report in `reports/windows/` and its constraint gate report in `reports/gates/`.
Every condition set uses the same decks, bracket, pass tests and per-cell index
(the shipped SEQ, INVBUF and SIMPLE RVT indices are the same at TT, FF and SS),
with the kit's models and the shipped header of its corner.

The kit ships no library at the held-out TT conditions (0.63 V and 0.77 V at −40,
25 and 125 C). Their libraries are made with the TT models and take the header
of the shipped TT SEQ file with its supply and temperature re-stated:
`voltage_map (VDD, ...)`, `nom_voltage`, `nom_temperature` and the one
`operating_conditions` group, named as the kit names its own (`PVT_0P63V_M40C`,
`PVT_0P63V_25C`, `PVT_0P63V_125C`) and given as `default_operating_conditions`.
Units, thresholds, templates and `nom_process` stay as shipped. At a kit corner
the shipped header is used as it stands and must already state the corner's
supply and temperature. Signoff judges a held-out library with `arcs` (every
written table simulated again), `logic` and `liberty`, as at the kit corners.
Its `reference` check has no shipped table there and compares nothing, so none
of these libraries' figures is compared with the kit's tables.

At tt_0p63v_m40c signoff's own benches find no operating point for the six storage
cells (DFFHQNx1, DFFHQNx3, SDFHx2, DHLx1, DLLx2 and ICGx1). ngspice reports a
singular matrix and "Transient op failed, timestep too small", also on signoff's
retry at a looser abstol. Signoff's `arcs` then judges none of their tables there,
and its `logic` judges neither SDFHx2 nor ICGx1. These items stand on
`signoff/pending` as `tool:` rows. Our decks start from a write cycle with `uic`
and do not need that operating point. Two own checks stand in. `make delay-rerun`
simulates one point of each cell's first delay arc again and compares every table
of the arc. The gate report of tt_0p63v_m40c shows each cell storing at its
tabulated setup and hold at three diagonal points of every constraint table.
Neither is independent of our decks, and nothing checks
those cells' tables between grid points at that condition. `arcs` judges the four
combinational cells there as usual.

## Targets

| target | what it does |
|---|---|
| `make char` | DFFHQNx1 at TT into `build/liberty/tt_0p70v_25c/` |
| `make library-<condition>` | DFFHQNx1, DFFHQNx3, SDFHx2, DHLx1, DLLx2, ICGx1, INVx1, BUFx2, NAND2x1 and NOR2x1 at one condition set into `liberty/<condition>/` with its window report in `reports/windows/` (committed, run outside CI; `WORKERS=N` sets the pool) |
| `make library` | the same at TT |
| `make map` | maps `adkin/paths/flop_to_port.v` (a registered NAND, and a DFFHQNx1 that drives a port through BUFx2) with Yosys and every committed library and the CI sample, one line per library with the mapped cells and the Yosys time; a library fails on a cell left unmapped, on a mapped netlist without a two-input gate or on a Yosys warning; part of `make test`, after `make sample` |
| `make sample`, `make sample-commit` | the CI sample into `build/samples/ci/`, then copied to `liberty/samples/ci/` |
| `make gates` | constraint verification and unseen points in full on the CI sample (`build/gates/sample.csv`) and on every committed library (`make gates-lib-<condition>`, into the committed `reports/gates/<condition>.csv`) |
| `make gates-check` | fails on a committed library with constraint tables whose gate report is missing, has a failed row, lacks a row or has a stale one |
| `make gates-rerun` | bisects the fixed re-run list afresh and fails if a point misses its bound or differs from its report row by more than the row's final bracket width |
| `make delay-rerun` | simulates afresh, at the largest slew and least load, the first delay arc of each cell whose signoff bench cannot run at a condition set (the `tool:` rows of `signoff/pending`: the six storage cells at tt_0p63v_m40c), with the cell's committed window, and fails unless every table of that arc agrees within 0.1 ps with the committed library; part of `make test` |
| `make sample-hold`, `make verify-sample` | fault 3's build (the sample's hold tables made again in place) and its own test |
| `make netlists` | prepared netlists of all ten cells in `build/netlists/` |
| `make probe-env` | the prepared netlists, the kit's models linked to `build/models` and a `.spiceinit` in the root that loads the BSIM-CMG OSDI model from `$PDK_ROOT`, so that the probe decks under `tests/cases/` run by hand from the root |
| `make retry-row` | one delay row of DFFHQNx1 with `.ic` and with the write cycle of the retry, compared in `reports/retry_path.md` |
| `make roundtrip` | the Liberty round trip on a fixed list: the shipped SEQ RVT TT, FF and SS files, the INVBUF RVT TT file, the largest shipped file and every library we write |
| `make roundtrip-all` | the round trip on every shipped ASAP7 Liberty file and our own, into `reports/liberty_roundtrip.md` with parse and write times beside OpenSTA's `read_liberty` |
| `make bracket-ss` | bisects DFFHQNx3 D `setup_rising` at ss_0p63v_100c, 320/320 ps, afresh; prints per table the starting span, the steps and doublings, the last bracket and the result, then checks that the cell stores at the result and misses 2 ps closer; fails on a last bracket over 1 ps, a failed verification or a run that could not be made; part of `make test` |
| `make corner-ratios` | the FF/TT and SS/TT ratio study of the kit-corner libraries into `reports/corners.md` (not a gate); `python -m adkin corner-ratios --not-run CORNER=REASON` leaves out a corner whose library is not committed, and the option is refused once that library exists |
| `make temperature-0p63v` | the trend from −40 C to 25 C to 125 C of every table and input pin capacitance of the three TT libraries at 0.63 V into `reports/temperature_0p63v.md` (not a gate): per class and cell the trend at the sampled points and the 125 C / −40 C ratio at the centre and corners (differences in ps for setup and hold), and for each table whose sign changes across its grid the points where it falls and where it rises. A step counts beyond 0.5 % of the colder value (1 ps for setup and hold). A missing file, a header whose `nom_temperature` or `nom_voltage` is not the condition it is read as, or libraries whose tables or indices differ fail |
| `make signoff` | both signoff configurations, whole |
| `make corners` | fails if a committed library belongs to no corner that signoff judges |
| `make pending` | prints `signoff/pending`; fails if a row names an accuracy gate |

## Liberty files

`adkin/liberty/` reads and writes Liberty without ngspice. The parser (lark, LALR) keeps
every number as the text it was written in, so a file read and written again holds
the same values, and the writer's output reads back into an equal model. A `;` may
be left out at the end of a line, as the shipped ASAP7 files do, but not with more
on the same line. A bare value that starts like a number must be one, and every
entry of `index_*` and `values` must be a number. A garbled file fails with its
name, line and column.

| command | what it does |
|---|---|
| `python -m adkin lib subset IN --cells PATTERN... -o OUT` | the header and the cells whose names match a glob |
| `python -m adkin lib merge IN... -o OUT [--name NAME]` | the cells of every input under the first input's header; two cells of one name, or units, thresholds, nominal conditions or same-named templates that differ, are an error naming both files |
| `python -m adkin lib split IN -o DIR` | one `<cell>.lib` per cell, each with the whole header |
| `python -m adkin lib set IN PATH VALUE -o OUT` | a simple attribute in every group the path selects, e.g. `cell(DFF*)/pin(D)/timing[timing_type=hold_rising]/sdf_cond` |
| `python -m adkin lib drop IN PATH -o OUT` | the groups (`kind(glob)`, `kind[attribute=value]`) or attributes (a bare name) the path selects |
| `python -m adkin lib compare OLD NEW [--kinds KIND...] [--by-group] [-o FILE]` | pairs the delay, transition and constraint tables by cell, pin, timing group (`related_pin`, `timing_type`, `when`) and kind, and the pin capacitances by cell and pin, and gives the greatest change NEW − OLD of each pair (ps, fF) with its `index_1` and `index_2` point, both values and the change in % of the old value, one row per cell and kind (per table with `--by-group`); anything in one library only, or a pair on different indices, is listed by name |
| `python -m adkin lib roundtrip FILE...` | parse, write and parse each file; the models must be equal and a second write must match the first byte for byte |

Inputs may be gzip files (`.lib.gz`). Everything the command line does is in
`adkin/liberty/edit.py` for use from Python.

## Method

- **Netlist.** The cell and its `PM_<cell>%` parasitic sub-circuits are cut from
  `asap7sc7p5t_28_R.sp`; devices are renamed `M<n>` to `NM<n>` (OSDI devices must
  start with N) and `W=` is dropped (BSIM-CMG rejects it). Every `L`, `nfin`, R and
  C is kept. Signoff simulates the same file.
- **Stimulus.** Inputs are straight ramps whose 10-90 % time is the index slew.
  The clock-to-output deck stores the output high with `.ic` on the storage nodes,
  then makes it fall on one active clock edge and rise on the next, so both output
  edges come from one transient. The data pin moves only while the cell is closed.
  For DLLx2, whose opening edge is CLK falling, the whole clock waveform is
  inverted. The output must have settled within 2 % of its rail at
  the window's end, and the distance left to the rail must move the slew's end
  point (90 % of a rise, 10 % of a fall) by less than 0.5 % of the slew, or the
  point fails. The deck measures that end point a second time with the swing taken
  to the rail, and the two crossings are compared.
- **Delay windows.** The delay decks of a cell use one window length at every slew
  and load of a condition set, from a probe: one transient of each delay arc at the
  largest slew and load of the cell's index, with a 6000 ps window, which measures
  the 2 % settling time of each output edge (the output's last entry into 2 % of its
  swing about its level at the window's end). The window is twice the longest
  settling time over the cell's arcs and edges, rounded up to 0.001 ps. Twice is
  needed because the 0.5 % rail-shift test asks for the output within about 0.1 % of
  its rail, which an exponential tail reaches 1.7 times later than 2 %. A cell whose
  probe fails or does not settle within half the probe window loses its delay
  tables. `reports/windows/<condition>.csv` holds each probe's settling time and the
  cell's window. The window law of the cell description (`[window]`) is no longer
  used by the delay decks, because scaling it by one factor left DFFHQNx3's window at
  TT too short at small loads. The constraint decks still use it: their reference
  runs sample at twice the law at 1.44 fF, and their pass window comes from the
  reference run's settle time.
- **Delay and slew.** Delay is CLK at 50 % of vdd to QN at 50 % of vdd. Slew runs
  from 10 % to 90 % of the settled swing (levels taken just before the edge and at
  the window's end).
- **When states.** A constraint measured under a `when` (SDFHx2's D, SE and SI) is
  simulated with the side pins held at the levels that make it true (`ties` in the cell
  description), and the pin's unconditioned table is the greatest of its `when` tables,
  point by point.
- **Combinational cells.** INVx1, BUFx2, NAND2x1 and NOR2x1 use
  `adkin/decks/comb_delay.sp.j2`, chosen by the arc's `deck` key. NAND2x1 and NOR2x1 time
  A to Y and B to Y with the other input at its non-controlling level (1 for the NAND, 0 for
  the NOR), and a cell description whose ties would not let the output follow the related
  pin with the arc's sense is refused. INVx1 and BUFx2 take their index from the shipped
  INVBUF file, NAND2x1 and NOR2x1 from the SIMPLE file of the corner. Each of those headers
  must agree with the SEQ header in units, thresholds, slew derate and nominal process,
  voltage and temperature. Operating-condition names and template loads are not compared,
  because the SIMPLE RVT FF file is a 2025 release that names its operating conditions
  `FF_0.77_0` and overrides its template loads table by table. NOR2x1's decks add
  `.option abstol=1e-10`, as SDFHx2's do: with both inputs low its operating point fails
  gmin and source stepping at the default 1 pA, and a one-point deck then took 8.7 s
  against 0.22 s, with the same delays to seven digits.
- **Latches.** CLK to Q (`rising_edge` for DHLx1, `falling_edge` for DLLx2) is
  timed from the opening edge with D already at its new level. D to Q
  (`combinational`) uses the combinational deck with CLK held at the level that
  keeps the latch transparent.
- **Clock gate.** CLK to GCLK is written as `combinational_rise` and
  `combinational_fall` under each `when` of the shipped cell. The table of a `when`
  is the slowest, point by point, of the side states it allows (ENA and SE at
  10, 11 and 01 for `(ENA) + (!ENA * SE)`). GCLK is high under `(!ENA * !SE)` only
  when ENA falls after the latch has closed, so that arc moves ENA low while CLK is
  high and times the falling edge that follows (`moves` in the cell description).
  An unconditioned `combinational` group holds the greatest of the `when` tables of
  each edge.
- **Setup and hold.** Each table point is bisected on the offset between the 50 %
  crossings of the data edge and the active clock edge, with 1.44 fF on the output and
  the point's own data and clock slews (`index_1` is the constrained pin's slew,
  `index_2` the related pin's, as the shipped template orders them). A reference run
  with the data 600 ps plus twice both slews on the safe side gives clock-to-Q and the
  settle time (clock 50 % to the output within 10 % of vdd of its new rail). The pass
  window is 1.1 times that settle time, and a step passes when the output is within
  10 % of vdd of its new rail at the end of the window. The bracket is clock-to-Q
  plus the larger of the two slews on each side of the clock edge. Earlier data is the
  safe side for setup and a later data change for hold, and both bracket ends are judged
  by the settled-level test of `adkin/verify.py` before any step. An end judged the
  wrong way is moved out by doubling its distance from the clock edge, at most three
  times, after which the point fails with both levels printed. The bisection takes
  the least number of steps that brings the bracket below 1e-3 of its span and to
  1 ps or less (ten up to a 1024 ps span, at most twelve), and the safe end is
  tabulated. A last bracket wider than 1 ps, half the verification step, fails the
  point with its width, and a span that would need more than twelve steps fails
  before any run. The bisection itself
  runs in Python (`adkin/measure.py`); each round of steps is one set of decks
  (`adkin/decks/constraint.sp.j2`) whose control loop runs one transient per point,
  because loading the models and netlist takes 0.09 s against about 0.57 s per
  transient (both measured in `reports/constraints_tt.md`).
- **Latch setup and hold.** A latch's clock-to-Q is negative while it is
  transparent, so the reference run and the bracket come from the D to Q delay
  instead. D moves while the latch is open, and the closing edge is the one that
  stores (CLK falling for DHLx1, so its tables are `setup_falling` and
  `hold_falling`). A hold run first brings Q to the value to be stored with a lead
  edge 600 ps plus twice both slews before closing, then moves D back at the
  bisected offset. A step passes only if Q is within 10 % of vdd of its new rail
  at the sample time and stays beyond 50 % on that side from then until a stated
  time after the closing edge's 50 % crossing (200 ps plus the clock ramp, because
  DHLx1 lost Q up to 78.8 ps after closing in the probe run of
  `tests/cases/review2/dhlx1_d_clk.sp`, `reports/review2_probes.md`). The sample time is the
  closing edge, or 1.1 reference settle times after the D edge for data that
  arrives later, so a D to Q delay pushed out by more than a tenth also fails. A
  dip through 50 % that recovers is a failure.
- **Clock gate setup and hold.** ENA is constrained under `!SE` and SE under
  `!ENA`, each against the rising CLK edge, and the unconditioned table is the
  greatest of its `when` table. CLK stays high for 300 ps plus the clock ramp. A
  disabling edge leaves GCLK without an edge to time, so every reference run of the
  clock gate uses the enabling edge far before the clock. Its clock-to-GCLK delay
  sets the bracket, and its settle time (CLK 50 % to GCLK 90 %) sets the window of
  1.1 settle times after the CLK 50 % crossing, as for a flip-flop. A step whose
  edge must let the pulse through passes only if GCLK is within 10 % of vdd of its
  high rail at the window's end and stays above 50 % from then until CLK starts to
  fall, so a pulse pushed out by more than a tenth fails. A step whose edge must
  keep GCLK low passes only if GCLK stays below 10 % of vdd over the whole high
  phase, so a runt fails both tests.
- **Constraint gates.** `adkin/verify.py`, which shares no code with the pass test,
  checks at the first, middle and last point of each table's diagonal that the cell
  stores the new value at the tabulated time and misses the window 2 ps closer to the
  clock. For the latches and the clock gate it writes the same pass test again and
  requires it to pass at the tabulated time and to fail 2 ps closer. The unseen-point gate bisects the middle of the first and last interval of
  each axis, in every pairing, and compares with the table's bilinear value
  (bound 5 % or 2 ps). Both run in full on the CI sample in `make test`. On a
  committed library they run in full where it is made (`make gates`), and each row of
  `reports/gates/<condition>.csv` carries the digests that decide its number: its
  point's reference deck with the models, netlist, OSDI file and ngspice version, the
  SHA-256 of `measure.py` and `verify.py`, and that of the table's numbers. CI checks
  every row and digest and bisects a fixed list again: for the first cell of each
  condition set, the point in the last interval of both axes of each constraint table.
  A re-run must meet the bound and agree with its row within the row's final bracket
  width.
- **Pin capacitance.** The charge from the pin's source over a full swing and the
  150 ps hold after it, divided by vdd, for rise and fall in every level of the other
  inputs; the greatest is written. The measured pulse is the second one, because the
  first pulse after `.ic` or the write cycle also recharges stack nodes that no later
  pulse sees (`reports/pin_capacitance.md`).
- **Runs.** One deck per run folder and one thread per ngspice run; workers are
  min(cores, free memory / measured peak). Every point prints its index, its status
  and each measurement; a point with a missing or short status or a missing,
  doubled or garbled value fails, is retried with each further initial state of its
  deck, and then has no value, so its table is not written. Delay, slew and window
  probe decks start from `.ic`, retry with a write cycle from power-up, and then with
  the same write cycle at `abstol=1e-10`. That last rung is for the ICGx1 probe with
  ENA moved at tt_0p63v_m40c, which stops with "timestep too small" at an internal
  node of the gate stage about 3 ns after CLK falls from both other starts (139 s
  for the three tries, probe run of 2026-12-21). At tt_0p63v_m40c the `.ic` start
  fails in gmin and source stepping at every clock-to-output point of the
  flip-flops and latches, every D to Q point of DHLx1, every point of ICGx1's arc
  with ENA moved and every point of BUFx2. Those values come from the write cycle,
  and 40 of BUFx2's 49 delay points and its probe from the third start
  (`reports/held_out_0p63v.md`). Pin capacitance decks start from
  `.ic` and retry with the write cycle. Constraint decks start
  from the write cycle (one CLK pulse that stores the flop's output, or closes and
  reopens the latch, or pulses the clock gate, with the data pin at its first level)
  and retry with the same write cycle at a 1 ps step limit. The operating point
  leaves the floating nodes of the clocked stacks at their leakage level, about
  0.67 V, where a clock pulse leaves 0.16 to 0.18 V: DFFHQNx1's master keeper node
  between NM16 and NM17, DLLx2's between NM13 and NM14 and ICGx1's between NM17 and
  NM18 (on the enabling edge; with ENA falling that node is charged from either start,
  and the nodes after NM2 and NM4 differ instead). At TT that made D-falling setup 2.3 to 3.2 ps optimistic for DFFHQNx1, 2.1 to
  2.3 ps for DLLx2. From the two starts the ICGx1 ENA decks of `tests/cases/second_sim/`
  switch 0.03 ps apart with ENA rising and 0.40 ps apart with ENA falling (20/20 ps; the
  rising deck run by `ngspice -b` on 2026-12-21, the falling one for issue 16). Only decks
  whose every point is ok are cached (`build/cache/`, keyed by the SHA-256 of the
  filled deck, the included files, the OSDI model and the ngspice version).

## Notes

- The probe decks under `tests/cases/` run by hand from the project root after
  `make probe-env`, for example `ngspice -b tests/cases/review2/dhlx1_d_clk.sp`. The target
  writes the `.spiceinit` they need from `$PDK_ROOT` rather than committing one, because the
  kit's path differs between machines.
- Each committed library is made by `make library-<condition>` as a whole. ICGx1's
  constraint tables were then made again in place by `python -m adkin char --cells ICGx1
  --update` (review row G-1), and the header line names both commands. The bisection log
  each run writes to `build/bisection/` holds every constraint point's reference delay,
  span, last bracket, doublings and transients.
- The shipped header's `normalized_driver_waveform` is not copied, because our
  decks drive straight ramps and signoff would otherwise drive the shipped
  waveform.
- Signoff compares pin capacitance only roughly. Its charge-over-swing range for
  D of DFFHQNx1 is lower than ours (0.469 to 0.513 fF against 0.545 fF in run
  `make signoff-lib`, 2026-12-20, on the TT library made with each cell's own
  index); ours includes the charge delivered in the 150 ps hold while the stack
  nodes settle after the ramp. The method is checked against a plain 1 fF
  capacitor in `tests/test_char.py`.
- Of the client's libraries, the package imports numpy, jinja2 and lark, and the
  tests pytest; scipy, pandas, scikit-learn and matplotlib join when the scaling
  and report code that uses them is written.
