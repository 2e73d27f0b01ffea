.. ---------------------------------------------------------------------------
.. design_review.rst    Review findings on the Penlow plan
.. ---------------------------------------------------------------------------

=====================
Penlow design review
=====================

1. Findings
===========

The plan was broken by working concrete cases through it before any circuit existed. Each
finding below names the failing case, its severity, the fix taken into the design, and the row,
test or run that covers it now. R1 to R9 come from the first review of the plan. S1 comes from a
second review, and was checked here with the landing model before the fix went in. R10 to R15 come
from the review of the first cut, which worked on its logged operating points and AC ladders and ran
two of the specification's crossings. R16 to R28 come from the reviews of the work beyond the
specification: the tuning plan (R16 to R20), the drawn filter (R21 to R24), the revised plan
(R25 to R28), the drawn bias (R29 and R30) and the plan for the OTA's linear range (R31 to R35).

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trimming both words together steps w0, but the rows measure the -3 dB frequency, which
       follows C1 alone. A part at 8.44 to 8.55 MHz untrimmed at slow has no code within 9.5 to
       10.5 MHz, and the worst landing is 5.7%.
     - blocks f0
     - T1 sets f0 and T2 holds Q. The search takes codes with abs(k1 - k2) <= 2 and peaking
       <= 0.2 dB. The unit and fixed shares come from a landing table, and each switch's off
       residual stays under 2% of its bit.
     - f0 and f0_mismatch rows, landing table (doc/landing_table.md)
   * - R2
     - With the start-up branch open, the bias sits at zero current. The 2% band is taken
       around leakage, so settle_us reads about 1 us and a dead bias passes.
     - blocks a row
     - The startup bench also starts from the zero-current state held by .ic with vdd up,
       reports the later settling time, and reports the run length when the final current is
       under 5 uA (a dead bias draws only its start-up pull-up, at most 2.3 uA).
     - startup row at 0 C and 85 C, planted fault bias_startup_open
   * - R3
     - At slow, a 100 mV trough pulls the degenerated source down with the gate and leaves
       64 to 77 mV across a tail source, which then leaves saturation every cycle.
     - likely blocks hd3 at slow
     - Tail VDS of at least 0.24 V at DC (pair VGS <= 0.46 V at slow, body effect included).
       The hd3 bench prints the least tail VDS of the four OTAs over the tone.
     - hd3 row, hd3.tail_vds_min_mv
   * - R4
     - An OTA model without excess phase puts f0 4.4% under the transistors at the mid code,
       against the 3% row.
     - blocks model_f0
     - ota_char prints tau_ps from the phase of Gm at 10 MHz, for a one-pole model OTA.
     - model_f0 at every corner: the model bench runs ota_char on both OTA cells and puts tau
       into the Verilog-A OTA's pole; 0.2 to 0.3% in the first runs, 7.6% low at tt with tau = 0
   * - R5
     - No matching budget. Small mirrors give sigma(g0/g2) near 2.6%, and a 20-sample run at
       +/-5.6% fails with 44% probability.
     - likely blocks dc_gain_mismatch
     - sigma(Gm) <= 1.2% and sigma(g0/g2) <= 1.5%, with mirrors and tails sized from the kit's
       mismatch data. The mirror-pole floor is 300 MHz.
     - dc_gain_mismatch row, 20 samples
   * - R6
     - The 220 uVrms noise budget held no noise factor. With mirrors and tails the factor is
       6 to 9, so thermal noise alone takes 164 to 198 uVrms.
     - costs margin
     - Noise factor <= 8 per OTA and an output flicker corner under 1 MHz.
     - noise row
   * - R7
     - Fixed MIMs made of grid units round the absorbed value by up to 5% of C2.
     - costs margin
     - Each fixed MIM is one cap_cmim of the absorbed size.
     - f0 and peaking rows; lvs once the core is drawn
   * - R8
     - The stab bench left the fixed MIM and the wire load off out, so it measured near 29 MHz
       unity gain instead of the core's 24 MHz.
     - cosmetic
     - The bench loads the damping OTA with the 1 pF load, the fixed MIM, the wire load, a
       trim array at code 000, and g1 and g2 as leaf instances.
     - damping_pm row
   * - R9
     - A search of all 64 codes at about 1 s each, in every trimmed bench, at three corners and
       20 samples, costs hours on a 2-core machine.
     - costs CI time
     - One ngspice process runs the whole AC ladder of a search, by altering the trim pin
       sources without a reset.
     - CI wall time, printed by .ci/run; a search takes about 3 s at tt
   * - S1
     - At a = 0.68 and r = 0.085, a part 19% slow lands at best 4.7% off with abs(k1 - k2) <= 2
       and peaking <= 0.2 dB, and the worst over the spread with a 2% Q error is 4.9% (landing
       model, python3 -m penlow.landing). The stretch peaking limit was costing the binding f0 row.
     - costs margin on f0
     - When no code of the first tier lands within 4%, the search also takes abs(k1 - k2) = 3
       and peaking up to 0.4 dB. The worst landing falls to 4.3% in the same model. With the
       design's a = 0.74 and r = 0.095 over the measured spread it is 4.6%.
     - tests/test_search.py, tests/test_landing.py, the project row trim_landing (landing
       model, at most 5%), f0 and f0_mismatch rows. The second tier was later replaced by the
       margin rule of R15.
   * - R10
     - At ff, 1.14 V, 85 C the output cascode MP3C kept about 0.06 V of VSD, because vcp from MPB
       (0.5/4 um) left MP1 to MP4 0.26 to 0.30 V. HD3 was -33.6 dBc there.
     - blocks hd3
     - MPB and MPB2 1.1/4 um, cascodes 24/0.25 um in six fingers, load resistors 8 um, pair
       10 um. MP1 to MP4 keep 0.19 to 0.24 V and HD3 is -43.3 dBc there on the schematic.
     - project row hd3_ends (hd3 at both supply ends and both temperature ends, every corner)
   * - R11
     - No DC operating point at ss, 1.32 V, 0 C. Only the transient fallback converged.
     - blocks every trimmed row there
     - The start-up pull-up MS1 is 0.15/4 um (1.1 to 2.3 uA), so gmin stepping carries the bias
       to its live state. The benches still refuse a transient-only point. The startup bench's
       floor for a dead bias rose to 5 uA, so the planted start-up fault stays caught.
     - project rows trim_ends_f0 and trim_ends_peaking (trim at both supply ends and both
       temperature ends, every corner), the planted fault bias_startup_open
   * - R12
     - The OTA's excess delay was not absorbed, so Q ran 4 to 5% high and slow landed with
       0.31 dB of peaking.
     - likely blocks f0 between corners
     - penlow/absorb.py solves gd for Q = 0.7071 with the delay to first order, taking tau from
       the drawn OTA. The trim bench prints the Q error of every candidate code, and the landing
       model takes its Q errors (-2.5% to +4%) and spread from those runs. a and r became 0.73
       and 0.09.
     - tests/test_absorb.py (the delay term's factor of 2), trim.q_err_mid_pct, the project rows
       trim_landing and trim_margin, f0 and f0_mismatch rows
   * - R13
     - At slow the bleeds took 53% of the pair current, so the OTA's knee lay 23 mV above the
       100 mV tone.
     - costs margin on hd3
     - Bleeds of 6.4 um with 40 um resistors take 41 to 46% of the pair current. Noise rose to
       222 to 240 uVrms (doc/failures.md, 1.16).
     - project row hd3_mismatch_slow (20 mismatch samples at slow)
   * - R14
     - No bench drove the input with 1 ns edges, so a step past the knee and any slewing were
       never seen.
     - breaks the check's rule on real edges
     - The step bench (python3 -m penlow.step) drives 100 mV and 200 mV steps through the 200 ohm
       source with 1 ns edges at the chosen code, and prints overshoot, 1% settling time and the
       least cascode VSD and VDS over the run.
     - project rows step_overshoot_100m, step_overshoot_200m, step_settle_100m and
       step_settle_200m at every corner
   * - R15
     - The search stopped at its first tier once a code was within 4%, so tt landed at 9.61 MHz
       with 1.1% of margin while other codes held more.
     - costs margin on f0
     - The search takes the code with the most margin on f0, peaking and attenuation at 40 MHz
       together, each as a share of its window. The stretch row decides only between codes tied
       on that margin.
     - tests/test_search.py (margins pulling opposite ways, in both orders), the landing table
       (doc/landing_table.md), the project row trim_margin
   * - R16
     - A bisection over the admissible codes, in groups of near-equal f0 7 to 12% apart, ends
       on two codes of one group for 8 of 23 target positions, and at tt keeps 10.52 MHz while
       dropping 9.67 MHz.
     - blocks tuned f0
     - The tuning logic keeps the nearest probe above and the nearest below in two registers and
       chooses the nearer at the end.
     - Not built yet. The tuning logic and its bench come after the fine word.
   * - R17
     - With abs(T1 - T2) <= 1 the list keeps T1's gaps, so a part at 8.64 MHz untrimmed lands
       5.03% off with ideal parts, and one count of a 512-clock gate is 0.78%.
     - likely blocks tuned f0
     - A two-bit fine word on C1 before the loop, and reciprocal timing over 64 master periods.
     - Not built yet (the fine word and the tuning loop). The f0_held rows (R21) show the landing
       error that the fine word must close.
   * - R18
     - The OTA's delay alone gives the master 10 to 15 uS of negative conductance, so g1 and g2
       limit its amplitude and shift f_osc by -2.6 to -4.1%.
     - likely blocks tuned f0 at slow and fast
     - Linear positive damping above that, with a negative-conductance cell under an amplitude
       loop at 50 mV peak.
     - Not built yet (the master of the tuning loop).
   * - R19
     - Master and slave track to a sigma of about 1.5% at one code, not 1%.
     - blocks the 20-sample tuned f0 as first budgeted
     - The tracking budget is sigma 1.5%, with larger matched devices as the remedy.
     - Not built yet (the tuning loop).
   * - R20
     - A 76 us tune transient on the core takes 25 to 100 minutes a run.
     - breaks the CI's 30-minute aim
     - The master alone in the transient, the slave's AC afterwards, samples on the model.
     - Not built yet (the tuning loop). .ci/run prints its wall time.
   * - R21
     - A code held over supply and temperature spans 8 to 9% (10.78 MHz at 0 C, 1.32 V and
       9.94 MHz at 85 C, 1.14 V at tt, code 36), because the bias current rose 12% from 1.14 to
       1.32 V. The held bench of this project reproduced both figures on the old bias.
     - serious
     - A cascoded constant-gm bias, whose tail current moves 0.35 to 0.52% over the supply (CI run of commit 47371a0), and
       a held-code row. The OTA's own Gm still moves 1.55% at tt (doc/failures.md, 1.18), so a
       held code spans 5.2 to 6.3%.
     - project rows itail_supply (every corner, 0 and 85 C), f0_held_low and f0_held_high
       (every corner, the code from 1.2 V and 27 C held at the four ends); both f0_held rows miss
       by the 3-bit landing error and are listed in signoff/pending
   * - R22
     - MP3C kept 8 mV of saturation margin at ff, 1.14 V, 85 C, so HD3 read -36.7 dBc with the
       common level at 0.75 V.
     - likely blocks hd3 for a real source
     - vcp from a replica column that tracks VSG(MP3C) and MP3's VDSAT, with RP1 to RP4 at 6 um
       and wider mirrors and cascodes. The ports table states the common level as 0.7 V
       +/-50 mV.
     - project rows mp3c_margin (85.5 mV at 0.70 V), mp3c_margin_high (37.8 mV at 0.75 V),
       hd3_common (every corner at 0.65 and 0.75 V) and hd3_common_ends (ff, 1.14 V, 85 C)
   * - R23
     - The output offset was neither measured nor stated (sigma 6.1 mV over 45 seeds).
     - costs margin
     - An offset bench from a supply ramp, never from an operating point, with its sigma in the
       datasheet.
     - project row offset_sigma (20 samples at tt, at most 8 mV)
   * - R24
     - The step rows timed settling to the output's own final level, so a step that settled
       7.4% short read as settled.
     - a row does not measure what it claims
     - Settling and overshoot against the ideal step, the DC gain times the input step, and the
       static compression printed on its own (step.compression_100m_pct and
       compression_200m_pct).
     - step rows and tests/test_measure.py (a part 10% short); step_settle_200m then misses at
       every corner, and step_settle_100m_ends (the 100 mV step at the supply and temperature
       ends, added after the crossings) misses at tt and fast at 1.14 V; both are listed in
       signoff/pending
   * - R25
     - A supply-proof bias still leaves the temperature drift of a held code, 3 to 4.4%, most of
       it above 27 C.
     - blocks f0_held until the fine word lands
     - A part is trimmed at 1.2 V and 27 C toward 10.1 MHz, the centre of the window that the
       drift leaves (penlow/held.py). No PTAT share was added.
     - f0_held_low and f0_held_high at every corner
   * - R26
     - A tracking vcp alone leaves MP3C 23 mV at 0.75 V, since RP3 and MP3 take the rest of
       1.14 V.
     - blocks the margin row as first written
     - The output column is budgeted inside 1.14 V (RP3 6 um, MP3 20u/0.3u, MP3C 32u/0.25u),
       and the margin row is at least 60 mV at 0.70 V and at least 24 mV, three times the offset
       row's limit, at 0.75 V.
     - mp3c_margin and mp3c_margin_high; the headroom bench reads the margin from a replica of
       MP3C held at the extracted filter's operating point
   * - R27
     - The bias cell's supply current holds the start-up pull-up, which grows with the supply
       and would break the power-down row.
     - likely blocks the supply and power-down rows
     - The supply row takes the tail current through replica tails. MS1 is turned off once the
       bias is live (MS8 on lv) and its source is opened by en.
     - itail_supply; idd_off (42 nA at tt); planted fault bias_startup_open with en high
   * - R28
     - Every code that the search chose had abs(T1 - T2) of 2 or 3, so a tuning list with
       abs(T1 - T2) <= 1 misses them.
     - costs margin
     - The search keeps abs(T1 - T2) <= 3, and the tuning list takes one T2 for each T1 and F.
     - Not built yet (the fine word and the tuning list). The search keeps abs(T1 - T2) <= 3
       now (tests/test_search.py).
   * - R29
     - The step rows stepped the input up from rest only. A DC sweep at code 33 compresses
       5.05% at -200 mV against 2.14% at +200 mV at tt, 6.79% at ss, 1.14 V, 0 C.
     - moderate
     - The step bench steps each size up from rest and back and down from rest and back, and
       prints each sign with the worse under the row's name. A DC transfer bench (transfer)
       prints the compression at -200, -100, +100 and +200 mV. The headroom bench samples every
       load-column device and tail with the input held at +200 and -200 mV.
     - step rows; transfer_compression_100m, transfer_compression_100m_ends,
       transfer_compression_200m; headroom.column_margin_p200_mv and column_margin_m200_mv,
       printed
   * - R30
     - The bleed share alone cannot widen the linear range, because the PMOS columns leave
       saturation before the higher knee helps.
     - moderate
     - g1 is built from two OTAs with C1 doubled, and the OTA's bleeds take 15% of the pair
       current. MP1 to MP4 are 60 um wide with 10 um RP, so the degenerated mirrors stay matched
       at twice the load current, RN is 12 um and the tails 7 um. Eight sizings were tried
       (doc/failures.md, 5.6). The built one compresses 0.96%, 1.21% and 0.98% at 200 mV at tt,
       slow and fast (transfer bench, extracted), against 4.59%, 6.40% and 2.61% before.
     - transfer_compression_200m, met at tt and fast and listed at slow in signoff/pending;
       hd3_200m; step_settle_200m and step_settle_100m_ends
   * - R31
     - A cascoded PMOS column cannot hold n1 at 0.91 V at 1.14 V and 85 C, and at 0 C only with
       RP under about 45 mV.
     - serious
     - n1 now moves half as far as out, so it reaches 0.80 V at a 200 mV input. The 200 mV
       compression is gated at the three corners only and printed at the ends, and the column
       margins are printed, not gated.
     - transfer_compression_200m_ends (stretch); headroom.column_margin_p200_mv and
       column_margin_m200_mv
   * - R32
     - Dropping an output cascode of g0 or g2 puts their Go into the DC gain.
     - serious
     - Every OTA keeps its output cascodes. Go is 0.52 uS (ota_char, drawn OTA at tt).
     - dc_gain and dc_gain_mismatch; ota_go
   * - R33
     - Without bleeds the noise reaches 314 to 325 uVrms at ss, 85 C, 1.14 V.
     - serious
     - The bleeds stay at 15%, and the load current at slow stays at 16.9 uA, under the 20.5 uA
       that R34 budgets, because more of it broke the noise at ss, 85 C, 1.14 V in the attempts
       of doc/failures.md (5.6). A noise budget of 280 uVrms at the three corners is a row.
     - noise_budget; trim_ends_noise (286 uVrms at ss, 85 C, 1.14 V, trim bench, extracted)
   * - R34
     - The supply budget assumed +15%, and the load-current budget named no Gm.
     - moderate
     - The supply current at tt is held to 0.65 mA (0.566 mA with five OTAs). The load current
       at slow falls short of its budget, as R33 says.
     - supply_current_budget
   * - R35
     - Static compression does not follow from the column margins.
     - moderate
     - Compression and the HD3 of a 200 mV tone are the rows; the margins are only printed.
     - transfer_compression_200m, hd3_200m

2. Changes since the review
===========================

The first cut moved from the reviewed plan in the points below. None of them has been through an
independent review yet, and each is listed so that the next review can take it up.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason and evidence
   * - OTA mirrors carry wide-swing cascodes, rppd source resistors, and PMOS bleeds that take
       half of each side's pair current
     - Go of a single sg13_lv output device was 3 to 13 uS, and the plain mirrors gave a noise
       factor of 12.5 and an output noise of 327 uVrms at fast. The second OTA gives 6.6 to 7.0
       and 210 uVrms (doc/failures.md, section 5.1).
   * - Trim fractions a = 0.74 and r = 0.095 (190 fF unit) in place of 0.68 and 0.085
     - The OTA's excess delay of 0.75 to 0.88 ns raised the mid-code f0 to 11.6 MHz at tt, and
       the landing table over the measured spread chose the new fractions
       (doc/landing_table.md).
   * - The search's second tier (S1)
     - As in section 1, since replaced by the margin rule of R15.
   * - Fixes of R10 to R15
     - As in section 1. The repaired OTA, the margin rule and the drawn core have not been
       reviewed independently.
   * - The core drawn in Magic, the damping OTA as a cell of its own (ota_gd)
     - LVS needs every device's size, so the core's values are written out in
       spice/penlow_core.spice and spice/ota_gd.spice instead of parameters, and the wire loads
       are gone from the schematic. Every bench of the whole filter runs on the extracted core.
   * - The startup bench holds its second copy at zero current by two switches that open at
       20 ns, not by .ic
     - At ss, 1.32 V, 0 C the .ic operating point failed and ngspice fell back to the live one,
       so the held start read 0 us without having been tested (doc/failures.md, 4.12). The
       settling time is counted from t = 0, so the 20 ns of hold are included. R2's case is
       unchanged: the planted fault bias_startup_open is still judged by the startup row.
   * - Rows of the whole circuit at the supply and temperature ends (func_ends_gain,
       func_ends_rejection, func_ends_supply_current)
     - The crossings (doc/crossings.md) put the 40 MHz rejection at 22.5 dB at ff, 1.14 V, 0 C
       against 22.6 dB at the fast corner, and the supply current at typical process at
       0.57 mA at 85 C and 1.32 V.
   * - The trim array has its layout key in signoff/penlow.toml, and make check runs
       python3 -m penlow.extracted after the sign-off
     - The sign-off's table marks every whole-filter row "on the schematic" while the bias has
       no layout (doc/failures.md, 4.13). The check reads each run's cells file; in the CI run
       of 2026-12-24 every run of trim, hd3, func, step, startup and stab had the extracted core.
   * - The model biquad takes only the wiring that the core adds between its cells
     - The core's extraction holds the OTAs' and arrays' own wiring, which their characterised
       Co and Ci and their extraction hold as well; counted twice it put the model 2.6% low at
       tt (doc/failures.md, 7.1).
   * - The OTA and bias schematics are drawn with wires in xschem, no longer typed out by a script
     - xschem writes the same netlists as before, device for device. The fault patch of the bias
       now deletes the start-up injector's drain wire.
   * - The bias is a cascoded constant-gm core with en, a pull-up that turns off once the
       bias is live, and power-down devices; it is drawn by layout/bias.tcl
     - R21 and R27. The pull-up is 0.3/4 um, because a weaker one left no operating point at ss,
       1.14 V, 0 C once the bias was extracted (doc/failures.md, 2.9). signoff/bias.toml ends in
       SIGNOFF PASS, and every whole-filter row now runs on the extracted core and bias.
   * - The OTA's vcp comes from a replica column, with 6 um load resistors and wider mirrors and
       cascodes
     - R22 and R26. The core was re-absorbed: C1 fixed 2662 fF, C2 fixed 219 fF, ldeg of gd
       19.55 um. The landing model took the new Q errors (-3% to +5%).
   * - penlow.extracted and its make step are gone
     - It stood in while the bias had no layout. The sign-off's own table now says which netlist
       each row used, and the datasheet reads that from its values.
   * - g1 is two OTAs in parallel, C1 is 8 pF nominal with four T1 arrays, and the OTA has
       15% bleeds, 60 um load mirrors with 10 um RP, 12 um RN and 7 um tails
     - R29 to R35. The core was re-absorbed: C1 fixed 5435 fF, C2 fixed 175 fF, ldeg of gd
       17.302 um (tau 1408 ps). The supply current is 0.566 mA at tt. The core measures
       521.9 by 258.5 um.
   * - The benches read the OTA instances from the core netlist, and find the nets of the two
       g1 halves by their place in the circuit
     - The extraction names a net after the schematic net that LVS matched to it, and LVS
       cannot tell two alike OTAs wired alike apart, so their nets come out as places.
       penlow.fixture matches each half against xg0 (tests/test_fixture.py).
   * - The landing model takes each corner's Q error as a plane over the two words
     - With tau at 1.4 ns the Q error runs from -4% to +9% over the codes, falling with T1.
       One Q error for every code put the fastest parts 14% off in the model, though every
       trim bench landed within 2.5%. The planes are fitted to the trim ladders at each corner
       and widened by 2% (doc/landing_table.md).
   * - The planted fault on the OTA's output mirrors at half width is not caught, and a fault
       on the output-side mirror resistors at twice their length is added
     - The degenerated mirrors keep 0.84 of Gm with the half-width devices, which the trim takes
       up; the old fault stays as a listed miss in signoff/pending.
