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

The table below gives every row of the specification as the sign-off measured it on the
schematic (xschem leaf cells, SPICE core with estimated wire loads), from the run
`signoff run signoff/penlow.toml` of 2026-12-23. Trimmed rows are taken at the code that each
run's own search chose (T1 word in the tens, T2 in the units: 43 at tt, 13 at slow, 67 at fast).
The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 0 C, rppd and MIM +10%) and fast (ff,
1.32 V, 85 C, rppd and MIM -10%). No figure comes from an extracted layout or from the model yet.

| row | limit | tt | slow | fast | source |
|---|---|---:|---:|---:|---|
| f0 after trim (MHz) | 9.5 to 10.5 | 9.61 | 10.30 | 10.12 | schematic |
| f0, 20 mismatch samples at tt (MHz) | 9.5 to 10.5 | 9.60 to 10.40 | | | schematic |
| peaking (dB) | <= 0.5 | 0.00 | 0.31 | 0.08 | schematic |
| peaking, 20 mismatch samples (dB) | <= 0.5 | <= 0.19 | | | schematic |
| DC gain (dB) | -0.5 to 0.5 | -0.04 | -0.04 | -0.05 | schematic |
| DC gain, 20 mismatch samples (dB) | -0.5 to 0.5 | -0.21 to 0.18 | | | schematic |
| attenuation at 40 MHz (dB) | >= 20 | 24.7 | 25.8 | 25.1 | schematic |
| HD3, 100 mV peak at 2 MHz (dBc) | <= -34 | -46.2 | -42.0 | -45.7 | schematic |
| output noise, 1 kHz to 20 MHz (uVrms, from .noise) | <= 300 | 198 | 196 | 210 | schematic |
| supply current (mA) | <= 0.8 at tt | 0.419 | | | schematic |
| 2 MHz tone gain from a supply ramp (dB) | -0.5 to 0.5 | -0.11 | -0.01 | -0.06 | schematic |
| 40 MHz tone rejection (dB) | >= 20 | 24.8 | 26.0 | 25.3 | schematic |
| trim range up, code 000 against 011 (%) | >= 25 | 42.4 | 42.1 | 42.9 | schematic |
| trim range down, code 111 against 011 (%) | >= 25 | 28.4 | 28.2 | 28.6 | schematic |
| bias settling, ramp and zero-current starts, 0 C and 85 C (us) | <= 5 | 0.97 | 0.99 | 0.96 | schematic |
| damping OTA phase margin (deg) | >= 60 | 84.7 | 85.3 | 83.8 | schematic |
| model f0 against transistors (%) | <= 3 | not built | | | |
| peaking, stretch (dB) | <= 0.2 | 0.00 | 0.31 | 0.08 | schematic |
| f0 at mid code before trim, stretch (MHz) | 8.8 to 11.2 | 10.54 | 8.45 | 13.22 | schematic |

The project adds rows of its own, which gate CI like the specification's.

| row | limit | tt | slow | fast | source |
|---|---|---:|---:|---:|---|
| OTA output conductance, ota_char (uS) | <= 1.5 | 0.41 | 0.34 | 0.55 | schematic |
| OTA output capacitance, ota_char (fF) | <= 40 | 11.1 | 11.5 | 11.0 | schematic |
| worst trim landing over the untrimmed spread (%) | <= 5 | 4.56 | | | landing model |

The stretch rows gate nothing. The untrimmed row cannot hold at slow and fast, because rppd and
cap_cmim each move 10% there. Slow lands with 0.31 dB of peaking because no code with 0.2 dB or
less comes within 4% of 10 MHz (section 3.2).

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

With G1 and G2 the conductance at n1 and out, the biquad is

    H(s) = g0 g1 / (C1 C2 s^2 + ((gd + G2) C1 + G1 C2) s + g1 g2 + (gd + G2) G1)

Both node capacitors are grounded cap_cmim. Each fixed MIM is its node's share a of the nominal
capacitance less the node's parasitics (OTA output and input capacitance, wire load, the arrays'
residual and, on out, the 1 pF load). The damping OTA's Gm is the target less G2 and G1 C2/C1,
set by the length of its degeneration resistor. `python3 -m penlow.absorb` computes these from the
core netlist and the ota_char bench, and `make absorb` runs both at typical. The values in
spice/penlow_core.spice come from that run: C1 fixed 2845 fF, C2 fixed 355 fF, gd 176.7 uS against
a measured OTA Gm of 177.9 uS.

### 3.2 Trim

Each node is C(k) = Cnom (a + r k). The -3 dB frequency follows C1 alone to first order, so T1 sets
f0 and T2 holds Q. The search takes, among codes with abs(k1 - k2) <= 2 and peaking <= 0.2 dB,
the one whose f0 lies nearest 10 MHz. When none of them lands within 4%, it also takes
abs(k1 - k2) = 3 and peaking up to 0.4 dB, so that the binding f0 row is not given up for the
stretch peaking row. The fractions a = 0.74 and r = 0.095 (a 190 fF unit) were chosen from the
landing table in doc/landing_table.md, generated by `make landing` over the untrimmed spread that
the trim bench measured at slow and fast. The table's model lands every part within 4.6% with a
2% Q error. a = 0.74 with r = 0.090 lands within 4.2%, but leaves only 1.3% of margin on the
downward trim range, so r = 0.095 was taken.

Each trimmed bench searches its own code in the same run. One operating point is solved first,
and its node voltages seed every code of the AC ladder as .nodeset, so a search of 47 codes takes
about 3 s.

### 3.3 Blocks

The following table lists the blocks, each in its own file.

| block | file | content |
|---|---|---|
| ota | cells/ota.sch | symmetrical OTA, split-tail rppd degeneration, PMOS bleeds carrying 40% of the pair current, degenerated wide-swing cascode mirrors; 102 uA and Gm 177.9 uS at tt |
| bias | cells/bias.sch | constant-gm beta multiplier with rppd, start-up injector and hold-off sink; 7.5 uA per tail finger at tt |
| trim_array | cells/trim_array.sch | seven 190 fF cap_cmim units (1, 2, 4), one sg13_lv switch per unit |
| penlow_core | spice/penlow_core.spice | four OTAs, three arrays, two fixed MIMs, estimated wire loads |
| penlow | spice/penlow.spice | core and bias |

The noise of the rppd resistors was checked by hand in .noise at tt: a lone 6.15 kohm rppd gave
10.09 nV/sqrt(Hz), its 4kTR value. That run is not part of CI.

The OTA and bias schematics are typed out from size tables by cells/ota_sch.py and
cells/bias_sch.py (`make schematics`). The trim array schematic is written by hand.

## 4. Building and checking

The sign-off command `signoff` is a tool the project needs, with ngspice 45, xschem, the IHP
SG13G2 kit under $PDK_ROOT, GNU make and Python 3 with the packages in requirements.txt (numpy,
scipy, pytest, matplotlib). Only a run whose last line reads SIGNOFF PASS is signed off. On a
fresh machine:

    make          # netlists, every bench at typical, and the results table
    make check    # pytest, then signoff run on each configuration in signoff/

`.ci/run` installs what it uses, runs `make check` and prints signoff/pending, the list of every
row not met and every part not built yet. The benches are listed below.

| bench | kind | figures |
|---|---|---|
| trim | command, python3 -m penlow.trim | code, f0_mhz, peak_db, dc_gain_db, atten_40m_db, noise_uvrms, f0_mid_mhz, range_up_pct, range_down_pct |
| hd3 | command, python3 -m penlow.hd3 | code, hd3_dbc, tail_vds_min_mv |
| func | command, python3 -m penlow.func | code, gain_2m_db, rej_40m_db, idd_ma |
| startup | deck benches/startup.sp | settle_us (later of the ramp and zero-current starts), settle_ramp_us, settle_held_us |
| stab | deck benches/stab.sp | pm_deg, unity_mhz (Tian probe, code 000 load) |
| ota_char | deck benches/ota_char.sp | gm_us, gm3, go_us, co_ff, ci_ff, tau_ps |
| landing | command, python3 -m penlow.landing --worst | worst_landing_pct of the search rule over the spread |

The planted fault tests/faults/bias_startup_open.patch leaves the bias start-up branch
unconnected. The startup row catches it, because the zero-current start then stays dead and the
bench reports the run's length.

## 5. Status

The Verilog-A model and its model_f0 row, the layout of the core and its extraction, the model
and layout faults and the datasheet are not built yet. signoff/pending lists them, and
doc/failures.md keeps the failures met on the way. The plan's review and its own cases are in
doc/design_review.rst.
