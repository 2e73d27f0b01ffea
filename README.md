# Penlow

Penlow is a second-order gm-C Butterworth lowpass with a 10 MHz corner, built on IHP SG13G2
sg13_lv devices for the receive channel of an ultrasound imaging chip. It sits between the
low-noise amplifier and a 40 MS/s ADC, whose 1 pF sampling capacitor hangs directly on its output.
The core is the Tow-Thomas OTA-C biquad (*Continuous-Time Active Filter Design*, chapter 9, "Two
Integrator Loop OTA-C Filters", section 9.6.1) with every OTA parasitic absorbed into a grounded
capacitor or into the damping OTA (section 9.11.2). The forward integrator g1 is two OTAs in
parallel with C1 doubled, so the inner node n1 moves half as far as the output and the filter
takes 200 mV either side of its common level. Two 3-bit capacitor arrays trim f0 over more than
+/-25%. A cascoded constant-gm bias holds the OTAs' tail current within 0.52% over the supply
range, and an enable input en stops every current of the macro. The core and the bias are drawn in
Magic, and every row of the whole filter runs on their extraction.

```
              +------+                 +------+
   vin  ----->| g0   |---+        +--->| g1   |---+
   vref ----->|      |   |        |    | (x2) |   |
              +------+   v        |    +------+   v
                         n1 ------+               out ----+------------> out (ADC, 1 pF)
              +------+   ^                         |      |
   vref ----->| g2   |---+                         |   +------+
   out  ----->|      |   |                         +-->| gd   |--+  output tied
              +------+  C1 + 4 arrays (T1)      vref ->|      |  |  to its inn
                         |                C2 + array  +------+  |
                        vss                  (T2)        ^------+
                                              |
                                             vss
   en ---> bias (cascoded constant-gm, rppd, start-up) ---> vbn, the ten tail sources
```

## 1. Results

### 1.1 Specification rows

The table below gives every row of the specification as the sign-off measured it on the
extracted core and bias: the core drawn by layout/penlow_core.tcl and the bias drawn by
layout/bias.tcl, each extracted by Magic through the sign-off (capacitance, flat). The figures
come from the run `signoff run signoff/penlow.toml` inside `.ci/run` on a clean clone of commit
ad1f3e1, 2026-12-25, with HOME empty. It ended in SIGNOFF OPEN: every row of the specification
is met, and the three rows and one planted fault that failed are the project's own, each listed
in signoff/pending (section 5). Trimmed rows are taken at the code that each run's own search
chose (T1 word in the tens, T2 in the units): 45 at tt, 22 at slow and 77 at fast. The corners
are tt (1.2 V, 27 C), slow (ss, 1.14 V, 0 C, rppd and MIM at wcs) and fast (ff, 1.32 V, 85 C,
rppd and MIM at bcs). doc/datasheet.md gives the same run's figures with their least, typical
and greatest values. The later commits change the hd3 bench's window and step (section 4) and
the documents; the hd3 figures below are from the run named.

| row | limit | tt | slow | fast |
|---|---|---:|---:|---:|
| f0 after trim (MHz) | 9.5 to 10.5 | 10.02 | 10.03 | 9.76 |
| f0, 20 mismatch samples at tt (MHz) | 9.5 to 10.5 | 9.65 to 10.17 | | |
| peaking (dB) | <= 0.5 | 0.02 | 0.00 | 0.00 |
| peaking, 20 mismatch samples (dB) | <= 0.5 | <= 0.25 | | |
| DC gain (dB) | -0.5 to 0.5 | -0.03 | -0.02 | -0.03 |
| DC gain, 20 mismatch samples (dB) | -0.5 to 0.5 | -0.20 to 0.13 | | |
| attenuation at 40 MHz (dB) | >= 20 | 25.1 | 24.5 | 24.8 |
| HD3, 100 mV peak at 2 MHz (dBc) | <= -34 | -57.3 | -54.7 | -60.4 |
| output noise, 1 kHz to 20 MHz (uVrms, from .noise) | <= 300 | 243 | 245 | 255 |
| supply current (mA) | <= 0.8 at tt | 0.566 | | |
| 2 MHz tone gain from a supply ramp (dB) | -0.5 to 0.5 | -0.05 | -0.09 | -0.08 |
| 40 MHz tone rejection (dB) | >= 20 | 25.2 | 24.6 | 24.9 |
| trim range up, code 000 against 011 (%) | >= 25 | 44.7 | 44.1 | 45.5 |
| trim range down, code 111 against 011 (%) | >= 25 | 29.1 | 28.8 | 29.4 |
| bias settling, ramp and zero-current starts, 0 C / 85 C (us) | <= 5 | 1.17 / 1.04 | 1.33 / 1.19 | 1.03 / 0.81 |
| damping OTA phase margin (deg) | >= 60 | 80.0 | 81.0 | 78.7 |
| model f0 against transistors at the mid code (%) | <= 3 | 0.61 | 0.51 | 0.93 |
| peaking, stretch (dB) | <= 0.2 | 0.02 | 0.00 | 0.00 |
| f0 at mid code before trim, stretch (MHz) | 8.8 to 11.2 | 11.06 | 9.01 | 13.82 |

The stretch rows gate nothing. The untrimmed row cannot hold at fast, because rppd and cap_cmim
each move 10% at their corners.

### 1.2 Project rows

The project adds rows of its own, which gate CI like the specification's. Those at the supply and
temperature ends run every corner at 1.14 and 1.32 V and at 0 and 85 C (twelve points); the
figure given is the worst of them, with its point. All are extracted, from the same CI run, but
for the landing model's two rows.

| row | limit | worst | where |
|---|---|---:|---|
| OTA output conductance, ota_char on the drawn OTA (uS) | <= 1.5 | 0.75 | fast |
| OTA output capacitance, ota_char on the drawn OTA (fF) | <= 40 | 33.0 | slow |
| worst trim landing over the untrimmed spread (%), landing model | <= 5 | 4.44 | |
| least margin of f0, peaking and attenuation over the landings, landing model | >= 0 | 0.112 | |
| HD3 at the ends (dBc) | <= -34 | -54.1 | slow, 0 C, 1.32 V |
| HD3, 20 mismatch samples at slow (dBc) | <= -34 | -51.7 | slow, sample 19 |
| f0 after trim at the ends (MHz) | 9.5 to 10.5 | 9.70 to 10.23 | slow 85 C 1.14 V; fast 85 C 1.14 V |
| peaking at the ends (dB) | <= 0.5 | 0.14 | slow, 0 C, 1.32 V |
| DC gain at the ends (dB) | -0.5 to 0.5 | -0.05 | fast, 85 C, 1.14 V |
| attenuation at 40 MHz at the ends (dB) | >= 20 | 22.5 | fast, 85 C, 1.14 V |
| output noise at the ends (uVrms) | <= 300 | 286 | slow, 85 C, 1.14 V |
| trim range up / down at the ends (%) | >= 25 | 43.9 / 28.8 | slow, 85 C |
| 2 MHz tone gain at the ends (dB) | -0.5 to 0.5 | -0.16 | fast, 85 C, 1.14 V |
| 40 MHz tone rejection at the ends (dB) | >= 20 | 22.5 | fast, 85 C, 1.14 V |
| supply current at typical process, at the ends (mA) | <= 0.8 | 0.706 | tt, 85 C, 1.32 V |
| 100 mV step, overshoot, worse sign (%) | <= 12 | 5.8 | tt |
| 100 mV step, 1% settling, worse sign (ns) | <= 150 | 112.0 | tt |
| 100 mV step, 1% settling at the ends (ns) | <= 150 | **163.0, missed** | fast, 0 C, 1.14 V (every other end at most 116) |
| 200 mV step, overshoot, worse sign (%) | <= 20 | 10.8 | slow |
| 200 mV step, 1% settling, worse sign (ns) | <= 400 | **500, missed** | slow (191 at tt, 195 at fast) |
| static compression at +/-100 mV, DC transfer (%) | <= 1 | 0.40 | fast |
| static compression at +/-100 mV at the ends (%) | <= 1 | 0.88 | fast, 0 C, 1.14 V |
| static compression at +/-200 mV, DC transfer (%) | <= 1 | **1.21, missed** | slow (0.96 at tt, 0.98 at fast) |
| static compression at +/-200 mV at the ends, stretch (%) | (<= 1) | 2.30 | fast, 85 C, 1.14 V (7 of 12 over) |
| HD3, 200 mV peak at 2 MHz (dBc) | <= -30 | -39.3 | slow |
| supply current at tt, budget (mA) | <= 0.65 | 0.566 | tt |
| output noise, budget (uVrms) | <= 280 | 255 | fast |
| tail current over 1.14 to 1.32 V (%) | <= 2 | 0.52 | fast, 85 C |
| supply current with en low (nA) | <= 1000 at tt | 50 | tt |
| wake-up from en (us) | <= 2 | 0.53 | slow |
| f0 held at the ends, least (MHz) | >= 9.5 | 9.56 | fast (code 77) |
| f0 held at the ends, greatest (MHz) | <= 10.5 | 10.26 | tt (code 44) |
| HD3, common level 0.65 and 0.75 V (dBc) | <= -34 | -54.0 | slow, 0.75 V |
| HD3, common level 0.65 and 0.75 V at ff, 1.14 V, 85 C (dBc) | <= -34 | -49.2 | 0.75 V |
| MP3C margin at ff, 1.14 V, 85 C, common level 0.70 V (mV) | >= 60 | 75.8 | |
| MP3C margin at ff, 1.14 V, 85 C, common level 0.75 V (mV) | >= 24 | 28.1 | |
| output offset, sigma of 20 mismatch samples at tt (mV) | <= 8 | 5.74 | |

The transfer bench sweeps vin from -250 to +250 mV about the common level at code 33 and gives
the static compression at each level against the slope at rest. At 200 mV it reads the following
(extracted, same run); a negative figure is an expansion.

| level | tt | slow | fast |
|---|---:|---:|---:|
| -200 mV (%) | 0.96 | 1.21 | 0.49 |
| -100 mV (%) | 0.08 | 0.12 | -0.09 |
| +100 mV (%) | 0.33 | 0.22 | 0.40 |
| +200 mV (%) | 0.84 | 0.60 | 0.98 |

Before g1 was split and the OTA resized, the same sweep on the schematic read 4.59, 6.40 and
2.61% at -200 mV and 1.66, 3.43 and 1.67% at +200 mV (doc/failures.md, 5.6). The step rows step
each size up from rest and back and down from rest and back, and judge the worse sign. The
headroom bench prints the least saturation margin of every load-column device and tail with the
input held at +200 and -200 mV: -145 and -156 mV at ff, 1.14 V, 85 C, both in the damping OTA
gd (MN1 in triode at +200 mV, MN1C starved at -200 mV), whose output conductance only adds to the
damping. These margins are a design aid and gate nothing.

### 1.3 Crossings

Every block's shortest bench (trim, hd3, func, startup, step, transfer, supply, headroom and
powerdown) was run once outside CI at both supply ends and both temperature ends on every corner,
and at passives against transistors: ss with rppd and MIM at bcs (slow_passives_fast), and ff with
them at wcs (fast_passives_slow). doc/crossings.md, written by `python3 -m penlow.crossings --jobs
2` on 2026-12-25 (45 runs, about 75 minutes beside other work; three points of one bench failed to
run, below), holds every
figure with its command; all are extracted, on the core and bias of commit ce93ee7, whose
circuit, layout and benches are those of the CI run but for the hd3 bench's shorter window.
Each trimmed bench searches its own code at each point. The worst of each:

| figure | limit | worst | where |
|---|---|---:|---|
| f0 after trim (MHz) | 9.5 to 10.5 | 9.70 / 10.37 | slow 85 C 1.14 V / fast_passives_slow 0 C 1.32 V |
| peaking (dB) | <= 0.5 | 0.29 | fast_passives_slow, 0 C, 1.32 V |
| DC gain (dB) | -0.5 to 0.5 | -0.05 | fast, 85 C, 1.14 V |
| attenuation at 40 MHz (dB) | >= 20 | 21.6 | slow_passives_fast, 0 C, 1.14 V |
| output noise (uVrms) | <= 300 | 286 | slow, 85 C, 1.14 V |
| trim range up / down (%) | >= 25 | 43.9 / 28.8 | slow 85 C |
| HD3 (dBc), common level 0.65 to 0.75 V | <= -34 | -49.0 | slow_passives_fast, 85 C, 1.14 V, 0.75 V |
| 2 MHz tone gain (dB) | -0.5 to 0.5 | -0.17 | fast_passives_slow, 0 C, 1.14 V |
| 40 MHz tone rejection (dB) | >= 20 | 21.6 | slow_passives_fast, 0 C, 1.14 V |
| supply current (mA), any corner | (0.8 at tt) | 0.83 | fast, 85 C, 1.32 V |
| bias settling (us) | <= 5 | 1.33 | slow, 0 C, 1.32 V |
| tail current over 1.14 to 1.32 V (%) | <= 2 | 0.79 | slow_passives_fast, 85 C |
| static compression at +/-100 mV (%) | <= 1 | 1.20 | fast_passives_slow, 0 C, 1.14 V |
| static compression at +/-200 mV (%) | (<= 1 at the corners) | 2.98 | fast_passives_slow, 85 C, 1.14 V |
| 100 mV step overshoot / 1% settling | 12%, 150 ns | 10.1% / 300 ns | fast_passives_slow 0 C 1.32 V / 0 C 1.14 V |
| 200 mV step overshoot / 1% settling | 20%, 400 ns | 22.3% / 500 ns | fast_passives_slow 0 C 1.32 V / several ends |
| MP3C margin (mV), common level 0.75 V | >= 24 at fast | 14.7 | slow_passives_fast, 85 C, 1.14 V |
| least cascode margin at rest (mV) | (printed) | 2.8 | fast, 85 C, 1.32 V |
| column margins at +200 / -200 mV (mV) | (printed) | -157 / -176 | slow_passives_fast 85 C 1.14 V / fast 85 C 1.32 V |
| supply current with en low (nA) | (1000 at tt) | 1877 | fast_passives_slow, 85 C, 1.32 V |
| wake-up (us) | <= 2 | 0.55 | slow, 85 C, 1.14 V |

The misses and near misses, none of them on a row that runs there:

- At fast_passives_slow (ff with rppd and MIM at wcs), 0 C, 1.14 V, a 100 mV step compresses
  1.20% and never enters the 1% band (read as the 300 ns window); at 0 C, 1.32 V a 200 mV step
  overshoots 22.3% against the 20% that the corners hold. The passives corners are not among the
  configuration's locked three, so these stand here.
- MP3C keeps 14.7 mV with the common level at 0.75 V at slow_passives_fast, 85 C, 1.14 V, under
  the 24 mV that mp3c_margin_high asks at fast, where that row runs; HD3 there reads -49.0 dBc.
- The 200 mV step settles short (500 ns) at several ends, as its stretch row at the ends prints.
- The supply current reaches 0.83 mA at fast, 85 C, 1.32 V; the specification sets it at tt.
  With en low it reaches 1877 nA at fast_passives_slow, 85 C, 1.32 V (leakage; the row holds 1 uA
  at tt, where it reads 50 nA).
- The powerdown bench did not run at ss, 0 C, 1.32 V, nor at slow_passives_fast, 0 C, at either
  supply: for one charge state of n1 and out with en low the operating point converged only by
  ngspice's transient fallback, which the bench rejects. The wake row runs at slow (1.14 V, 0 C),
  where it is met. Those three points are untested, and doc/failures.md (4.18) keeps them open.

### 1.4 Layout

The core measures 521.9 um by 258.5 um, 0.1349 mm2 (pex figure penlow_core.area_um2, 134901 um2);
each OTA cell 102.8 um by 112.0 um (11509 um2) and each trim array 3363 um2. The bias measures
242.7 um across and 5784 um2 (bias.area_um2). Magic's extraction in the CI run gives 3506 fF of
wiring capacitance in the core (penlow_core.wiring_fF), and per node of the core, summing every
extracted capacitor on it: n1 191.3 fF, out 135.9 fF, vref 99.7 fF, vbn 164.6 fF, vin 18.6 fF.
The absorption counts n1 and out into the fixed MIMs. doc/layout.png and doc/bias_layout.png,
written by `make layout-picture`, show the core and the bias:

![core layout](doc/layout.png)

![bias layout](doc/bias_layout.png)

### 1.5 Model

The Verilog-A model (model/penlow_ota.va, section 3.4) takes its OTA figures from ota_char on the
drawn OTA cells at each corner. The following table gives the model bench's figures from the same
CI run, at the mid code.

| figure | tt | slow | fast |
|---|---:|---:|---:|
| f0 of the model (MHz) | 11.00 | 8.96 | 13.69 |
| f0 of the extracted core and bias (MHz) | 11.06 | 9.01 | 13.82 |
| model against extracted (%) | 0.61 | 0.51 | 0.93 |

The model's long records (HD3 against amplitude and frequency, two-tone IM3, an output spectrum
sampled at 40 MS/s) are in doc/records.md, made by `make datasheet`.

### 1.6 Datasheet

doc/datasheet.md is the datasheet: description, block diagram and schematics, ports, electrical
characteristics from the CI run above, power-down, typical curves, trim procedure with the held
code's drift, layout, application with the ADC and the source, and the model. `make datasheet`
draws its curves (penlow/plots.py), and `python3 -m penlow.datasheet signoff/penlow.toml
build/signoff/penlow --into doc/datasheet.md` writes its tables from a sign-off run.

## 2. Ports

The top cell `penlow` (spice/penlow.spice) has these ports.

| port | direction | level | description |
|---|---|---|---|
| vin | in | 0.7 V +/-50 mV DC | signal, from a 200 ohm source |
| vref | in | as vin | reference, the other input of every OTA |
| out | out | vin plus the offset | lowpass output, loaded by the ADC's 1 pF; offset sigma at most 8 mV at tt |
| t1_0 .. t1_2 | in | 0 or vdd | trim word of n1, binary, 1 = capacitor switched in; sets f0 |
| t2_0 .. t2_2 | in | 0 or vdd | trim word of out, binary; holds Q |
| en | in | 0 or vdd | 1 runs the filter, 0 stops every current (section 2.1) |
| vdd, vss | supply | 1.14 to 1.32 V | 0 to 85 C |

The source's common level, vin and vref together, may sit anywhere from 0.65 to 0.75 V: the rows
hd3_common and hd3_common_ends hold HD3 within its limit at both ends, and mp3c_margin_high keeps
the output cascode saturated at 0.75 V with three times the offset row's limit in hand. Penlow
has no digital logic. The trim words and en come from pins as static levels, so no logic bench,
flow or logic fault applies.

### 2.1 Power-down

With en low the bias pulls vbn to vss and its PMOS gates to vdd and opens its start-up branch,
pull-up included, so the tails of the five OTAs and every bias branch stop, and out is left at
high impedance. When en rises the bias restarts through its own start-up branch. The powerdown
bench (penlow/powerdown.py) starts the whole macro with en low and n1 and out set by .ic to
either rail, in all four combinations, where the stopped filter leaves them floating; it reads
the supply current over 0.5 to 0.95 us, raises en with a 1 ns edge at 1 us, and times until out
is within 1% of its settled level and the supply current within 2% of its own. In the CI run (extracted) the supply current
with en low reads 50 nA at tt, where its row holds at most 1 uA, 2.4 nA at slow and 1876 nA at
fast, where ff leakage at 85 C and 1.32 V takes it over 1 uA (printed; the row is set at tt).
Wake-up takes at most 0.43, 0.53 and 0.37 us at tt, slow and fast, against 2 us.

## 3. Design

### 3.1 Parasitic absorption

g1 is k OTAs in parallel (k = 2), each of Gm g, and C1 is k times the 4 pF of a single g1, so f0,
Q and the DC gain stay those of k = 1 while n1 moves 1/k as far as out. With G1 and G2 the
conductance at n1 and out, and tau each OTA's excess delay, the biquad's denominator is, to first
order in tau,

    C1 (C2 - tau gd) s^2 + ((gd + G2) C1 + G1 (C2 - tau gd) - 2 tau k g^2) s + k g^2 + (gd + G2) G1

Both node capacitors are grounded cap_cmim. Each fixed MIM is its node's share a of the nominal
capacitance less the node's parasitics (OTA output and input capacitance, the wiring that Magic
extracts, the arrays' residual and, on out, the 1 pF load). The damping OTA's Gm is solved so that
Q = 0.7071 with the delay term, and set by the length of its degeneration resistor
(*Continuous-Time Active Filter Design*, section 9.11.2, for the absorption; the delay term and the
split g1 are the project's own). `make absorb` extracts the core, runs ota_char on the OTA
schematic and on the drawn OTA, and runs `python3 -m penlow.absorb`, which counts the OTAs from n1
to out in the core netlist. The values in spice/penlow_core.spice and spice/ota_gd.spice come from
its last run at tt: n1 wiring 191.3 fF, out 135.8 fF, Gm 180.8 uS, Go 0.53 uS, Co 26.8 fF and Ci
19.1 fF from the OTA schematic, tau 1408 ps from the drawn OTA; C1 fixed 5435 fF, C2 fixed 175 fF,
gd 189.8 uS (ldeg 17.302 um).

### 3.2 Trim

Each node is C(k) = Cnom (a + r k). The -3 dB frequency follows C1 alone to first order, so T1 sets
f0 and T2 holds Q. The search takes, among codes with abs(k1 - k2) <= 3, the code with the most
margin on the three binding rows together (f0 within 5%, peaking within 0.5 dB, attenuation at
40 MHz above 20 dB, each as a share of its window); the stretch peaking row decides only between
codes tied on that margin. The fractions a = 0.73 and r = 0.09 (a 180 fF unit on out, four on n1)
were chosen from the landing table in doc/landing_table.md, generated by `make landing` over the
untrimmed spread that the trim bench measured on the extracted core at slow and fast, widened by
3% for mismatch. The OTA's delay makes the Q error of a code fall with T1 and rise with T2 (from
-4% to +9% over the codes at fast), so the landing model takes each corner's Q error as a plane
over the two words, fitted to that corner's trim ladder and widened by 2% either way. Each
trimmed bench searches its own code in the same run. One operating point is solved first, and its
node voltages seed every code of the AC ladder as .nodeset, so a search of 44 codes takes a few
seconds.

In use a part is trimmed once, at test, at 1.2 V and 27 C, toward 10.1 MHz, and its code is then
held. 10.1 MHz is the centre of the window that the held code's drift leaves, because f0 falls
from cold to hot and most of that fall lies above 27 C. The held bench (penlow/held.py) does this
on each corner's process and passives: it searches the code at 1.2 V and 27 C and measures f0 at
that code at both supply ends and both temperature ends. In the CI run (extracted) the code chosen was
44 at tt, 22 at slow and 77 at fast. Held, f0 spans 9.72 to 10.26, 9.70 to 10.23 and 9.56 to
10.11 MHz, a drift of 5.4, 5.3 and 5.6% of the trimmed f0, lowest at 85 C and 1.14 V and highest
at 0 C and 1.32 V, so both held rows are met. The tail current moves at most 0.52% over the
supply. The landing stays a matter of the 3-bit word's step: fast lands at the end of the
ladder, code 77, 0.06 MHz above the row's limit at 85 C and 1.14 V, and the fine trim word that
comes next is meant to cut that error. The specification's own rows trim at each corner's supply and temperature,
and the trim bench searches there.

### 3.3 Blocks

The following table lists the blocks, each in its own file.

| block | file | content |
|---|---|---|
| ota | cells/ota.sch | symmetrical OTA, split-tail rppd degeneration (26 uA a side at tt), PMOS bleeds carrying 15% of the pair current, wide-swing cascode mirrors 60 um wide and degenerated by 10 um rppd so that they stay matched at twice the load current, PMOS cascodes that take vcp from a replica of the output column (RC for RP3, MPA for MP3, MPB one MP3C finger); Gm 180.8 uS and 107 uA at tt (ota_char, schematic) |
| ota_gd | spice/ota_gd.spice | the damping OTA: the OTA with its absorbed degeneration length |
| bias | cells/bias.sch | constant-gm beta multiplier with rppd, both mirrors cascoded so that the tail current ignores the supply; a start-up branch whose pull-up MS1 is turned off by MS8 once the bias is live; en and its power-down devices |
| trim_array | cells/trim_array.sch | seven 180 fF cap_cmim units (1, 2, 4), one sg13_lv switch per unit |
| penlow_core | spice/penlow_core.spice | five OTAs (g1 as two), five arrays (four on n1), two fixed MIMs; the schematic of the drawn core |
| penlow | spice/penlow.spice | core and bias |

The layout is drawn by one Magic script per cell, each placing the kit's own device generators:

| cell | script | matching |
|---|---|---|
| ota, ota_gd | layout/ota.tcl | pair and tails common-centroid (ABBA), mirrors side by side in mirrored order, the replica column beside the output column, each MOS unit in its own guard ring so every finger sees the same edge, resistors in equal segments with dummy resistors at the row ends; rows, groups and unit order from one floorplan table, devices, nets and sizes from the OTA netlist, ldeg of ota_gd from spice/ota_gd.spice |
| trim_array | layout/trim_array.tcl | seven units of one size in a row, the bits spread symmetrically about the middle (b2 b1 b2 b0 b2 b1 b2), a dummy unit on vss at each end so every unit in use has a unit on either side; each switch below its unit |
| bias | layout/bias.tcl | one row of single-finger units, each in its own guard ring; the mirror halves and their cascodes interleaved about the middle of their groups with a dummy at each end, R1 in the middle of RC's rppd segments with a dummy segment at either end, the start-up and power-down devices beside them; sizes read from the bias netlist |
| penlow_core | layout/penlow_core.tcl | the five OTAs in one row, g0 beside g2 and the two halves of g1 side by side, all drawn alike, the five arrays stacked so that every T1 array has an array above it, each fixed MIM one cap_cmim of its absorbed size, ports labelled on metal |

layout/extblock.py adds the rppd EXTBlock layer that Magic leaves off, and layout/snapshot.py
draws doc/layout.png, doc/ota_layout.png and doc/bias_layout.png. `python3 -m penlow.rules`
checks the kit's LU.b rule (a substrate tie within 20 um of every N+ area outside a well) and the
spacing beside wide Metal1 to Metal5 and TopMetal2 lines, on every GDS, with the klayout module;
its tests write small GDS cases at run time.

The OTA and bias schematics are drawn in xschem, and the trim array schematic is written by
hand. cells/snapshot.py draws doc/ota_schematic.png and doc/bias_schematic.png from the first
two (`make schematic-pictures`, which needs rsvg-convert from Debian's librsvg2-bin and
ImageMagick).

### 3.4 Model

model/penlow_ota.va is one OTA as its equations read: i = gm v + gm3 v^3 of the differential
input, through one pole of time constant tau (an internal node built with ddt), into Go parallel
with Co, and Ci on each input. OpenVAF compiles it (`make model`), and signoff/penlow.toml loads
the OSDI file through [spice] osdi. The model bench, penlow/model.py, runs benches/ota_char.sp on
ota and ota_gd through the sign-off's header and netlist, turns the four OTA instances of
spice/penlow_core.spice into the model with those figures, keeps the kit's MIMs and the trim
arrays, adds the wiring that the core's extraction puts between its cells, and compares the
mid-code f0 with the extracted core's.

## 4. Building and checking

The sign-off command `signoff` is a tool the project needs, with ngspice 45, OpenVAF, xschem,
Magic, netgen, the IHP SG13G2 kit under $PDK_ROOT, GNU make and Python 3 with the packages in
requirements.txt (numpy, scipy, pytest, matplotlib, klayout). Only a run whose last line reads
SIGNOFF PASS is signed off. On a fresh machine:

    make          # netlists, model, layout, every bench at typical, each figure beside its limit with met or missed
    make check    # netlists, model, layout, pytest, the rules script, then signoff run on each configuration in signoff/

Other targets: `make model` (the OSDI file from model/penlow_ota.va by OpenVAF), `make layout`
(the GDS from the scripts), `make layout-picture`, `make schematic-pictures`, `make absorb`,
`make landing`, `make crossings` (about 70 minutes with `--jobs 2` on 2026-12-24), `make records` (the model's long records into
doc/records.md) and `make datasheet` (the records and the datasheet's curves, about 11 minutes on
2026-12-24), all outside CI.

`.ci/run` installs what it uses, runs `make check`, prints signoff/pending, the list of every
row not met and every part not built yet, and its wall time. `make check` prints each
configuration's time as well. The run of 2026-12-25 on commit ad1f3e1 took 3304 s on 8 cores:
bias.toml 9 s, penlow.toml 3183 s (its rows 2529 s, its three faults 654 s) and penlow_core.toml
99 s. That is over the 1800 s that CI aims at. The five OTAs make every run of the whole filter
slower than the four did, and the rows added for the linear range add runs. The sign-off's own
pool runs one thread a run on every core, in the order of the rows, so the func runs (344 s each
on average, 15 of them) start first. The hd3 bench was then cut to two settling and two measured
periods at a 1 ns step, which moved the third harmonic by 0.003 dB at tt and takes a quarter of the
6495 s that its 43 runs took; no whole CI run has been timed with it. The func bench keeps its
0.4 ns step, because a 1 ns step moved its 40 MHz rejection by 0.35 dB at tt. The three
configurations are signoff/penlow.toml (the whole filter, every row, on the extracted core and
bias), signoff/penlow_core.toml (the drawn core: drc, lvs, pex and core_f0) and signoff/bias.toml
(the drawn bias: drc, lvs, pex and the start-up of the extracted bias loaded by the tail, bleed
and cascode-column gates that it drives). The benches of signoff/penlow.toml are listed below.

| bench | kind | figures |
|---|---|---|
| trim | command, python3 -m penlow.trim | code, f0_mhz, peak_db, dc_gain_db, atten_40m_db, noise_uvrms, f0_mid_mhz, range_up_pct, range_down_pct, q_err_pct and the least, mid-code and greatest Q errors |
| hd3 | command, python3 -m penlow.hd3 | code, hd3_dbc (100 mV peak), tail_vds_min_mv; at vcm 0.65 and 0.75 V for the common-level rows |
| hd3_large | command, python3 -m penlow.hd3 --large | code, hd3_200m_dbc (200 mV peak), tail_vds_min_200m_mv; a bench of its own, so that the many runs of the 100 mV tone do not carry it |
| func | command, python3 -m penlow.func | code, gain_2m_db, rej_40m_db, idd_ma |
| step | command, python3 -m penlow.step | code, overshoot, 1% settling and static compression of 100 mV and 200 mV steps against the ideal step, each size stepped up from rest and back and down from rest and back: each sign (overshoot_100m_up_pct, ..._down_pct) and the worse of the two under the row names (overshoot_100m_pct, settle_100m_ns, compression_100m_pct, the compression of larger magnitude with its sign); cas_vsd_min_mv, cas_vds_min_mv |
| startup | deck benches/startup.sp, post python3 -m penlow.settle | settle_us (later of the ramp and zero-current starts), settle_ramp_us, settle_held_us, bias_ua |
| stab | command, python3 -m penlow.tian | pm_deg, unity_mhz (Tian probe, code 000 load) |
| supply | deck benches/bias_supply.sp | itail_ua and itail_change_pct (one of ten replica tails, supply stepped to 1.2, 1.14 and 1.32 V), bias_live_ua, ioff_na |
| powerdown | command, python3 -m penlow.powerdown | idd_off_na, wake_us and the wake-up from each of the four charge states |
| headroom | command, python3 -m penlow.headroom | mp3c_margin_mv (MP3C of every OTA on out), cas_margin_min_mv (every cascode of every OTA), from replicas held at the filter's operating point; column_margin_p200_mv and column_margin_m200_mv, the least margin of MP1 to MP4C, MN1 to MN2C, MT1 and MT2 of every OTA with vsig held at +200 and -200 mV, printed with its device on stderr |
| transfer | command, python3 -m penlow.transfer | code (33), dc_gain_db from the slope at rest, static compression at -200, -100, +100 and +200 mV (compression_m200_pct .. compression_p200_pct), and compression_100m_pct and compression_200m_pct, the larger magnitude of the two signs; one dc sweep of vsig over +/-250 mV in 5 mV steps, written to transfer.txt and transfer_compression.txt |
| held | command, python3 -m penlow.held | code and f0 at 1.2 V and 27 C, f0 at the four ends, f0_held_min_mhz, f0_held_max_mhz, drift_pct |
| offset | command, python3 -m penlow.offset | offset_mv, out less vin after a supply ramp |
| ota_char | deck benches/ota_char.sp | gm_us, gm3, go_us, co_ff, ci_ff, tau_ps, idd_ua |
| model | command, python3 -m penlow.model | f0_mhz of the model biquad and f0_transistors_mhz of the extracted core at the mid code, f0_err_pct, and the OTA figures that set the model |
| landing | command, python3 -m penlow.landing --worst | worst_landing_pct and least_margin of the search rule over the spread |
| records | command, python3 -m penlow.records, no row | the model's long records and the hd3 row's transistor point (`make records`) |
| curves | command, python3 -m penlow.curves, no row | response, f0 per code, noise density and steps for the datasheet's curves (`make datasheet`) |

The benches that probe inside the OTAs (step, hd3 and headroom) and the model bench take the OTA
instances from spice/penlow_core.spice, every instance of ota or ota_gd with its port nets, so an
OTA added to the core needs no edit to them. `make datasheet` runs the transfer bench at the three
corners beside the records and curves, and penlow/plots.py draws doc/transfer.png from it.

Four faults are planted, each a patch that the sign-off applies to a copy.
tests/faults/bias_startup_open.patch leaves the bias start-up injector's drain unconnected, with
en tied high as in every bench; the startup row of signoff/penlow.toml catches it, because the
zero-current start then stays dead and the bench reports the run's length.
tests/faults/ota_output_resistors_double.patch draws RP3 and RP4, the output-side resistors of the
OTA's load mirrors, at twice the length of RP1 and RP2. The degenerated mirrors then copy about 0.6
of the signal current, Gm falls to 0.58 of its value, and the f0 row catches it at slow, where code
00 reaches only 7.05 MHz. tests/faults/ota_output_mirror_half.patch draws the output devices of the
load mirrors (MP3 and MP4) at half width. With the 10 um mirror resistors that leaves 0.84 of Gm,
which the trim takes up (9.95 to 10.24 MHz at the three corners in a patched copy), so it is no
longer caught and stands in signoff/pending as a listed miss. tests/faults/array_msb_unit_missing.patch
leaves one MSB unit of an array out of the core's layout script, and the lvs check of
signoff/penlow_core.toml catches it.

## 5. Status

Every row of the specification is met at every corner on the extracted core and bias in the CI
run of commit ad1f3e1 (2026-12-25, 3304 s): signoff/penlow.toml ends in SIGNOFF OPEN, and
signoff/penlow_core.toml and signoff/bias.toml end in SIGNOFF PASS. Only SIGNOFF PASS is signed
off, so the whole filter is not signed off yet. Three rows of the project's own and one planted
fault fail, and signoff/pending lists each with its figure and reason:

- transfer_compression_200m (1.21% at slow) and step_settle_200m (500 ns at slow): the static
  error at 200 mV is about 1% at the three corners, but the balance of the PMOS and NMOS mirror
  paths at twice the load current differs between ss and ff, and a higher knee at slow broke the
  noise at ss, 85 C, 1.14 V. Eight attempts are recorded (doc/failures.md, 5.6), so these rows
  may be marked out of reach once reviewed.
- step_settle_100m_ends (163 ns at fast, 0 C, 1.14 V): a +100 mV step settles 0.88% short of the
  ideal step there and enters the 1% band late.
- The planted fault ota_output_mirror_half is no longer caught, because the degenerated mirrors
  hold 0.84 of Gm with half-width output devices; ota_output_resistors_double takes its place.

The 200 mV compression at the supply and temperature ends is a stretch row, printed and gating
nothing; it reaches 2.30% at ff, 1.14 V, 85 C, where a cascoded PMOS column cannot hold n1 at its
top. The CI run takes longer than the 1800 s aimed at (section 4). doc/failures.md keeps the
failures met on the way, and the plan's reviews (R1 to R35), their cases and the changes since are
in doc/design_review.rst; R16 to R20 and R28 belong to the fine word and the tuning loop, which are
not built yet.
