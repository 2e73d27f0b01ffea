# Penlow design failures

Each failure met while building the first cut is listed with its cause and fix. Figures name the
run that showed them; all of them come from the schematic.

## 1. OTA

| # | failure | cause | fix |
|---|---|---|---|
| 1.1 | Go of 3 to 13 uS per output device at 30 uA, even at L = 4 um | short-channel output conductance of sg13_lv at this current | wide-swing cascodes on both output mirrors, biased by two small in-cell branches (vcp, vcn) |
| 1.2 | Self-biased cascodes with rppd in the diode branches put the mirrors in triode, with Go 2 uS and tau near 1 ns | too little headroom for the resistor drop | separate cascode bias branches |
| 1.3 | Plain diode loads with cascodes on the outputs only gave HD3 of -41 dBc | unequal VSD between the mirror sides left the NMOS mirror near triode | wide-swing cascodes on both sides; HD3 -53 dBc at tt (ota_char bench) |
| 1.4 | A longer cascode bias device pushed the PMOS mirror into triode at fast (tau 2.5 ns) | less bias current in the vcp branch | XMPB re-tuned to l = 3.3 um |
| 1.5 | `l={ldeg}` in an xschem property cut the attribute list short | unescaped braces | braces escaped; the parameter is written on the .subckt line by a format token |
| 1.6 | Mismatch spread of Gm dominated by the bench's own vbn reference | a single reference device shared by the bench | the block bench now takes vbn from the bias cell, as the filter does |

## 2. Bias

| # | failure | cause | fix |
|---|---|---|---|
| 2.1 | With the start-up injector cut, the bare beta multiplier still started from leakage (tt in 5.6 us, fast in 0.3 us), so a start-up fault could never show | near zero current the loop gain of the core is about 4, and sg13_lv leakage grows by itself | hold-off sink MS5, switched by the start-up branch, holds vbn at zero until the branch releases it |
| 2.2 | An always-on bleed device on vbn cut the current from 7.48 to 5.78 uA per finger and still did not hold the dead state at fast | the core amplifies any current taken from vbn about 4 times | dropped |
| 2.3 | A sink driven from a full-swing inverter stuck part-way on ramps (vbn 0.21 to 0.27 V) or let fast start by leakage | about 2x working range only | sink and injector made mirrors of the MS4 diode, in a fixed ratio (injector 20x, sink 8x, the middle of the 4x to 16x range that worked) |
| 2.4 | Injector with its source on vbn stuck at vbn = 0.13 V at tt 0 C and slow | its current collapses as vbn rises | injector source moved to vss |

## 3. Trim array

No failure in the cell. A 4 um switch gave an off residual of 1.88% at fast, too near the 2% budget, so
the unit switch is 2 um wide in two fingers (0.95% at fast, Ron Cbit w of 0.018 at slow).

## 4. Benches and search

| # | failure | cause | fix |
|---|---|---|---|
| 4.1 | The trim search took 29 s at tt against the 10 s budget of the plan | every code's operating point started from zero and needed dynamic gmin stepping (0.55 s each) | one operating-point run first, whose node voltages seed every code of the ladder as .nodeset; the search now takes about 2.6 s |
| 4.2 | The noise integral failed with "band not inside the sweep" | a dec sweep to 20 MHz stops at 19.95 MHz | the noise sweep runs to 21 MHz and is integrated to 20 MHz |
| 4.3 | The hd3 bench found three tail sources in the OTA | the cascode bias device XMTB also has its gate on vbn | tails are found as the vbn-gated NMOS whose drains are the ends of the degeneration resistor |
