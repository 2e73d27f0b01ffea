# Penlow: 10 MHz second-order gm-C Butterworth lowpass

## 1. Description

Penlow is a second-order gm-C lowpass with a 10 MHz Butterworth corner on IHP SG13G2 sg13_lv
devices. It sits between the low-noise amplifier and a 40 MS/s ADC in an ultrasound receive
channel, and drives the ADC's 1 pF sampling capacitor directly from its output node.

The core is a Tow-Thomas OTA-C biquad of four equal transconductors (*Continuous-Time Active
Filter Design*, section 9.6.1). Each OTA's output capacitance and output conductance are designed
into the circuit rather than left to load it (section 9.11.2 of the same book): both integrator
capacitors are grounded cap_cmim sized to their target less the node's parasitics, the 1 pF load
included, and the damping OTA's Gm is its target less the loss that both nodes' output
conductances add, with the OTAs' excess delay taken into the same solve. Two 3-bit binary
capacitor arrays, switched from pins, trim f0 by +42% and -28% about the mid code. A cascoded
constant-gm bias holds the tail current within 0.52% over the supply range, and an enable input
stops every current of the macro.

| feature | value |
|---|---|
| response | second-order Butterworth lowpass, f0 = 10 MHz +/-5% after trim |
| supply | 1.14 to 1.32 V, 0.454 mA at 1.2 V and 27 C, 42 nA with en low |
| temperature | 0 to 85 C |
| input | single-ended, biased at 0.7 V, from a 200 ohm source |
| load | 1 pF cap_cmim (the ADC's sampling capacitor) |
| trim | two 3-bit words from pins, T1 sets f0 and T2 holds Q |
| power-down | en low, wake-up within 0.47 us |
| area | core 0.0890 mm2, bias 0.0058 mm2 |

## 2. Block diagram

The signal enters g0, whose output current charges n1. g1 integrates n1 onto out, g2 feeds out
back into n1, and gd, an OTA with its output tied to its inverting input, damps out as a grounded
resistor. All four OTAs take their bias current from one constant-gm bias block, which en
turns off.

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
   en ---> bias (cascoded constant-gm, rppd, start-up) ---> vbn, the eight tail sources
```

The OTA is a symmetrical OTA whose NMOS pair is split-tail source-degenerated with rppd, so no DC
current crosses the resistor. PMOS bleeds carry about 40% of the pair current, and degenerated
wide-swing cascode mirrors copy the rest to the output. The PMOS cascodes take vcp from a replica
of the output column (RC for RP3, MPA for MP3 and one MP3C finger), so MP3C stays saturated at
the low supply end with the common level 50 mV high. Its schematic, cells/ota.sch:

![OTA schematic](ota_schematic.png)

The bias is a constant-gm beta multiplier with an rppd resistor, both of its mirrors cascoded, so
that the tail current does not follow the supply. The NMOS cascodes take vnc, which is vbn plus
the bias current through RC, seven units of R1. A start-up branch injects current into the core
while it is dead and turns its own pull-up off once the core is live, and en low holds every node
of the bias at its off level (cells/bias.sch):

![bias schematic](bias_schematic.png)

## 3. Ports

The top cell `penlow` (spice/penlow.spice) has the following ports.

| port | direction | level | description |
|---|---|---|---|
| vin | input | 0.7 V +/-50 mV DC | signal input |
| vref | input | as vin | reference, the other input of every OTA |
| out | output | vin plus the offset | lowpass output, drives the 1 pF load; offset sigma 5.68 mV at tt |
| t1_0, t1_1, t1_2 | input | 0 or vdd | trim word of n1, binary, bit 0 first, 1 switches its units in |
| t2_0, t2_1, t2_2 | input | 0 or vdd | trim word of out, the same coding |
| en | input | 0 or vdd | 1 runs the filter, 0 stops every current |
| vdd | supply | 1.14 to 1.32 V | |
| vss | supply | 0 V | |

Penlow has no digital logic. The trim words and en are static levels from pins. The source's
common level (vin and vref together) may sit anywhere from 0.65 to 0.75 V, and the rows of the
common level hold HD3 within its limit at both ends.

## 4. Electrical characteristics

The figures below come from the sign-off run `signoff run signoff/penlow.toml`, made by `make
check` inside `.ci/run` on a clean clone of the commit named in the README's results section. The
corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 0 C, rppd and cap_cmim at their worst-case
corner) and fast (ff, 1.32 V, 85 C, rppd and cap_cmim at best case). The least and greatest
figures cover every corner and every point that a row runs (supply and temperature ends, mismatch
samples). The typical figure is the one at tt, and stays empty for a row that runs only at other
points. The column "from" gives what the bench simulated, as the sign-off names it: "extracted"
is the core and the bias drawn by layout/penlow_core.tcl and layout/bias.tcl and extracted by
Magic with their wiring capacitance. "model" is the Verilog-A model of section 9 or the landing
model of the trim search. Each trimmed row is taken at the code that its own run's search chose.

The following table gives every row of the specification.

<!-- specification rows: generated by python3 -m penlow.datasheet -->
| row | limit | least | typical | greatest | unit | from | bench | verdict |
|---|---|---:|---:|---:|---|---|---|---|
| 2 MHz tone gain, transient from a 1 us supply ramp (tt only) | at least -0.5, at most 0.5 | -0.09607 | -0.09607 | -0.09607 | dB | extracted | func | met |
| 40 MHz tone rejection against the 2 MHz tone, same run (tt only) | at least 20 | 24.73 | 24.73 | 24.73 | dB | extracted | func | met |
| 2 MHz tone gain, transient from a 1 us supply ramp | at least -0.5, at most 0.5 | -0.09987 | -0.09607 | -0.07825 | dB | extracted | func | met |
| 40 MHz tone rejection against the 2 MHz tone, same run | at least 20 | 24.73 | 24.73 | 24.91 | dB | extracted | func | met |
| -3 dB frequency against the DC gain | at least 9.5, at most 10.5 | 9.79 | 9.789 | 10.06 | MHz | extracted | trim | met |
| -3 dB frequency, mismatch samples at typical, each trimmed | at least 9.5, at most 10.5 | 9.633 |  | 10.39 | MHz | extracted | trim | met |
| largest gain above the DC gain | at most 0.5 | 0 | 0 | 0.01295 | dB | extracted | trim | met |
| largest gain above the DC gain, mismatch samples at typical | at most 0.5 | 0 |  | 0.236 | dB | extracted | trim | met |
| gain at 10 kHz | at least -0.5, at most 0.5 | -0.05018 | -0.04137 | -0.03597 | dB | extracted | trim | met |
| gain at 10 kHz, mismatch samples at typical (g0 against g2) | at least -0.5, at most 0.5 | -0.2281 |  | 0.112 | dB | extracted | trim | met |
| DC gain less the gain at 40 MHz | at least 20 | 24.63 | 24.63 | 24.76 | dB | extracted | trim | met |
| output noise from .noise, integrated from 1 kHz to 20 MHz, rms | at most 300 | 227.4 | 229.1 | 245.4 | uV | extracted | trim | met |
| third harmonic, 100 mV peak tone at 2 MHz, transient | at most -34 | -49.54 | -49.54 | -47.61 | dBc | extracted | hd3 | met |
| mean supply current, whole circuit, settled, no signal (tt only) | at most 0.8 | 0.4537 | 0.4537 | 0.4537 | mA | extracted | func | met |
| f0 at code 000 above f0 at the mid code | at least 25 | 41.78 | 41.98 | 42.16 | % | extracted | trim | met |
| f0 at code 111 below f0 at the mid code | at least 25 | 28.04 | 28.12 | 28.2 | % | extracted | trim | met |
| bias within 2% of its final live value, from a 1 us supply ramp and from the zero-current state | at most 5 | 0.747 |  | 1.33 | us | extracted | startup | met |
| phase margin of the damping OTA in unity feedback, loaded as in the core at code 000 | at least 60 | 82.5 | 83.29 | 83.89 | deg | extracted | stab | met |
| model f0 against the transistors at the mid code, same corner | at most 3 | 0.1884 | 0.2408 | 0.3557 | % | model against extracted | model | met |
| largest gain above the DC gain (stretch) | at most 0.2 | 0 | 0 | 0.01295 | dB | extracted | trim | met (stretch) |
| f0 at the mid code 011 on both words, before trim (stretch) | at least 8.8, at most 11.2 | 8.857 | 10.75 | 13.03 | MHz | extracted | trim | missed (stretch) |
<!-- end of specification rows -->

The project holds rows of its own as well, which gate the sign-off like the specification's. They
cover the OTA's block figures, the trim landing model, the supply and temperature ends of every
corner, mismatch at slow, steps with 1 ns edges, the bias over the supply, power-down, the held
trim code, the common level and the output offset. The following table gives them.

<!-- project rows: generated by python3 -m penlow.datasheet -->
| row | limit | least | typical | greatest | unit | from | bench | verdict |
|---|---|---:|---:|---:|---|---|---|---|
| OTA output conductance, the loss that absorption puts into gd | at most 1.5 | 0.3317 | 0.4124 | 0.5616 | uS | extracted | ota_char | met |
| OTA output capacitance, absorbed into the fixed MIMs | at most 40 | 35.56 | 35.65 | 35.94 | fF | extracted | ota_char | met |
| worst trim landing over the untrimmed spread with the measured Q errors, landing model | at most 5 | 4.462 | 4.462 | 4.462 | % | landing model | landing | met |
| least margin of f0, peaking and attenuation together over the same landings, landing model | at least 0 | 0.1076 | 0.1076 | 0.1076 |  | landing model | landing | met |
| third harmonic, 100 mV peak tone at 2 MHz, supply and temperature ends | at most -34 | -53.72 |  | -46.75 | dBc | extracted | hd3 | met |
| third harmonic, mismatch samples at slow (slow only) | at most -34 | -51.35 |  | -44.45 | dBc | extracted | hd3 | met |
| -3 dB frequency after trim, supply and temperature ends | at least 9.5, at most 10.5 | 9.64 |  | 10.4 | MHz | extracted | trim | met |
| peaking after trim, supply and temperature ends | at most 0.5 | 0 |  | 0.3039 | dB | extracted | trim | met |
| gain at 10 kHz, supply and temperature ends | at least -0.5, at most 0.5 | -0.07642 |  | -0.02784 | dB | extracted | trim | met |
| attenuation at 40 MHz after trim, supply and temperature ends | at least 20 | 21.54 |  | 25.88 | dB | extracted | trim | met |
| output noise from .noise, 1 kHz to 20 MHz, supply and temperature ends | at most 300 | 203.1 |  | 269.6 | uV | extracted | trim | met |
| f0 at code 000 above f0 at the mid code, supply and temperature ends | at least 25 | 41.54 |  | 42.39 | % | extracted | trim | met |
| f0 at code 111 below f0 at the mid code, supply and temperature ends | at least 25 | 28 |  | 28.3 | % | extracted | trim | met |
| 2 MHz tone gain from a supply ramp, supply and temperature ends | at least -0.5, at most 0.5 | -0.1814 |  | 0.005509 | dB | extracted | func | met |
| 40 MHz tone rejection from a supply ramp, supply and temperature ends | at least 20 | 21.57 |  | 26.09 | dB | extracted | func | met |
| supply current, typical process at the supply and temperature ends (tt only) | at most 0.8 | 0.4094 |  | 0.5642 | mA | extracted | func | met |
| overshoot of a 100 mV step, either way | at most 12 | 4.135 | 4.135 | 5.182 | % | extracted | step | met |
| 1% settling of a 100 mV step, either way | at most 150 | 108.9 | 109.1 | 109.1 | ns | extracted | step | met |
| 1% settling of a 100 mV step, either way, supply and temperature ends | at most 150 | 106.9 |  | 500 | ns | extracted | step | missed |
| overshoot of a 200 mV step, either way | at most 20 | 4.336 | 4.336 | 5.272 | % | extracted | step | met |
| 1% settling of a 200 mV step, either way | at most 400 | 500 | 500 | 500 | ns | extracted | step | missed |
| change of the tail current from 1.14 to 1.32 V, share of its value at 1.2 V | at most 2 | 0.3456 |  | 0.5197 | % | extracted | supply | met |
| supply current of the whole filter with en low (tt only) | at most 1000 | 42.29 | 42.29 | 42.29 | nA | extracted | powerdown | met |
| from en rising until out is within 1% and the supply current within 2% of their settled values, from any charge on n1 and out | at most 2 | 0.2986 | 0.3682 | 0.4681 | us | extracted | powerdown | met |
| least f0 at the supply and temperature ends, code chosen at 1.2 V and 27 C | at least 9.5 | 9.482 | 9.482 | 9.866 | MHz | extracted | held | missed |
| greatest f0 at the supply and temperature ends, code chosen at 1.2 V and 27 C | at most 10.5 | 10.01 | 10.01 | 10.51 | MHz | extracted | held | missed |
| third harmonic, 100 mV peak at 2 MHz, input common level 0.65 and 0.75 V | at most -34 | -49.81 |  | -47.32 | dBc | extracted | hd3 | met |
| third harmonic at common level 0.65 and 0.75 V, ff, 1.14 V, 85 C (fast only) | at most -34 | -47.82 |  | -43.9 | dBc | extracted | hd3 | met |
| MP3C VSD over its saturation voltage, common level 0.70 V, ff, 1.14 V, 85 C (fast only) | at least 60 | 85.51 |  | 85.51 | mV | extracted | headroom | met |
| MP3C VSD over its saturation voltage, common level 0.75 V, ff, 1.14 V, 85 C (fast only) | at least 24 | 37.76 |  | 37.76 | mV | extracted | headroom | met |
| sigma of out minus vin after a supply ramp, mismatch samples (tt only) | at most 8 | 5.678 |  | 5.678 | mV | extracted | offset | met |
<!-- end of project rows -->

These tables and those of sections 4.2 and 9 are written into this document by `python3 -m penlow.datasheet signoff/penlow.toml
build/signoff/penlow --into doc/datasheet.md` from that run's spec/values.csv and spec/table.md.

Four project rows are not met and are listed in signoff/pending: f0_held_low and f0_held_high
miss by the landing error of the 3-bit word (section 6), and step_settle_200m and
step_settle_100m_ends because a step settles short of the ideal step where the load mirrors run
out of current (section 4.1).

### 4.1 Large-signal gain

At DC, g0 and g2 each carry the whole input as their differential voltage. Near 0.2 V the load
mirror on one side of each OTA runs out of current, because the bleeds take 40% of the pair
current, and the loop that holds out equal to vin loses its gain, so a large step settles short
of the ideal step (the DC gain times the input step). The step bench measures settling and
overshoot against that ideal step and prints the shortfall on its own as the static compression.
The following table gives it from the sign-off run (extracted, worst of the up and down edges).

| step at vin | tt | slow | fast |
|---|---:|---:|---:|
| 100 mV, compression (%) | 0.47 | 0.35 | 0.69 |
| 200 mV, compression (%) | 1.57 | 3.30 | 1.59 |
| 100 mV, 1% settling (ns) | 109.1 | 108.9 | 109.1 |

A 200 mV step never enters the 1% band about the ideal level in its 500 ns window, so the
step_settle_200m row reads 500 ns at every corner and is listed in signoff/pending. A 100 mV
step settles within 150 ns at the three corners, but at the low supply end its compression
reaches 1.08% at ff, 1.14 V, 0 C, where it never enters the band (500 ns), and at 85 C, 1.14 V
it takes 157.9 ns at tt and 158.9 ns at ff, so step_settle_100m_ends misses too and is listed
with it.

### 4.2 OTA

The OTA's block bench, benches/ota_char.sp, measures one OTA with its inputs and output held at
0.7 V. The following table gives its figures on the drawn OTA, from the model bench of the same
run, which runs ota_char on both OTA cells at each corner.

<!-- OTA figures: generated by python3 -m penlow.datasheet -->
| figure | tt | slow | fast |
|---|---:|---:|---:|
| Gm (uS) | 180.1 | 163.9 | 195.5 |
| third-order coefficient gm3 (uA/V^3) | -192.7 | -230.8 | -229.7 |
| output conductance Go (uS) | 0.4124 | 0.3317 | 0.5616 |
| output capacitance Co (fF) | 35.65 | 35.94 | 35.56 |
| input capacitance Ci (fF) | 30.04 | 29.63 | 30.42 |
| excess delay tau (ps) | 933.3 | 1006 | 892.9 |
| damping OTA Gm (uS) | 186.9 | 170.1 | 202.9 |
| damping OTA tau (ps) | 935.4 | 1008 | 894.8 |
<!-- end of OTA figures -->

### 4.3 Power-down

With en low the bias pulls vbn to vss and its PMOS gates to vdd, and opens its start-up pull-up,
so every tail of the four OTAs and every bias branch stops. out is then left at high impedance.
When en rises, the bias restarts through its own start-up branch. The power-down bench sets n1
and out to either rail by .ic while en is low, in all four combinations, raises en with a 1 ns
edge, and times until
out is within 1% of its settled level and the supply current within 2% of its own. The following
table gives its figures from the sign-off run (extracted). The row on the off current is set at
tt, and the other corners print it.

<!-- power-down figures: generated by python3 -m penlow.datasheet -->
| figure | tt | slow | fast |
|---|---:|---:|---:|
| supply current with en low (nA) | 42.29 | 2.101 | 1548 |
| wake-up, the slowest of the four charge states (us) | 0.3682 | 0.4681 | 0.2986 |
| wake-up with n1 and out at vss (us) | 0.3419 | 0.4071 | 0.2805 |
| wake-up with n1 and out at vdd (us) | 0.3243 | 0.4144 | 0.2986 |
| wake-up with n1 at vss and out at vdd (us) | 0.3682 | 0.4681 | 0.2836 |
| wake-up with n1 at vdd and out at vss (us) | 0.324 | 0.4058 | 0.2659 |
<!-- end of power-down figures -->

## 5. Typical curves

The curves below were drawn by `make datasheet` (penlow/plots.py) from the curves and records
benches run at tt, slow and fast on 2026-12-24, on commit 47371a0's circuit. Each run searched its
own trim code on the extracted core and bias, and chose 44 at tt, 22 at slow and 67 at fast,
the codes that the sign-off run's trim bench chose at the same corners.

The frequency response of the extracted core at each corner's code, with the model at the same
code dashed:

![frequency response](response.png)

The -3 dB frequency of every code of both words on the extracted core. Within each T1 word, T2
runs from 0 to 7 and holds Q:

![f0 per trim code](f0_codes.png)

The output noise density from .noise at each corner's code (extracted core and bias). Integrated
from 1 kHz to 20 MHz it gives 229, 227 and 245 uVrms:

![output noise density](noise.png)

HD3 of a 2 MHz tone against its amplitude, from the model's record, with the hd3 row's point on
the extracted core. The model's cubic is fitted over +/-100 mV at the OTA input, so the shaded
part is extrapolated:

![HD3 against amplitude](hd3_amplitude.png)

Steps of 100 mV and 200 mV with 1 ns edges through the 200 ohm source, on the extracted core:

![step response](step.png)

## 6. Trim procedure

Each node capacitor is a fixed cap_cmim plus switched units: two 3-bit arrays on n1 and one on out,
with units of 1, 2 and 4 times 180 fF on out and twice that on n1. A 1 on a trim pin switches its
units in, so code 0 gives the highest f0 and code 7 the lowest. The -3 dB frequency follows C1,
so T1 sets f0, and T2 moves C2 to hold Q. About the mid code (T1 = T2 = 3) the trim reaches +42%
at code 000 and -28% at code 111 at every corner.

A part is trimmed once, at test, at 1.2 V and 27 C, toward 10.1 MHz, as penlow/held.py does it
with the search of penlow/search.py:

1. Measure the response at every code with abs(T1 - T2) <= 3, 44 codes in all.
2. For each code, take the margins of f0 against 10.1 MHz +/-5%, of peaking against 0.5 dB and
   of the attenuation at 40 MHz against 20 dB, each as a share of its window. The attenuation's
   window is the 4.1 dB that a Butterworth part on target holds over 20 dB.
3. Choose the code whose least margin is largest. Among codes within 0.02 of that margin, the
   stretch row's 0.2 dB of peaking decides, then the lower peaking.

A held code loses f0 from cold to hot and gains it with the supply. 10.1 MHz is the centre of the
window that this drift leaves, because most of it lies above 27 C. The following table gives the
code held at both supply ends and both temperature ends of each process corner with its
passives, from the sign-off run (extracted).

<!-- held trim figures: generated by python3 -m penlow.datasheet -->
| figure | tt | slow | fast |
|---|---:|---:|---:|
| code chosen at 1.2 V and 27 C (T1 tens, T2 units) | 44 | 22 | 64 |
| f0 there (MHz) | 9.789 | 9.784 | 10.27 |
| f0 at 1.14 V, 0 C (MHz) | 9.827 | 9.819 | 10.32 |
| f0 at 1.14 V, 85 C (MHz) | 9.482 | 9.502 | 9.866 |
| f0 at 1.32 V, 0 C (MHz) | 10.01 | 10.01 | 10.51 |
| f0 at 1.32 V, 85 C (MHz) | 9.64 | 9.668 | 10 |
| drift, greatest less least over the trimmed f0 (%) | 5.406 | 5.211 | 6.259 |
<!-- end of held trim figures -->

The 3-bit word lands up to 4.46% from its aim (landing model), and from 3.1% under it to 1.7% over
it in these runs, so a held code leaves 9.5 to 10.5 MHz at tt (9.48 MHz at 1.14 V, 85 C) and at fast (10.51 MHz at 1.32 V, 0 C); slow holds
9.50 MHz, 0.002 MHz inside its limit. At passives against transistors the
held bench was run once outside CI, on scratch copies of signoff/penlow.toml with the corners
slow_passives_fast and fast_passives_slow (extracted): code 67 held 9.87 to 10.35 MHz at
slow_passives_fast (trimmed to 10.14 MHz, drift 4.7%), and code 22 held 9.62 to 10.24 MHz at
fast_passives_slow (trimmed to 10.005 MHz, drift 6.2%). The rows f0_held_low and f0_held_high are listed in
signoff/pending until a fine trim word cuts the landing error. The specification's own rows trim
at each corner's supply and temperature, and the trim bench searches there.

The untrimmed mid-code f0 spreads from 8.86 MHz at slow to 13.03 MHz at fast (trim bench,
extracted), because rppd and cap_cmim each move by 10% at their corners. The landing model
(doc/landing_table.md, `make landing`) puts every part of a wider spread, with the measured Q
errors, within 4.46% of the aim. An on-chip tuning loop is not part of Penlow.

## 7. Layout

The core (four OTAs, both sets of arrays and their switches, the fixed MIMs) is drawn by
layout/penlow_core.tcl in Magic from the kit's device generators and measures 427.6 um by 208.1 um (88975 um2, pex figure penlow_core.area_um2). The four
OTAs stand in one row, drawn alike, g0 beside g2 in the same orientation. In each OTA the pair
and its split tails are common-centroid, the mirrors stand side by side, and the resistors are
cut into equal segments with dummies at the row ends. The arrays' units share one size and each
array has a dummy unit at either end. The extracted wiring puts 126.0 fF on n1 and 120.5 fF on out (every extracted capacitor on
each node), and the
absorption counts it into the fixed MIMs.

![core layout](layout.png)

The bias is drawn by layout/bias.tcl as one row of single-finger units, each in its own guard
ring, over a channel of Metal3 tracks, and measures 242.7 um across, 5784 um2 (pex figure bias.area_um2). The two mirror halves of the core
and of its cascodes are interleaved about the middle of their groups with a dummy at each end,
and R1 sits in the middle of RC's units with a dummy segment at either end. The start-up and
power-down devices stand beside them. Every port leaves on Metal3 at the west edge.

![bias layout](bias_layout.png)

Both layouts pass the kit's DRC, match their schematics in netgen, and hold a substrate tie within
20 um of every N+ area (`signoff run signoff/penlow_core.toml`, `signoff run signoff/bias.toml`
and `python3 -m penlow.rules`).

## 8. Application

The source drives vin and vref from the same 0.7 V level, each through 200 ohm in every bench.
vref is the other input of every OTA and carries no signal. Their common level may lie from 0.65
to 0.75 V. A 100 mV step with 1 ns edges settles to 1% of the ideal step in 109 ns at the three corners. At
their supply and temperature ends it settles within 150 ns except at 1.14 V at tt and ff: 158.9
ns at 85 C, and never within 1% at ff, 0 C (section 4.1). A 200 mV
step settles short (section 4.1).

The ADC's 1 pF sampling capacitor is part of the out node's capacitance, which the absorption
counts into C2. Penlow was designed and simulated with the 1 pF as a fixed capacitor on out. A
sampler that lifts its capacitor off out in its hold phase leaves C2 short by 1 pF during that
phase, which raises f0 and Q, and that case was not simulated. The output sits at 0.7 V, so the
ADC must take the source's common level.

The benches drive the trim pins and en with static 0 or vdd levels through 1 kohm. The supply
takes 0.454 mA at 1.2 V and 27 C. From a 1 us supply ramp the bias settles to 2% within
1.33 us at every corner and at both temperature ends. The output offset (out less vin) has a
sigma of 5.68 mV over 20 mismatch samples at tt, which the ADC sees as a DC level.

## 9. Model

model/penlow_ota.va is the OTA as a behavioural transconductor, compiled by OpenVAF (`make
model`). Its output current is gm v + gm3 v^3 of the differential input v, delayed by one pole of
time constant tau, into Go parallel with Co, and each input carries Ci to vss. The following
table gives its parameters. Go is referred to vout, the level at which the OTA's output carries no
current.

| parameter | unit | meaning | from ota_char |
|---|---|---|---|
| gm | S | small-signal Gm at 100 kHz | gm_us |
| gm3 | A/V^3 | third-order coefficient, fitted over +/-100 mV | gm3 (uA/V^3) |
| go | S | output conductance | go_us |
| co | F | output capacitance | co_ff |
| ci | F | input capacitance of each input | ci_ff |
| tau | s | excess delay, from Gm's phase at 10 MHz | tau_ps |
| vout | V | output level with no output current | 0.7 |

The model bench (penlow/model.py) runs ota_char on both OTA cells at its corner, builds the
model biquad from spice/penlow_core.spice with each OTA turned into the model and the kit's
capacitors and trim arrays kept, and compares its mid-code f0 with the extracted core's. The
wiring that the core adds between its cells (36.1 fF on n1 and 39.1 fF on out at tt) goes in as
capacitance. The wiring inside the OTAs and arrays is already in their own figures. The following
table gives the agreement from the sign-off run.

<!-- model agreement: generated by python3 -m penlow.datasheet -->
| figure | tt | slow | fast |
|---|---:|---:|---:|
| f0 of the model at the mid code (MHz) | 10.72 | 8.84 | 12.99 |
| f0 of the extracted core at the mid code (MHz) | 10.75 | 8.857 | 13.03 |
| model f0 against the extracted core (%) | 0.2408 | 0.1884 | 0.3557 |
<!-- end of model agreement -->

Without the delay pole the model's mid-code f0 fell to 9.74 MHz against the transistors' 10.54
MHz at tt, 7.6% low. That figure comes from a run by hand of the tt model deck with tau = 0 on the
circuit of commit 3e80bff, before the OTA's cascode bias was redrawn; it was not repeated on the
present circuit and is not part of CI.

The model carries the long records: HD3 against amplitude and frequency, two-tone IM3 and an
output spectrum sampled as the ADC samples it, at three corners, in doc/records.md (`make
records`). At the hd3 row's point it reads 0.8 to 1.6 dB better than the extracted core (doc/records.md, section 6), because
it holds no nonlinearity of the OTAs' output stages.
