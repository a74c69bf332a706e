# Review 2 probes on ICGx1, DHLx1 and DLLx2

We ran four hand-written ngspice decks to see whether cases R2-2 (ICGx1
disable constraints) and R2-3 (latch setup and hold) of the second review
hold on the extracted cells. No characterisation code was written or run for
these cells. The decks are in `tests/cases/review2/` and include the prepared
netlists from `build/netlists/`.

## Conditions

Every run used ngspice 45 with KLU, the TT model card `7nm_TT.pm` with the
BSIM-CMG OSDI model, vdd 0.70 V and 25 C. Inputs are straight ramps with a
20 ps 10-90 % slew, and the output is loaded with 1.44 fF. Transients use a
0.5 ps step and a 1 ps maximum step. All runs were made on 2026-12-19, each in
its own folder under `/tmp/review2/final/` named after the deck, where
`figures.txt` holds the printed lines. Every ngspice run exited with status 0
unless stated.

| Deck | Cell | What it runs | Transients |
| --- | --- | --- | --- |
| `icgx1_ena_fall.sp` | ICGx1 | ENA falls, offsets from -60 to +60 ps | 110 |
| `icgx1_ena_rise.sp` | ICGx1 | ENA rises, offsets from -60 to +60 ps | 108 |
| `dhlx1_d_clk.sp` | DHLx1 | setup reference at two placements, hold from -20 to +40 ps | 87 |
| `dllx2_d_clk.sp` | DLLx2 | setup reference at one placement, hold from -20 to +40 ps | 85 |

Offsets and hold times are measured between 50 % points. A negative value
means the data edge comes before the clock edge. Each sweep has a 2 ps row
and finer rows placed around the switching point that the coarser row found,
down to 0.1 ps for the latches, 5 fs for the ICGx1 enabling edge and 1 fs for
the disabling edge.

## Case A: ICGx1 disabling edge (R2-2)

SE is held low. CLK rises at 400 ps and falls at 700 ps. ENA starts high and
falls at the given offset from the CLK rise. The GCLK peak is the maximum from
the CLK rise 50 % point to 687.5 ps, where the CLK fall ramp begins, and the
end level is GCLK at 687.5 ps.

In the reference run ENA falls 300 ps before CLK rises. GCLK stays between
-1.0 mV and +0.8 mV over the whole 800 ps, so the run has no GCLK edge and
gives no clock-to-output delay, settle time, window or bracket for this arc.

Sweep (`icgx1_ena_fall.sp`):

| ENA fall offset (ps) | GCLK peak (V) | GCLK end (V) | GCLK 50 % rise after CLK (ps) |
| --- | --- | --- | --- |
| -60 to -36 (2 ps row) | 0.0002 to 0.0015 | 0.0000 | none |
| -34.600 | 0.0026 | 0.0000 | none |
| -34.575 | 0.0065 | 0.0000 | none |
| -34.574 | 0.0107 | 0.0000 | none |
| -34.573 | 0.0339 | 0.0000 | none |
| -34.572 | 0.700 | 0.700 | 150.8 |
| -34.571 | 0.700 | 0.700 | 134.2 |
| -34.570 | 0.700 | 0.700 | 127.5 |
| -34.500 | 0.700 | 0.700 | 83.9 |
| -34 | 0.700 | 0.700 | 58.5 |
| -30 | 0.700 | 0.700 | 33.4 |
| -26 | 0.700 | 0.700 | 22.2 |
| -20 to +60 | 0.700 | 0.700 | 20.3 to 20.4 |

The first part of the case holds: a disabling edge placed well before CLK
leaves nothing to measure a reference from. The runt part does not show on
this edge at steps down to 1 fs. Every offset either keeps GCLK below 34 mV
(4.9 % of vdd) or gives a full pulse that is still high at the end of the high
phase, so there is no partial pulse for the test "GCLK reaches its new value
(low) inside the window" to pass. That test does pass a late full pulse
whenever its window ends before GCLK rises, and near the switching point the
rise comes up to 150.8 ps after CLK in a 300 ps high phase. A check over the
whole CLK high phase, as R2-2 proposes, sees every one of these rows.

### Enabling edge for contrast

ENA starts low and rises at the given offset (`icgx1_ena_rise.sp`). In the
reference run (ENA rises 300 ps before CLK) GCLK pulses and is at 0.700 V at
the end of the high phase.

| ENA rise offset (ps) | GCLK peak (V) | GCLK end (V) | GCLK 50 % rise after CLK (ps) | GCLK 50 % fall after CLK (ps) |
| --- | --- | --- | --- | --- |
| -60 | 0.700 | 0.700 | 20.5 | none |
| -40 | 0.700 | 0.700 | 26.4 | none |
| -38 | 0.700 | 0.700 | 43.4 | none |
| -37.715 | 0.700 | 0.700 | 71.5 | none |
| -37.710 | 0.703 | 0.000 | 74.8 | 199.8 |
| -37.705 | 0.432 | 0.000 | 80.1 | 111.8 |
| -37.700 | 0.309 | 0.000 | none | none |
| -37.680 | 0.137 | 0.000 | none | none |
| -37.660 | 0.077 | 0.000 | none | none |
| -37.655 | 0.068 | 0.000 | none | none |
| -37.600 | 0.027 | 0.000 | none | none |
| -36 | 0.004 | 0.000 | none | none |
| 0 to +60 | 0.0002 or less | 0.000 | none | none |

The partial pulses are on the enabling edge. Runts with a peak between 10 %
and 90 % of vdd lie at offsets from -37.705 to -37.660 ps (peaks from 0.432 V
down to 0.077 V), and at -37.710 ps a full pulse falls back 199.8 ps after
CLK. Every one of them ends at 0.000 V, so a test "GCLK reaches low inside the
window" calls them all a pass. A test "GCLK reaches high inside the window"
passes the -37.710 row when its window ends between 74.8 and 199.8 ps, and
with a 50 % threshold also the -37.705 row when its window ends between 80.1
and 111.8 ps.

To see whether the runts come from the solver tolerance, `icgx1_ena_rise.sp`
was run once more with `.option klu reltol=1e-4` and its last row cut to the
offsets -37.710, -37.705 and -37.700 ps (folder `/tmp/review2/tol_check`,
log `r_a.log`). The runts remain: a 0.688 V pulse that falls back at 157.9 ps,
then runts of 0.412 V and 0.300 V. The band therefore moves by a few fs with
the tolerance but does not vanish. The same option on `icgx1_ena_fall.sp`
stops at the initial timepoint ("Timestep too small", node `x1.n_m0_d`), so
the disabling edge was not checked at the tighter tolerance. A run of the same
three enabling offsets with a 0.2 ps maximum step (default tolerance) was also
tried. Every transient aborted with "Timestep too small" at the 800 ps stop
time, so its figures are not used.

## Case B: DHLx1 and DLLx2 setup and hold (R2-3)

DHLx1 starts with CLK high and closes when CLK falls at 600 ps. DLLx2 starts
with CLK low and closes when CLK rises at 600 ps. Both start transparent, so
the operating point follows D and no `.ic` is needed.

### Setup reference

D changes the given time before the closing edge and the run goes on past it.

| Cell | D edge | D before closing edge (ps) | CLK 50 % to Q 50 % (ps) | D 50 % to Q 50 % (ps) |
| --- | --- | --- | --- | --- |
| DHLx1 | rise | 300 | -270.4 | 29.6 |
| DHLx1 | fall | 300 | -267.0 | 33.0 |
| DHLx1 | rise | 200 | -170.4 | 29.6 |
| DHLx1 | fall | 200 | -167.0 | 33.0 |
| DLLx2 | rise | 300 | -269.8 | 30.2 |
| DLLx2 | fall | 300 | -265.2 | 34.8 |

This part of the case holds. Clock-to-Q of the reference run is negative and
moves by 100.0 ps when D is moved by 100 ps, while D to Q stays the same.

### Hold

D reaches the new value 300 ps before the closing edge and returns to the old
value at the given hold time after the CLK 50 % point, and Q must keep the new
value. The row runs from -20 ps rather than 0 ps, because DLLx2 loses nothing
inside 0 to 40 ps. In the tables, a rising D is the case
where Q must hold low, and "worst Q" is the highest Q after the closing edge
for a rising D and the lowest for a falling D.

DHLx1 (`dhlx1_d_clk.sp`):

| D edge | Hold (ps) | Q at closing edge (V) | Worst Q after (V) | Q 200 ps after (V) | Q crosses 50 % after closing edge (ps) |
| --- | --- | --- | --- | --- | --- |
| rise | -20 | 0.045 | 0.700 | 0.700 | 9.1 |
| rise | 0 | 0.000 | 0.700 | 0.700 | 31.7 |
| rise | 2.0 | 0.000 | 0.700 | 0.700 | 47.2 |
| rise | 2.5 | 0.000 | 0.700 | 0.700 | 78.8 |
| rise | 2.6 | 0.000 | 0.196 | 0.000 | kept |
| rise | 4 | 0.000 | 0.056 | 0.000 | kept |
| rise | 40 | 0.000 | 0.002 | 0.000 | kept |
| fall | -14 | 0.717 | 0.000 | 0.000 | 30.0 |
| fall | -12 | 0.713 | 0.533 | 0.700 | kept |
| fall | 0 | 0.700 | 0.695 | 0.700 | kept |
| fall | 40 | 0.700 | 0.697 | 0.700 | kept |

DLLx2 (`dllx2_d_clk.sp`):

| D edge | Hold (ps) | Q at closing edge (V) | Worst Q after (V) | Q 200 ps after (V) | Q crosses 50 % after closing edge (ps) |
| --- | --- | --- | --- | --- | --- |
| fall | -16 | 0.718 | 0.000 | 0.000 | 19.4 |
| fall | -8 | 0.706 | 0.000 | 0.000 | 27.9 |
| fall | -6.6 | 0.704 | 0.000 | 0.000 | 32.7 |
| fall | -6.5 | 0.704 | 0.307 | 0.700 | kept |
| fall | -6.0 | 0.703 | 0.370 | 0.700 | kept |
| fall | 0 | 0.700 | 0.683 | 0.700 | kept |
| fall | 40 | 0.700 | 0.697 | 0.700 | kept |
| rise | -16 | -0.020 | 0.700 | 0.700 | 14.1 |
| rise | -14 | -0.017 | 0.319 | 0.000 | kept |
| rise | 0 | 0.000 | 0.005 | 0.000 | kept |
| rise | 40 | 0.000 | 0.003 | 0.000 | kept |

The hold part of the case holds. In every row where the latch loses the value,
Q still has the new value at the closing edge (within 45 mV of its rail) and
loses it 9.1 to 78.8 ps later, so a test "Q has its new value inside the
window" passes every one of them. DHLx1 shows this inside the requested range,
for a rising D from 0 to 2.5 ps. DLLx2 shows it only when D changes 6.6 ps or
more before the closing edge.

Two results bear on the fix proposed in R2-3. Near the boundary the loss comes
late (78.8 ps after the edge at 2.5 ps on DHLx1), so the stated time after the
closing edge must allow for it. A time of 200 ps was enough for every row
here. Some kept rows also dip through 50 % and recover (DLLx2 falling D from
-6.5 to -6.2 ps, lowest 0.307 V, and rising D at -14 ps, 0.319 V), which a
check at a single time after the edge does not see.

## Not run

- Any corner, supply, temperature, slew or load other than the ones above.
- ICGx1 with SE high, and ENA edges near the CLK falling edge.
- ICGx1 steps finer than 1 fs on the disabling edge and 5 fs on the enabling
  edge, and the tighter tolerance on the disabling edge.
- A second setup placement for DLLx2, a 0.1 ps hold row for the DHLx1 falling
  D and for the DLLx2 rising D.
- Any pass test, bisection or window. What a test would pass is read off the
  tables above.
