# Penlow

Penlow is a second-order gm-C Butterworth lowpass with a 10 MHz corner, built on IHP SG13G2
sg13_lv devices for the receive channel of an ultrasound imaging chip. It sits between the
low-noise amplifier and a 40 MS/s ADC, whose 1 pF sampling capacitor hangs directly on its output.
The core is the Tow-Thomas OTA-C biquad (*Continuous-Time Active Filter Design*, chapter 9, "Two
Integrator Loop OTA-C Filters", section 9.6.1) with every OTA parasitic absorbed into a grounded
capacitor or into the damping OTA (section 9.11.2). Two 3-bit capacitor arrays trim f0 over more
than +/-25%.

```
              +------+                 +------+
   vin  ----->| g0   |---+        +--->| g1   |---+
   vref ----->|      |   |        |    +------+   |
              +------+   v        |               v
                         n1 ------+               out ----+------------> out (ADC, 1 pF)
              +------+   ^                         |      |
   vref ----->| g2   |---+                         |   +------+
   out  ----->|      |   |                         +-->| gd   |--+  output tied
              +------+  C1 + 2 arrays (T1)      vref ->|      |  |  to its inn
                         |                C2 + array  +------+  |
                        vss                  (T2)        ^------+
                                              |
                                             vss
   bias (constant-gm, rppd, start-up) ---> vbn, the eight tail sources
```

## 1. Results

### 1.1 Specification rows

The table below gives every row of the specification as the sign-off measured it on the
extracted core: the core drawn by layout/penlow_core.tcl, extracted by Magic through the
sign-off (capacitance, flat), with the bias as a schematic leaf. The figures come from the run
`signoff run signoff/penlow.toml` inside `.ci/run` on a clean clone of commit 3e80bff,
2026-12-24, which ended in SIGNOFF PASS. Beside each extracted figure stands the schematic's, from
`signoff sim signoff/penlow.toml BENCH --schematic --samples 0` of the same day: the same core
netlist with no wiring at all and the OTA schematic (its tau is 728 ps against the drawn 842 ps),
so it is not the design point; the MIMs were absorbed for the drawn core. The model row compares
the Verilog-A model with the extracted core, and in the last column with the schematic core.
Trimmed rows are taken at the code that each run's own search chose (T1 word in the tens, T2 in
the units): extracted 36 at tt, 14 at slow, 64 at fast; schematic 44, 22, 64. The corners are tt
(1.2 V, 27 C), slow (ss, 1.14 V, 0 C, rppd and MIM at wcs) and fast (ff, 1.32 V, 85 C, rppd and
MIM at bcs). doc/datasheet.md gives the same run's figures with their least, typical and
greatest values.

The sign-off's own table marks these rows "on the schematic", because it does so whenever one
cell of a bench (here the bias) has no layout; `python3 -m penlow.extracted`, which make check
runs, reads each run's cells file and shows the extracted core in every run (signoff/pending,
extracted-table).

| row | limit | tt | slow | fast | schematic tt / slow / fast |
|---|---|---:|---:|---:|---|
| f0 after trim (MHz) | 9.5 to 10.5 | 10.37 | 10.23 | 10.16 | 9.81 / 9.59 / 10.32 |
| f0, 20 mismatch samples at tt (MHz) | 9.5 to 10.5 | 9.64 to 10.36 | | | |
| peaking (dB) | <= 0.5 | 0.21 | 0.32 | 0.00 | 0.00 / 0.00 / 0.00 |
| peaking, 20 mismatch samples (dB) | <= 0.5 | <= 0.23 | | | |
| DC gain (dB) | -0.5 to 0.5 | -0.04 | -0.03 | -0.05 | -0.04 / -0.03 / -0.05 |
| DC gain, 20 mismatch samples (dB) | -0.5 to 0.5 | -0.21 to 0.12 | | | |
| attenuation at 40 MHz (dB) | >= 20 | 25.5 | 26.2 | 22.5 | 24.2 / 24.6 / 21.8 |
| HD3, 100 mV peak at 2 MHz (dBc) | <= -34 | -48.5 | -44.8 | -50.2 | -49.0 / -45.6 / -50.6 |
| output noise, 1 kHz to 20 MHz (uVrms, from .noise) | <= 300 | 222 | 219 | 240 | 222 / 219 / 240 |
| supply current (mA) | <= 0.8 at tt | 0.438 | | | 0.438 |
| 2 MHz tone gain from a supply ramp (dB) | -0.5 to 0.5 | -0.01 | 0.01 | -0.15 | -0.11 / -0.12 / -0.16 |
| 40 MHz tone rejection (dB) | >= 20 | 25.7 | 26.4 | 22.6 | 24.2 / 24.7 / 21.8 |
| trim range up, code 000 against 011 (%) | >= 25 | 41.2 | 41.2 | 41.3 | 43.3 / 42.9 / 43.7 |
| trim range down, code 111 against 011 (%) | >= 25 | 27.9 | 27.9 | 27.9 | 28.6 / 28.5 / 28.7 |
| bias settling, ramp and zero-current starts, 0 C and 85 C (us) | <= 5 | 0.98 | 0.98 | 0.97 | 0.97 / 0.98 / 0.97 |
| damping OTA phase margin (deg) | >= 60 | 84.1 | 84.5 | 83.4 | 84.2 / 84.8 / 83.4 |
| model f0 against transistors at the mid code (%) | <= 3 | 0.20 | 0.17 | 0.30 | 0.23 / 0.18 / 0.33 |
| peaking, stretch (dB) | <= 0.2 | 0.21 | 0.32 | 0.00 | 0.00 / 0.00 / 0.00 |
| f0 at mid code before trim, stretch (MHz) | 8.8 to 11.2 | 10.54 | 8.45 | 13.21 | 10.80 / 8.63 / 13.59 |

The stretch rows gate nothing. The untrimmed row cannot hold at slow and fast, because rppd and
cap_cmim each move 10% there. The search weighs f0, peaking and attenuation together (section
3.2), so tt and slow land with 0.21 and 0.32 dB of peaking where a flatter code sits further from
10 MHz or nearer 20 dB at 40 MHz.

### 1.2 Project rows

The project adds rows of its own, which gate CI like the specification's. Those at the supply and
temperature ends run every corner at 1.14 and 1.32 V and at 0 and 85 C (twelve points); the
figure given is the worst of them, with its point. All are extracted, from the same CI run.

| row | limit | worst | where |
|---|---|---:|---|
| OTA output conductance, ota_char on the drawn OTA (uS) | <= 1.5 | 0.57 | fast |
| OTA output capacitance, ota_char on the drawn OTA (fF) | <= 40 | 33.6 | slow |
| worst trim landing over the untrimmed spread (%), landing model | <= 5 | 4.30 | |
| least margin of f0, peaking and attenuation over the landings, landing model | >= 0 | 0.141 | |
| HD3 at the ends (dBc) | <= -34 | -43.0 | fast, 85 C, 1.14 V |
| HD3, 20 mismatch samples at slow (dBc) | <= -34 | -41.8 | slow, sample 6 |
| f0 after trim at the ends (MHz) | 9.5 to 10.5 | 9.63 to 10.41 | tt 85 C 1.32 V; slow 85 C 1.32 V |
| peaking at the ends (dB) | <= 0.5 | 0.32 | slow, 0 C, 1.14 V |
| DC gain at the ends (dB) | -0.5 to 0.5 | -0.08 | fast, 85 C, 1.14 V |
| attenuation at 40 MHz at the ends (dB) | >= 20 | 22.5 | fast, 0 C, 1.14 V |
| output noise at the ends (uVrms) | <= 300 | 267 | slow, 85 C, 1.14 V |
| trim range up at the ends (%) | >= 25 | 41.0 | slow, 85 C, 1.14 V |
| trim range down at the ends (%) | >= 25 | 27.8 | slow, 85 C, 1.14 V |
| 2 MHz tone gain at the ends (dB) | -0.5 to 0.5 | -0.17 | fast, 85 C, 1.14 V |
| 40 MHz tone rejection at the ends (dB) | >= 20 | 22.5 | fast, 0 C, 1.14 V |
| supply current at typical process, at the ends (mA) | <= 0.8 | 0.567 | tt, 85 C, 1.32 V |
| 100 mV step, overshoot (%) | <= 12 | 9.3 | slow |
| 100 mV step, 1% settling (ns) | <= 150 | 118 | slow |
| 200 mV step, overshoot (%) | <= 20 | 11.5 | slow |
| 200 mV step, 1% settling (ns) | <= 400 | 253 | slow |

The step rows take 100 mV and 200 mV steps with 1 ns edges through
the 200 ohm source. A 200 mV step drives g0 past its knee: at 0 C the cascodes' least VSD over
the step falls to -7 mV for a moment (step.cas_vsd_min_mv), and the loop recovers within 253 ns.

The drawn core, signoff/penlow_core.toml, ends in SIGNOFF PASS in the same CI run: zero DRC
errors, an LVS match of ota, ota_gd, trim_array and penlow_core, pex, and core_f0 at 10.37,
10.23 and 10.16 MHz on the extracted core. Its planted fault is caught.

### 1.3 Crossings

Every block's shortest bench (trim, hd3, func, startup, and step too) was run once outside CI at
both supply ends and both temperature ends on every corner, and at passives against transistors:
ss with rppd and MIM at bcs (slow_passives_fast), and ff with them at wcs (fast_passives_slow).
doc/crossings.md, written by `python3 -m penlow.crossings` on 2026-12-24, holds every figure
with its command; all are extracted. None fails. The worst of each:

| figure | limit | worst | where |
|---|---|---:|---|
| f0 after trim (MHz) | 9.5 to 10.5 | 9.567 | fast_passives_slow, 85 C, 1.14 V |
| peaking (dB) | <= 0.5 | 0.317 | slow, 0 C, 1.14 V |
| DC gain (dB) | -0.5 to 0.5 | -0.082 | fast, 85 C, 1.14 V |
| attenuation at 40 MHz (dB) | >= 20 | 21.36 | slow_passives_fast, 0 C, 1.14 V |
| output noise (uVrms) | <= 300 | 266.9 | slow, 85 C, 1.14 V |
| trim range up / down (%) | >= 25 | 41.0 / 27.78 | slow 85 C 1.14 V / fast_passives_slow 85 C 1.14 V |
| HD3 (dBc) | <= -34 | -43.03 | fast, 85 C, 1.14 V |
| 2 MHz tone gain (dB) | -0.5 to 0.5 | -0.174 | slow_passives_fast, 0 C, 1.14 V |
| 40 MHz tone rejection (dB) | >= 20 | 21.40 | slow_passives_fast, 0 C, 1.14 V |
| supply current (mA), any corner | (0.8 at tt) | 0.683 | fast, 85 C, 1.32 V |
| bias settling (us) | <= 5 | 0.980 | slow_passives_fast, 0 C, 1.14 V |
| 200 mV step overshoot / settling | (20%, 400 ns) | 15.7% / 310 ns | fast_passives_slow, 0 C, 1.32 V |

Every crossing on the three corners that came closer to its limit than the corners themselves is
a project row (section 1.2). Those that came closer only at passives against transistors are
listed here instead, since the configuration's corners are the locked three:

- f0 after trim, 9.567 MHz at fast_passives_slow, 85 C, 1.14 V: 0.067 MHz inside the limit,
  against 0.13 MHz at tt. Q runs 3.0% low there at its codes (trim.q_err_min_pct), beyond the
  landing model's -2.5%.
- attenuation at 40 MHz, 21.36 dB, and the 40 MHz tone rejection, 21.40 dB, at
  slow_passives_fast, 0 C, 1.14 V, against 22.5 dB at fast; Q runs up to 4.4% high there.
- HD3, -44.2 dBc at fast_passives_slow, 85 C, 1.14 V, against -44.8 dBc at slow.
- 2 MHz tone gain, -0.174 dB at slow_passives_fast, 0 C, 1.14 V, against -0.150 dB at fast.
- trim range down, 27.78% at fast_passives_slow, 85 C, 1.14 V, against 27.85% at slow.
- bias settling, 0.980 us at slow_passives_fast, 0 C, 1.14 V, against 0.9796 us at slow.
- 100 mV step settling, 118.6 ns at slow_passives_fast, 85 C, 1.14 V, and 200 mV step, 15.7% and
  310 ns at fast_passives_slow, 0 C, 1.32 V, against 118.4 ns, 11.5% and 253 ns at slow.

### 1.4 Layout

The core measures 371.5 um by 203.9 um, 0.0757 mm2 (pex figure penlow_core.area_um2, 75745 um2);
each OTA cell 90.9 um by 109.4 um (9940 um2) and each trim array 3363 um2. Magic's extraction
(`signoff extract signoff/penlow_core.toml penlow_core`) gives 2196 fF of wiring capacitance in
all (penlow_core.wiring_fF), and per node, summing every extracted capacitor on it: n1 122.7 fF,
out 115.5 fF, vref 78.1 fF, vbn 131.6 fF, vin 18.2 fF. The absorption counts n1 and out into the
fixed MIMs. doc/layout.png, written by `make layout-picture`, shows the core:

![core layout](doc/layout.png)

### 1.5 Model

The Verilog-A model (model/penlow_ota.va, section 3.4) takes its OTA figures from ota_char on the
drawn OTA cells at each corner. The following table gives the model bench's figures from the same
CI run, at the mid code.

| figure | tt | slow | fast |
|---|---:|---:|---:|
| f0 of the model (MHz) | 10.52 | 8.44 | 13.17 |
| f0 of the extracted core (MHz) | 10.54 | 8.45 | 13.21 |
| model against extracted (%) | 0.20 | 0.17 | 0.30 |

The model's long records (HD3 against amplitude and frequency, two-tone IM3, an output spectrum
sampled at 40 MS/s) are in doc/records.md, made by `make records` on 2026-12-24. At the hd3 row's
point, 100 mV at 2 MHz, the model reads -49.8, -45.4 and -51.6 dBc against the extracted core's
-48.5, -44.8 and -50.2 dBc.

### 1.6 Datasheet

doc/datasheet.md is the datasheet: description, block diagram and schematics, ports, electrical
characteristics from the CI run above, typical curves, trim procedure, layout, application with
the ADC and the source, and the model. `make datasheet` draws its curves (penlow/plots.py), and
`python3 -m penlow.datasheet signoff/penlow.toml build/signoff/penlow --into doc/datasheet.md`
writes its tables from a sign-off run.

## 2. Ports

The top cell `penlow` (spice/penlow.spice) has these ports.

| port | direction | description |
|---|---|---|
| vin | in | signal, biased at 0.7 V, from a 200 ohm source |
| vref | in | 0.7 V reference, the other input of every OTA |
| out | out | lowpass output, loaded by the ADC's 1 pF |
| t1_0 .. t1_2 | in | trim word of n1, binary, 1 = capacitor switched in; sets f0 |
| t2_0 .. t2_2 | in | trim word of out, binary; holds Q |
| vdd, vss | supply | 1.14 to 1.32 V, 0 to 85 C |

Penlow has no digital logic. The trim words come from pins, so no logic bench, flow or logic
fault applies.

## 3. Design

### 3.1 Parasitic absorption

With G1 and G2 the conductance at n1 and out, and tau each OTA's excess delay, the biquad's
denominator is, to first order in tau,

    C1 (C2 - tau gd) s^2 + ((gd + G2) C1 + G1 (C2 - tau gd) - 2 tau g^2) s + g^2 + (gd + G2) G1

Both node capacitors are grounded cap_cmim. Each fixed MIM is its node's share a of the nominal
capacitance less the node's parasitics (OTA output and input capacitance, the wiring that Magic
extracts, the arrays' residual and, on out, the 1 pF load). The damping OTA's Gm is solved so that
Q = 0.7071 with the delay term, and set by the length of its degeneration resistor
(*Continuous-Time Active Filter Design*, section 9.11.2, for the absorption; the delay term is the
project's own). `make absorb` extracts the core, runs ota_char on the OTA schematic and on the
drawn OTA, and runs `python3 -m penlow.absorb`. The values in spice/penlow_core.spice and
spice/ota_gd.spice come from that run at tt: n1 wiring 122.7 fF, out 115.5 fF, Gm 177.9 uS,
Go 0.39 uS, Co 21.4 fF and Ci 20.1 fF from the OTA schematic, tau 842 ps from the drawn OTA; C1
fixed 2673 fF, C2 fixed 231 fF, gd 183.4 uS (ldeg 18.96 um).

### 3.2 Trim

Each node is C(k) = Cnom (a + r k). The -3 dB frequency follows C1 alone to first order, so T1 sets
f0 and T2 holds Q. The search takes, among codes with abs(k1 - k2) <= 3, the code with the most
margin on the three binding rows together (f0 within 5%, peaking within 0.5 dB, attenuation at
40 MHz above 20 dB, each as a share of its window); the stretch peaking row decides only between
codes tied on that margin. The fractions a = 0.73 and r = 0.09 (a 180 fF unit on out, two on n1)
were chosen from the landing table in doc/landing_table.md, generated by `make landing` over the
untrimmed spread that the trim bench measured on the extracted core at slow and fast, widened by
3% for mismatch, with the Q errors that the same runs measured over every candidate code (-2.5% to
+4%). Its model lands every part within 4.30% with a least margin of 0.141. The crossings measured
Q errors of -3.0% to +4.4% (section 1.3); no crossing landed outside 9.5 to 10.5 MHz.

Each trimmed bench searches its own code in the same run. One operating point is solved first,
and its node voltages seed every code of the AC ladder as .nodeset, so a search of 44 codes takes
about 3 s.

### 3.3 Blocks

The following table lists the blocks, each in its own file.

| block | file | content |
|---|---|---|
| ota | cells/ota.sch | symmetrical OTA, split-tail rppd degeneration, PMOS bleeds carrying 41 to 46% of the pair current, degenerated wide-swing cascode mirrors; 133 uA and Gm 177.9 uS at tt (ota_char, schematic) |
| ota_gd | spice/ota_gd.spice | the damping OTA: the OTA with its absorbed degeneration length |
| bias | cells/bias.sch | constant-gm beta multiplier with rppd, start-up pull-up and injector |
| trim_array | cells/trim_array.sch | seven 180 fF cap_cmim units (1, 2, 4), one sg13_lv switch per unit |
| penlow_core | spice/penlow_core.spice | four OTAs, three arrays, two fixed MIMs; the schematic of the drawn core |
| penlow | spice/penlow.spice | core and bias |

The layout is drawn by one Magic script per cell, each placing the kit's own device generators:

| cell | script | matching |
|---|---|---|
| ota, ota_gd | layout/ota.tcl | pair and tails common-centroid (ABBA), mirrors side by side in mirrored order, each MOS unit in its own guard ring so every finger sees the same edge, resistors in equal segments with dummy resistors at the row ends; sizes read from the OTA netlist, ldeg of ota_gd from spice/ota_gd.spice |
| trim_array | layout/trim_array.tcl | seven units of one size in a row, the bits spread symmetrically about the middle (b2 b1 b2 b0 b2 b1 b2), a dummy unit on vss at each end so every unit in use has a unit on either side; each switch below its unit |
| penlow_core | layout/penlow_core.tcl | the four OTAs in one row, g0 and g2 side by side and drawn alike, the three arrays stacked, each fixed MIM one cap_cmim of its absorbed size, ports labelled on metal |

layout/extblock.py adds the rppd EXTBlock layer that Magic leaves off, and layout/snapshot.py
draws doc/layout.png and doc/ota_layout.png. `python3 -m penlow.rules` checks the kit's LU.b rule
(a substrate tie within 20 um of every N+ area outside a well) and the spacing beside wide Metal1
to Metal5 and TopMetal2 lines, on every GDS, with the klayout module; its tests write small GDS
cases at run time.

The noise of the rppd resistors was checked by hand in .noise at tt: a lone 6.15 kohm rppd gave
10.09 nV/sqrt(Hz), its 4kTR value. That run is not part of CI.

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
mid-code f0 with the extracted core's. Without the pole the model reads 7.6% low at tt (a run by
hand of the model deck with tau = 0, not part of CI).

## 4. Building and checking

The sign-off command `signoff` is a tool the project needs, with ngspice 45, OpenVAF, xschem,
Magic, netgen, the IHP SG13G2 kit under $PDK_ROOT, GNU make and Python 3 with the packages in
requirements.txt (numpy, scipy, pytest, matplotlib, klayout). Only a run whose last line reads
SIGNOFF PASS is signed off. On a fresh machine:

    make          # netlists, model, layout, every bench at typical, each figure beside its limit with met or missed
    make check    # netlists, model, layout, pytest, the rules script, then signoff run on each configuration in signoff/

Other targets: `make model` (the OSDI file from model/penlow_ota.va by OpenVAF), `make layout`
(the GDS from the scripts), `make layout-picture`, `make schematic-pictures`, `make absorb`,
`make landing`, `make crossings` (about half an hour on 8 cores), `make records` (the model's
long records into doc/records.md, about 10 minutes) and `make datasheet` (the records and the
datasheet's curves, about 11 minutes), all outside CI.

`.ci/run` installs what it uses, runs `make check`, prints signoff/pending, the list of every
row not met and every part not built yet, and its wall time (1059 s on 8 cores for the run of
2026-12-24 on commit 3e80bff). The two configurations are signoff/penlow.toml (the whole filter, every row, on the
extracted core) and signoff/penlow_core.toml (the drawn core: drc, lvs, pex and core_f0). The
benches are listed below.

| bench | kind | figures |
|---|---|---|
| trim | command, python3 -m penlow.trim | code, f0_mhz, peak_db, dc_gain_db, atten_40m_db, noise_uvrms, f0_mid_mhz, range_up_pct, range_down_pct, q_err_pct and the least, mid-code and greatest Q errors |
| hd3 | command, python3 -m penlow.hd3 | code, hd3_dbc, tail_vds_min_mv |
| func | command, python3 -m penlow.func | code, gain_2m_db, rej_40m_db, idd_ma |
| step | command, python3 -m penlow.step | code, overshoot and 1% settling of 100 mV and 200 mV steps, cas_vsd_min_mv, cas_vds_min_mv |
| startup | deck benches/startup.sp, post python3 -m penlow.settle | settle_us (later of the ramp and zero-current starts), settle_ramp_us, settle_held_us, bias_ua |
| stab | command, python3 -m penlow.tian | pm_deg, unity_mhz (Tian probe, code 000 load) |
| ota_char | deck benches/ota_char.sp | gm_us, gm3, go_us, co_ff, ci_ff, tau_ps, idd_ua |
| model | command, python3 -m penlow.model | f0_mhz of the model biquad and f0_transistors_mhz of the extracted core at the mid code, f0_err_pct, and the OTA figures that set the model |
| landing | command, python3 -m penlow.landing --worst | worst_landing_pct and least_margin of the search rule over the spread |
| records | command, python3 -m penlow.records, no row | the model's long records and the hd3 row's transistor point (`make records`) |
| curves | command, python3 -m penlow.curves, no row | response, f0 per code, noise density and steps for the datasheet's curves (`make datasheet`) |

Three faults are planted, each a patch that the sign-off applies to a copy.
tests/faults/bias_startup_open.patch leaves the bias start-up branch unconnected; the startup
row of signoff/penlow.toml catches it, because the zero-current start then stays dead and the
bench reports the run's length. tests/faults/ota_output_mirror_half.patch draws the output
devices of the OTA's load mirrors (MP3 and MP4) at half width, which takes Gm to 0.70 of its
value. The f0 row catches it at slow, where code 000 reaches only 7.9 MHz. In a copy with that
change, the model bench read gm_us 124.6 uS against 177.9 uS and the model's mid-code f0
7.20 MHz against 10.52 MHz at tt. tests/faults/array_msb_unit_missing.patch leaves one MSB unit
of an array out of the core's layout script, and the lvs check of signoff/penlow_core.toml
catches it.

## 5. Status

Every row of both configurations is met at every corner, and both end in SIGNOFF PASS in the CI
run of commit 3e80bff: the whole filter on the extracted core with the bias as a schematic, the
model within 0.30% of the extracted core, and all three planted faults caught. CI passed again on
a clean clone of 1641c41 (1038 s) with the same tables, and `signoff run --release` on each
configuration of that clone ended in SIGNOFF PASS on 2026-12-24. The stretch rows are printed and
gate nothing. signoff/pending holds one item of the project's own, the sign-off
table's marking of the whole filter's rows (section 1.1). doc/failures.md keeps the failures met
on the way, and the plan's review, its own cases and the changes since are in
doc/design_review.rst.
