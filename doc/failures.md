# Penlow design failures

Each failure met while building Penlow is listed with its cause and fix. Figures name the run that
showed them. Sections 1 to 5 come from the schematic unless a row names the extracted cells, section 6 from the drawn cells.

## 1. OTA

| # | failure | cause | fix |
|---|---|---|---|
| 1.1 | Go of 3 to 13 uS per output device at 30 uA, even at L = 4 um | short-channel output conductance of sg13_lv at this current | wide-swing cascodes on both output mirrors, biased by two small in-cell branches (vcp, vcn) |
| 1.2 | Self-biased cascodes with rppd in the diode branches put the mirrors in triode, with Go 2 uS and tau near 1 ns | too little headroom for the resistor drop | separate cascode bias branches |
| 1.3 | Plain diode loads with cascodes on the outputs only gave HD3 of -41 dBc | unequal VSD between the mirror sides left the NMOS mirror near triode | wide-swing cascodes on both sides; HD3 -53 dBc at tt (ota_char bench) |
| 1.4 | A longer cascode bias device pushed the PMOS mirror into triode at fast (tau 2.5 ns) | less bias current in the vcp branch | XMPB re-tuned to l = 3.3 um |
| 1.5 | `l={ldeg}` in an xschem property cut the attribute list short | unescaped braces | braces escaped; the parameter is written on the .subckt line by a format token |
| 1.6 | Mismatch spread of Gm dominated by the bench's own vbn reference | a single reference device shared by the bench | the block bench now takes vbn from the bias cell, as the filter does |
| 1.7 | First cut: noise factor 11.6 to 13.3 and flicker corner 1.2 to 1.6 MHz against a budget of 8 and under 1 MHz, so the filter's noise row missed at fast (see 5.1) | the PMOS mirrors carried the whole 30 uA at low overdrive, since only 0.44 V sits between vdd and out at slow; they gave about 60% of the OTA's noise, the small NMOS mirror 14% | PMOS bleeds take half of each side's pair current, and every mirror device has an rppd source resistor; noise factor 6.6 to 7.0, flicker corner 0.60 to 0.73 MHz |
| 1.8 | Bleeds gave 11 uA instead of 15 | w was taken as the width of one finger, but it is the total | w doubled |
| 1.9 | Gm fell to 5 uS with 8u/1u loads | the degeneration drop plus VSG pulled the pair drains to 0.31 V and put the pair in triode | short, wide loads (10u/0.3u) |
| 1.10 | Without PMOS cascodes, Go was 1.7 to 2.4 uS at fast | see 1.1 | short PMOS cascodes kept, vcp retuned |
| 1.11 | 16u/0.5u loads put the mirror poles at 170 to 270 MHz and tau at 1.1 to 1.8 ns | source degeneration does not bootstrap the gate-to-bulk capacitance | smaller loads; PMOS mirror pole 384 to 426 MHz |
| 1.12 | HD3 of the OTA at slow was -42.7 dBc with 20 um load resistors | the pair drain swing against the pair's headroom | 16 um resistors; -44.9 dBc at slow |
| 1.13 | HD3 of -33.6 dBc at ff, 1.14 V, 85 C (`signoff sim signoff/penlow.toml hd3 --corner fast --samples 0 --at vdd=1.14`) | vcp from MPB (0.5/4 um) left MP3 0.26 V of VSD, so MP3C had 0.10 V against its 0.20 V saturation voltage, and Go at out reached 4.9 uS on the tone's peak; the pair also neared triode | MPB and MPB2 1.1/4 um, cascodes 24 um in 6 fingers, RP 8 um, pair 10 um, ldeg re-tuned; -43.3 dBc there |
| 1.14 | With the bleeds cut to 40% alone, the OTA's own HD3 at ff, 1.14 V, 85 C fell to -31.6 dBc (DC sweep of a lone OTA) and MN1 and MN2 went into triode | more load current lowered dp and pushed the NMOS mirror down | pair 10 um, RP 8 um, MN1C and MN2C 8 um in 2 fingers |
| 1.15 | MPB at 1.3 um gave -35.1 dBc at ff, 1.14 V | MP3 too near triode | MPB 1.0 to 1.1 um is the usable range; 1.1 um taken |
| 1.16 | Output noise rose from 196 to 210 uVrms to 223 to 240 uVrms, and to 265 uVrms at ss, 85 C (trim bench) | RP halved to 8 um, the 40% bleeds and the narrower pair | kept: RP 10 um gave 257 uVrms but -41.1 dBc at ff, 1.14 V, and RP 12 um -38.2 dBc. The noise row holds 35 uVrms of margin at its worst crossing |
| 1.17 | MP3C of g1 and gd kept 8 mV over its saturation voltage at ff, 1.14 V, 85 C, and HD3 read -36.7 dBc with the common level at 0.75 V (`signoff sim signoff/penlow.toml hd3 --corner fast --samples 0 --at vdd=1.14 --at temp=85 --at vcm=0.75`, code 66) | vcp came from a diode fed from vbn and did not track MP3C's VSG or MP3's VDSAT, and RP3 (8 um) dropped about 45 mV | vcp from a replica column: RC copies RP3's drop, MPA in triode under vcp stands for MP3, MPB is one MP3C finger; RP1 to RP4 at 6 um, MP1 to MP4 at 20u/0.3u, cascodes at 32u/0.25u, ldeg 21.0 um. MP3C keeps 85.5 mV at 0.70 V and 37.8 mV at 0.75 V, HD3 -43.9 dBc there |
| 1.18 | Gm of the OTA moves 1.55% from 1.14 to 1.32 V at tt (179.1 to 181.9 uS, `signoff sim signoff/penlow.toml ota_char --corner tt --samples 0 --at vdd=1.14,1.32`) while the tail current moves 0.4% | not traced to one device; the pair's drains follow vdd while its sources follow the common level | not mended; the mid-code f0 moves 1.7 to 1.9% over the supply, and the f0_held rows carry it |
| 1.19 | MN1C, the cascode on the diode side of each OTA's NMOS mirror, sits 8.9 mV under its saturation voltage at ff, 1.32 V, 85 C with the common level at 0.70 V, and 6.6 mV under it with ff transistors and slow passives (crossings, headroom bench, cas_margin_min_mv; the device named from the replica log of `signoff sim signoff/penlow.toml headroom --corner fast --samples 0 --at vdd=1.32 --at temp=85`) | not traced to one device: MN1C's VDS is nt (MN1's gate, one VGS of MN1 over its degeneration) less vcn's level under one VGS of MN1C, with vcn from the long diode MNB inside the OTA; the two differ least at ff, 85 C and the high supply | not mended: no row holds it, and HD3 there reads -49.3 dBc; listed in the README's crossings |

## 2. Bias

| # | failure | cause | fix |
|---|---|---|---|
| 2.1 | With the start-up injector cut, the bare beta multiplier still started from leakage (tt in 5.6 us, fast in 0.3 us), so a start-up fault could never show | near zero current the loop gain of the core is about 4, and sg13_lv leakage grows by itself | hold-off sink MS5, switched by the start-up branch, holds vbn at zero until the branch releases it |
| 2.2 | An always-on bleed device on vbn cut the current from 7.48 to 5.78 uA per finger and still did not hold the dead state at fast | the core amplifies any current taken from vbn about 4 times | dropped |
| 2.3 | A sink driven from a full-swing inverter stuck part-way on ramps (vbn 0.21 to 0.27 V) or let fast start by leakage | about 2x working range only | sink and injector made mirrors of the MS4 diode, in a fixed ratio (injector 20x, sink 8x, the middle of the 4x to 16x range that worked) |
| 2.4 | Injector with its source on vbn stuck at vbn = 0.13 V at tt 0 C and slow | its current collapses as vbn rises | injector source moved to vss |
| 2.5 | No DC operating point at ss, 1.26 to 1.32 V, 0 C (`signoff sim signoff/penlow.toml trim --corner slow --samples 0 --at vdd=1.32`): gmin, true gmin and source stepping all failed and only the transient fallback was left | the start-up pull-up MS1 (0.15/20 um, 0.23 to 0.35 uA) was too weak for gmin stepping to carry the bias to its live state; the switched-off array plates have no DC path but leakage, and a 10 Gohm test resistor on them let Newton converge directly | MS1 0.15/4 um (1.1 to 2.3 uA); every crossing now converges by dynamic gmin stepping, and the benches still refuse a transient-only point. MS5, MS3, MS2, MS4 and the OTA's cascode bias branches were tried first and changed nothing |
| 2.6 | With the stronger pull-up, the planted start-up fault read as settled at tt and fast | a dead bias now draws 1.1 to 2.3 uA, above the startup bench's 1 uA floor for a start that never came | the floor is 5 uA; a live bias draws at least 23.4 uA, and the fault is caught at all six corner and temperature points |
| 2.7 | The bias current of the constant-gm core rose 12% from 1.14 to 1.32 V, and Gm 4.3% | no cascodes; the design review of the drawn filter measured it (R21) | both mirrors cascoded, the PMOS cascodes from a vpc diode and the NMOS ones from vnc, vbn plus the bias current through RC (seven units of R1); the tail current moves 0.39 to 0.47% (supply bench, six points) |
| 2.8 | With R1 in four 6.05 um units the tail current was 28.7 uA at tt, not 30 uA | R1 had not been trimmed for the cascoded core | R1 and RC units 5.91 um; 29.9 uA at tt |
| 2.9 | The operating point at ss, 1.14 V, 0 C converged only by the transient fallback once the bias was extracted (first `signoff run signoff/penlow.toml` of the drawn bias, trim, hd3, func, step and held at slow) | a pull-up MS1 of 0.15/4 um, later 0.3/8 um, was too weak for gmin stepping to carry the cascoded core to its live state; the same bias as a schematic had converged | MS1 0.3/4 um. A dead bias now draws 2.6 to 5.7 uA, so settle.py takes a start under 10 uA as dead; a live one draws 23.5 uA or more |

## 3. Trim array

No failure in the cell. A 4 um switch gave an off residual of 1.88% at fast, too near the 2% budget, so
the unit switch is 2 um wide in two fingers (0.95% at fast, Ron Cbit w of 0.018 at slow).

Drawn, the array holds 43.7 fF at code 000 and 1351.5 fF at code 111 (hand-run ngspice of
layout/trim_array_cap.sp on the extracted array at tt, 10 MHz), against 10.25 and 1329.6 fF on the
schematic. 13.1 fF of it is top-plate wiring, and each unit keeps 4.4 fF behind it (2.3% of its
186.8 fF step, over the 2% budget), mostly the Metal5 bottom plate's own capacitance to the substrate,
which the kit cell's 0.6 um margin sets. It can't be drawn smaller while the bottom plate is the
switched side. Absorption takes it out of the fixed MIMs, so it costs only a 0.9% smaller step.

## 4. Benches, search and absorption

| # | failure | cause | fix |
|---|---|---|---|
| 4.1 | The trim search took 29 s at tt against the 10 s budget of the plan | every code's operating point started from zero and needed dynamic gmin stepping (0.55 s each) | one operating-point run first, whose node voltages seed every code of the ladder as .nodeset; the search now takes about 2.6 s |
| 4.2 | The noise integral failed with "band not inside the sweep" | a dec sweep to 20 MHz stops at 19.95 MHz | the noise sweep runs to 21 MHz and is integrated to 20 MHz |
| 4.3 | The hd3 bench found three tail sources in the OTA | the cascode bias device XMTB also has its gate on vbn | tails are found as the vbn-gated NMOS whose drains are the ends of the degeneration resistor |
| 4.4 | The absorption script stopped with "expected one rppd in the OTA, found 10" on the second OTA | the mirrors and bleeds now have rppd resistors too | the script takes the rppd whose length is ldeg |
| 4.5 | After the OTA change, fast trimmed out of range (11.35 MHz at code 77) | the core still held the damping length and MIMs absorbed for the first OTA | `make absorb` rerun; every OTA change needs it |
| 4.6 | The mid-code f0 at tt was 11.5 MHz where the plan expected 10.7 MHz, and fast needed T1 = 7 to reach 10.4 MHz | the OTA's excess delay (tau 633 to 876 ps) raises f0 above the ideal biquad's | a and r re-chosen from the landing table over the measured spread (5.2) |
| 4.7 | Q ran 4.1% high at the mid code at tt (trim bench, q_err_mid_pct) | the absorption left out the OTA delay, which takes 2 tau g^2 off the damping and tau gd off C2 | penlow/absorb.py solves gd for Q = 0.7071 with the delay to first order; ldeg_gd went from 21.53 to 20.04 um and the mid-code Q error to -0.1% |
| 4.8 | The first-order damping rule gd = g - G2 - G1 C2/C1 was off by G1 C2/C1 (0.4 uS with the design's G1) | G1 enters a0 as well as a1, and with C1 = 2 C2 it cancels to first order | the exact solve above, with a test of each loss on its own |
| 4.9 | The Q fit took a first-order lowpass, a flat line and a rising response and returned a Q for each | a least-squares quadratic in w^2 fits anything | the fit is refused past a 1% rms misfit or with its f0 outside the fitted band |
| 4.10 | After the delay absorption the margin-based search chose code 31 at tt, with 22.2 dB at 40 MHz | the search weighed f0 and peaking only, and a low-Q code trades attenuation for f0 | attenuation at 40 MHz is a third margin, on the 4.1 dB that a Butterworth part on target holds |
| 4.11 | The step measure called a ringing output settled | its last sample happened to fall inside the band | settling must leave the last tenth of the window inside the band |
| 4.12 | The startup crossings read a held start of 0 us at ss, 1.32 V, 0 C, at typical and with passives fast (`python3 -m penlow.crossings --benches startup`, first run) | the .ic that held copy b at zero current lost its operating point there (gmin and source stepping failed), ngspice fell back to the live point, and the copy began at 26 uA, already settled | copy b is held by two switches that open at 20 ns, so the zero-current state is the operating point itself; settle.py now fails a held copy that begins above 5 uA; the held start reads 0.163 us there |
| 4.13 | The first full run on the extracted core (`.ci/run`, 2026-12-24) marked every whole-filter row "met on the schematic", and named bias and trim_array as simulated from their netlists | the sign-off marks a row so whenever one cell of its bench has no layout; the bias is kept a schematic leaf, and the trim array had no layout key in signoff/penlow.toml | the trim array got its layout key (the stab bench now loads the extracted array: 84.1 deg at tt against 83.9); the bias stays a schematic, so the marking stays, listed in signoff/pending with a 'tool:' reason, and `python3 -m penlow.extracted` reads each run's cells file and fails unless the core it used is the extracted one; once the bias was drawn (layout/bias.tcl) the marking went, and that check and the pending row with it |
| 4.14 | The step rows timed settling to the output's own final level, so a 200 mV step that settled 7.4% short at slow read as settled in 253 ns (R24) | step_figures took the last tenth of the window as the target | settling, overshoot and compression are measured against the ideal step, the DC gain times the input step from the level at rest; the 200 mV row then misses (section 5.3) |
| 4.15 | The held bench failed at slow_passives_fast (ss, rppd and MIM at bcs), 1.14 V and 0 C: the operating point at the chosen code 65 converged only by ngspice's transient fallback (crossing copy of signoff/penlow.toml, `signoff sim ... held --corner slow_passives_fast`) | each end solved its operating point from zero at the held code, where gmin and source stepping fail; the search solves it at code 00, which converges there | each end now solves code 00 first and seeds the held code's AC run with it, as the search does |
| 4.16 | With g1 as two OTAs, the landing model put the fastest parts (+42.4%) 14.1% off 10 MHz, so trim_landing (5%) failed, though every trim bench landed within 2.5% | the model gave every code the same Q error, the greatest that any code showed (+9% at fast); the delay makes the Q error fall by 1.2 to 1.7% for each T1 step and rise by 0.7% for each T2 step, and the codes that fast parts take have small errors | each corner's Q error is a plane over the two words, fitted to its trim ladder and widened by 2% (penlow/landing.py); worst landing 4.44% |
| 4.17 | The planted fault ota_output_mirror_half was no longer caught: its copy trimmed to 9.95 to 10.24 MHz at the three corners | the 10 um RP now sets the mirrors' ratio, so half-width output devices leave 0.84 of Gm, which the trim takes up | the fault stays, listed in signoff/pending, and ota_output_resistors_double (RP3 and RP4 at twice their length, 0.58 of Gm) is added, which the f0 row catches (7.05 MHz at slow with code 00) |
| 4.18 | The powerdown bench did not run at ss, 0 C, 1.32 V and at slow_passives_fast, 0 C, 1.14 and 1.32 V in the crossings (doc/crossings.md) | for one charge state of n1 and out with en low, the operating point converged only by the transient fallback, which the bench rejects; why the direct solution fails there has not been looked into | not mended: those three points are untested, and the wake row, which runs at the three corners, is met |

## 5. Rows missed and their attempts

### 5.1 Output noise (300 uVrms at every corner)

| attempt | change | tt | slow | fast | result |
|---|---|---:|---:|---:|---|
| 1 | first-cut OTA, noise factor 12.5 at tt | 296 | 289 | 327 | missed at fast |
| 2 | bleeds and degenerated mirrors in the OTA (1.7), core re-absorbed | 198 | 197 | 215 | met |

The figures of both attempts are from the trim bench on the schematic (`signoff sim
signoff/penlow.toml trim --corner C --samples 0`). After the trim fractions changed (5.2) the full
sign-off run gave 198, 196 and 210 uVrms.

### 5.2 Trim landing

With a = 0.68 and r = 0.085 the second OTA gave a mid-code f0 of 9.32, 11.64 and 14.60 MHz at
slow, tt and fast (trim bench). The landing table over that spread, widened by 3%, showed a worst
landing of 11.5% at those fractions, because the fastest parts ran out of code at T1 = 7. a = 0.74
and r = 0.095 bring it to 4.6%, and the f0 rows now land at 9.61, 10.30 and 10.12 MHz.

### 5.3 200 mV step settling against the ideal step (400 ns at every corner)

Measured against the ideal step, a 200 mV step never enters the 1% band in its 500 ns window,
so the row reads 500 ns. Only one circuit change has been tried on it, and the row stays in
signoff/pending with its figure.

| attempt | change | tt | slow | fast | result |
|---|---|---:|---:|---:|---|
| 1 | the OTA of 1.17 (replica cascode bias, 6 um load resistors), extracted | 1.57% short | 3.30% short | 1.59% short | missed, 500 ns at every corner |
| 2 to 7 | the sizings of 5.6, schematic | see 5.6 | | | the compression rows met only by attempts 4 and 5, which break the MP3C or noise rows |
| 8 | the built OTA with g1 as two OTAs (5.6), extracted | 0.96% | 1.21% | 0.98% | static compression at 200 mV within 1% at tt and fast only; settling as in signoff/pending |

The figures are step.compression_200m_pct from `signoff run signoff/penlow.toml` (tt and fast)
and `signoff sim signoff/penlow.toml step --corner slow --samples 0`. Before it, with the old OTA
and the old measure, the curves bench read 193.6, 185.3 and 195.9 mV for the 200 mV step, 3.2%,
7.4% and 2.1% short.

### 5.5 100 mV step settling at the supply and temperature ends (150 ns)

The crossings (doc/crossings.md, `python3 -m penlow.crossings --jobs 2` on 2026-12-24, extracted
core and bias) ran the step bench at both supply ends and both temperature ends of every corner,
each end with its own searched code. The 100 mV step misses 150 ns where the load mirrors run
lowest: it settles short of the ideal step, by 1.08% at ff, 1.14 V, 0 C and by 1.41% and 1.17%
with ff transistors and slow passives at 1.14 V, 0 C and 85 C, so it never enters the 1% band
(500 ns), and at 85 C, 1.14 V it takes 157.9 ns at tt and 158.9 ns at ff. The cause is the one
of 5.3, the bleeds leaving the load mirrors too little current for the whole step on g0 and g2;
the row step_settle_100m_ends now runs every corner at the ends and stays in signoff/pending.

| attempt | change | worst figure | result |
|---|---|---|---|
| 1 | the OTA of 1.17, extracted | 500 ns at fast, 0 C, 1.14 V; 157.9 ns at tt, 85 C, 1.14 V | missed |
| 2 to 7 | the sizings of 5.6, schematic | +100 mV within 1% at ff, 1.14 V, 0 C only with a lower vcp (attempt 7) | each breaks a noise or MP3C row |
| 8 | the built OTA with g1 as two OTAs (5.6), extracted | static compression at most 0.88% at the ends (ff, 1.14 V, 0 C) | settling as in signoff/pending |

### 5.4 f0 held over supply and temperature (9.5 to 10.5 MHz at every corner)

A code chosen at 1.2 V and 27 C toward 10.1 MHz is held at both supply ends and both temperature
ends. The 3-bit word lands up to 3.1% from that aim, which the drift then carries over a limit.

| attempt | change | tt | slow | fast | result |
|---|---|---:|---:|---:|---|
| 1 | cascoded bias (2.7) and the OTA of 1.17 | 9.48 to 10.01 | 9.50 to 10.01 | 9.87 to 10.51 | missed at tt and fast |

The figures (MHz) are held.f0_held_min_mhz and f0_held_max_mhz from `signoff run
signoff/penlow.toml`, slow from `signoff sim signoff/penlow.toml held --corner slow --samples 0`.
The codes chosen were 44 at tt (9.79 MHz at 1.2 V, 27 C), 22 at slow (9.78 MHz) and 64 at fast
(10.27 MHz). The drift is 5.2 to 6.3% of the trimmed f0, of which 1.7 to 1.9% is the supply (1.18).

### 5.6 Linear range, 200 mV either side of the common level

The static error of the loop at a level is G1 (gd + G2) / (g1 g2) there. It grows as g2's
incremental Gm falls toward its knee 2 I_L / Gm and as the output columns of g0 and g2 leave
saturation at n1, which moves 1.04 times as far as out. The rows that depend on it are
transfer_compression_100m_ends, transfer_compression_200m, hd3_200m, step_settle_200m and
step_settle_100m_ends. The attempts below were each run on the schematic, in a scratch copy of the
OTA netlist with the sizes named, by a DC sweep of the whole filter at code 33 (vin from -250 to
+250 mV through the 200 ohm source) and by .noise at T1 codes around 10 MHz, interpolated to
10 MHz. None of these decks is committed; the transfer and trim benches measure the same figures
on the extracted filter. Compression is given at -200 / +200 mV in percent, and noise in uVrms at
tt and at ss, 1.14 V, 85 C, where the project row trim_ends_noise holds 300 uVrms. The MP3C
margins are at ff, 1.14 V, 85 C with the common level at 0.70 and 0.75 V, where mp3c_margin and
mp3c_margin_high hold 60 and 24 mV.

| attempt | change | tt | slow | fast | noise tt / ss 85 C | MP3C | result |
|---|---|---|---|---|---|---|---|
| 1 | the OTA of 1.17, four OTAs (the design before this change) | 4.59 / 1.66 | 6.40 / 3.43 | 2.61 / 1.67 | 233 / 275 | 86 / 38 (extracted) | 200 mV rows missed; +100 mV reads 1.09% at ff, 1.14 V, 0 C |
| 2 | four OTAs; bleeds MB1, MB2 1.6 um, RN1, RN2 6 um, RP1 to RP4 4 um with RC 21 um, MP1 to MP4 60 um, MPA 2 um long | 0.51 / 1.39 | 0.81 / 1.53 | 0.32 / 1.60 | 265 / 313 | 82 / 34 | +200 mV missed (n1 reaches 0.91 V); noise breaks trim_ends_noise, 285 uVrms at fast |
| 3 | g1 built from two OTAs in parallel, C1 doubled with four T1 arrays; OTA unchanged | 2.75 / -0.21 | 3.68 / -1.51 | 0.60 / 0.45 | 259 / 303 | as 1 | -200 mV missed; noise breaks trim_ends_noise |
| 4 | as 3, with bleeds 1.6 um, RN 10 um, MPA 3.2 um long, RP 10 um, RC 53 um | 0.72 / 0.76 | 0.97 / 0.89 | 0.14 / 0.80 | 258 / 293 | -12 / -57 (RC 64 um) | compression met; MP3C rows broken |
| 5 | as 3, with bleeds 1.6 um, RN 10 um, MP1 to MP4 40 um, RP 6 um | 0.73 / 0.76 | 0.97 / 0.55 | 0.17 / 0.96 | 275 / 324 | 96 / 49 | compression met; noise breaks trim_ends_noise |
| 6 | as 3, with RP 14 um, RC 75 um, RN 14 um | 0.78 / 2.18 | 1.54 / 1.86 | -0.67 / 2.25 | 239 / 281 | 51 / 4 | compression and MP3C rows missed |
| 7 | four OTAs, MPA 2.4 um long alone | 4.38 / 1.26 | 6.24 / 2.96 | 2.32 / 1.37 | 233 / 275 | 40 / -7 | +100 mV 0.90% at ff, 1.14 V, 0 C; MP3C row broken |
| 8 | as 3, with the sizes that a coordinate search over twelve sizes found with all four budgets weighed: bleeds 15% (MB1, MB2 2.4/3 um), MP1 to MP4 60 um with RP 10 um, RN 12 um, tails 7 um, RC 24 um, MPA 2 um, ldeg 19.31 um | 0.96 / 0.84 | 1.21 / 0.60 | 0.49 / 0.98 | 243 / 286 | 76 / 28 | built; 200 mV missed at slow |

Attempt 8 is the OTA that was built, and its figures are from the extracted core and bias: the
transfer bench at code 33 and the trim bench's noise (`signoff sim signoff/penlow.toml transfer
--corner tt,slow,fast`, likewise trim), and the headroom bench for MP3C. The search ran on the
schematic with the scratch decks above and scored the compression at the three corners and at
ff, 1.14 V, 0 C, the noise at tt and at ss, 85 C, 1.14 V, the MP3C margins and the supply
current. Its best point still compresses 1.14% at -200 mV at slow and 1.10% at +200 mV at fast on
the schematic: every size that moved one below 1% moved the other over, because the balance of
the PMOS and NMOS mirror paths at twice the load current differs between ss and ff.

The load mirrors MP1 to MP4 carry about half of the output noise power (.noise at tt, attempt 3),
the tails and the NMOS mirror about an eighth each. Every step that holds the mirror devices in
saturation at twice the load current (more VSD for MP1 to MP4, a lower vcp, a shorter RP) either
raises their noise or takes the room that MP3C needs at ff, 1.14 V, 85 C, and doubling g1 adds a
third OTA's noise on out. The load current at slow is 16.9 uA against the 20.5 uA that a 250 mV
knee asks, because more of it broke the noise at ss, 85 C, 1.14 V. Larger node capacitors with a
larger Gm would lower the noise, at more current than the 0.65 mA budget leaves (0.566 mA now).

## 6. Layout

| # | failure | cause | fix |
|---|---|---|---|
| 6.1 | 806 Cnt.c and 806 Cnt.g2 errors on the array's substrate tie rail (`signoff run` with `--only drc` on the array alone) | only the contact layer was painted, so Activ and pSD were flush with the contacts | p+ diffusion painted 0.1 um wider around them |
| 6.2 | The array's first top-plate bus, 116 um of TopMetal1, gave 45.3 fF at code 000 | a long bus over the grid | plate-to-plate links; 43.7 fF |
| 6.3 | 23 pSD.i and 23 pSD.j errors in the OTA | with gate contacts on one side only, the generator puts the guard ring too close to the open gate end | the ring is moved out (`set_y_to_guard 0.34`) |
| 6.4 | 52 M2.b errors in the OTA, then V1.c and V1.c1 | the generator's stripe vias came too close to the gate strap; 0.5 um fingers have no room to pull them back, and the via drawn in their place lacked Metal1 | vias pulled back from the gate; narrow fingers get one via of the script's own on a 0.3 um Metal1 pad |
| 6.5 | The first OTA floor plan gave tau 1535 ps and Co 42.4 fF on its extraction (the ota_co row holds 40 fF), with 20 fF between dp and dn | the pair at the bottom, and every net through one central strip | the pair under the cascodes, facing rows sharing a channel, sensitive nets kept apart, dp, dn, out and nt over their own pins; tau 976 ps, Co 21.6 fF |
| 6.6 | Splitting RDEG in two dropped Gm from 177.90 to 176.65 uS | each rppd head adds resistance, though LVS merges the lengths | RDEG drawn in one piece, lying down |
| 6.7 | The well-tie spines on the OTA's edges would short one cell's vdd to its neighbour's vss | spines on the cell edges | spines 0.5 um in from each edge; an abutted pair passes DRC |
| 6.8 | The core gave 6 TV1.d and 2 TM1.b errors | the TopMetal1 risers ended flush with their via stacks, and the out riser came within 0.6 um of the east dummy's top plate | TopMetal1 carried 0.5 um past each stack, the risers moved 2.5 um east |
| 6.9 | After the OTA was re-sized, ota.tcl stopped with "local columns dp and out fall together" | its sizes were a copy of the schematic's, and the new cascodes and pair moved the columns | the script reads its sizes from the schematic's netlist and checks its nets against it |
| 6.10 | The first bias layout drew every resistor as a PMOS device | layout/bias.tcl took the model name from the sixth word of each netlist line, and an rppd line holds three nets, so the model is its fifth | the script reads rppd from the fifth word |
| 6.11 | LVS of the drawn bias found vdd and vss shorted through the substrate | the ring rails of adjacent groups reached 0.9 um past each group and met in the 1.8 um gap between the PMOS and NMOS groups | each rail stops 0.75 um past its group |
| 6.12 | 27 pSD.i and 37 pSD.j errors in the bias | as 6.3, gate contacts on one side only | `set_y_to_guard 0.34` as in the OTA |
| 6.13 | 217 M2.c1 and 255 V2.c1 errors in the bias | the Metal2 stubs ended flush with their vias | stubs reach 0.15 um past each via |
| 6.14 | 26 V1.a errors at the bias's resistor heads | the script's own Via1 overlapped the Via1 that the rppd generator draws in each head | no script via on a resistor head; the top head drops on Metal4 past the bottom head's Metal2 |
| 6.15 | 4 M1.b errors in MS1 and MS8 (0.15/4 um) | with a 0.15 um finger the generator's stripe contacts sit 0.145 um from the long gate's contact bar | MS1 and MS8 drawn at 0.3/8 um, the same W/L, before 2.9 set MS1 to 0.3/4 um |
| 6.16 | With the bleeds at 0.8/1 um (0.4 um fingers) and RC in four 6 um segments, the OTA gave 44 CntB.a1, 42 CntB.b and 88 CntB.h1 errors and 8 M1.d and M1.b errors (`signoff run signoff/penlow_core.toml --only drc,lvs`) | the 0.4 um fingers left the gate contacts too little metal, and RC's units, 2 um shorter than the other 8 um segments of their row, broke the guard-ring contact bars where they abut | bleeds drawn 2.4/3 um (same current on the schematic), RC as three 8 um segments (24 um) |
| 6.17 | The extracted core named no net inside xg1 or xg1b, so the step, hd3, headroom and hd3_large benches stopped with "no such vector xdut.xcore.xg1_dp" | the extraction names a net after the schematic net that LVS matched to it, and LVS cannot tell two alike OTAs wired alike apart | penlow.fixture finds each half's nets by matching it against xg0, which the extraction names (6.17 in tests/test_fixture.py) |

## 7. Model

| # | failure | cause | fix |
|---|---|---|---|
| 7.1 | The first model biquad gave f0 = 10.27 MHz at the mid code against the transistors' 10.54 MHz at tt, 2.6% low (`signoff sim signoff/penlow.toml model --corner tt --samples 0`) | the core's extracted wiring on n1 and out (122.7 and 115.5 fF) already holds the wiring inside the OTAs and arrays, which the drawn OTA's Co and Ci and the extracted arrays hold as well: 88.8 fF on n1 and 80.4 fF on out were counted twice | only the wiring that the core adds between its cells goes into the model (33.9 fF on n1, 35.1 fF on out); 10.52 against 10.54 MHz, 0.20% |
