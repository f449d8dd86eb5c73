# Aldlume column readout channel: datasheet

Aldlume is one column of a low-light CMOS image sensor readout on SKY130: a 4T pixel pair, the
follower's current source, a switched-capacitor column amplifier at gain 64 or 1, and a
single-slope converter whose 10-bit up/down counter does correlated double sampling (CDS) in the
digital domain, with an output latch and a token readout select. You get about one electron a
count at gain 64 and a read noise of about 2 e- rms.

Every figure below names where it comes from: **extracted** (a drawn block's extracted
netlist), **schematic** (one or more blocks of the bench are hand-written SPICE), or **model**
(the Python model of errors and noise, fitted at each corner to block simulations made in the same
run). ngspice has no periodic noise analysis and its devices are silent in a transient, so every
read-noise figure is an estimate from .noise and says so.

## Functions and modes

| Function | What you get |
|---|---|
| Pixel pair | two pixels (A and B) sharing one column contact; thin-oxide PMOS followers in one n-well tied to the column line, so they have no body effect; row select active low; a boost on FD, pulsed with TX by BST, so that a pinned diode with VPIN up to 0.75 V empties into FD |
| Follower current source (col_bias) | 2 uA into the column line; its gates sample VBP while SMP is high and hold it for the rest of the line; CUT cuts the source off the line around the transfer |
| Column amplifier (col_amp = ota + cap_array) | inverting switched-capacitor gain of 64 (G64 high) or 1 (G64 low) from the column line to VAMP, referred to VREF; auto-zeroed while AZ1 is high |
| Comparator | two continuous-time stages, input and reference nodes auto-zeroed while AZ2 is high; decides with its summing node at its auto-zero level in both conversions |
| Counter (col_counter, in col_logic) | counts down through the reset ramp and up through the signal ramp until the synchronised comparator falls; the code is signal minus reset, two's complement, clamped at -512 and 511; 511 (full scale) for a line the eclipse detector flags and for any window that ends with no crossing |
| Eclipse protection (eclipse) | a pixel whose photodiode spills into FD from the reset on reads 511 from 5 fA to 1 nA of spill: as AZ2 opens, the detector flags COL below a replica of the pixel's follower with FD on AGND, or VAMP above COL; a slower spill shows as a reset or signal window with no crossing |
| Output latch and readout (col_logic) | holds a line's code while the next line converts; the column that holds the token puts its code on the shared bus |
| Bias generator (bias_gen) | mirrors a 1 uA reference into VBP, VBPC, VBN, VBNC for every block |

| Mode | Setting | Use |
|---|---|---|
| Gain 64 | G64 high | low light: about 1.15 e- a count at 3 mV a count (1.15 to 1.24 over the corners; model) |
| Gain 1 | G64 low | bright scenes: about 74 e- a count; CG1 (459 fF) loads VAMP for the loop's phase margin; the pixel stays within 2 % of linear only to about 500 e- (about 5 counts), and FD reaches R9's bound at about 4100 e- (tt) with 14 % compression (pixel_fullwell, extracted) |
| Line's ramps | 64-count reset ramp, 256-count signal ramp, 3 mV a count | the specification's conversion; codes 0 to about 237 above dark at gain 64 (229 at ss_hot, where the amplifier's top compresses; model); a saturated line reads 511 |
| Full 10-bit range | a 512-count signal ramp at 1.5 mV a count | every positive code of the counter; INL within 1 count up to code 401 (tt), 422 (ss_cold), 412 (ss_hot), 390 (ff_hot), where the amplifier's top compresses the last codes; recorded on the model only (doc/model_records.md, Linearity) |

## Ports

| Block | Port | Direction | Level, range | What it is |
|---|---|---|---|---|
| pixel_pair | COL | out | 0.72 to 1.08 V at the dark level (0.94 V at tt) | the column line (follower sources through the row selects); also the n-well |
| | PDA, PDB | in | a pinned diode, VPIN at most 0.75 V | the photodiodes (TX's source; drawn as TX's source diffusion, 0.1218 um^2) |
| | TXA, TXB | in | -0.3 V off, AVDD on | transfer gates |
| | RSTA, RSTB | in | -0.3 V off, AVDD on | reset gates |
| | RSA_N, RSB_N | in | -0.3 V on, the filtered off rail off | row selects, active low |
| | BSTA, BSTB | in | -0.3 V off, AVDD around TX (20 ns before it rises to 10 ns after it falls) | FD's boost |
| | VRST | in | 0.07 V | reset level of FD (FD reads at about 0.025 V after RST falls) |
| | AGND | supply | 0 V | followers' drains, substrate |
| col_bias | COL | out | 1.92 to 2.13 uA | source into the column line |
| | VBP, VBPC | in | from bias_gen | VBP sampled; VBPC not used |
| | SMP | in | AVDD: sample | samples VBP onto the held gates |
| | CUT | in | AVDD: cut | opens the source off the column line |
| | AVDD, AGND | supply | 1.62 to 1.98 V | |
| bias_gen | IREF | in | 1 uA from 200 Mohm or more | the reference current |
| | VBP, VBPC, VBN, VBNC | out | | 1 uA a unit device (bias rows) |
| | AVDD, AGND | supply | | |
| col_amp | VIN | in | the column line | through 64 Cu |
| | OUT (VAMP) | out | 0.50 to 1.25 V | the amplifier's output |
| | VREF | in | 0.55 V from 500 ohm or less | reference; parks the unused feedback units |
| | AZ1 | in | AVDD: auto-zero | closes OUT to INN |
| | G64 | in | AVDD: gain 64 | |
| | VBP, VBPC, VBN, VBNC | in | from bias_gen | VBN not used |
| | AVDD, AGND | supply | | |
| comparator | VAMP | in | 0.50 to 1.25 V | the amplifier's output |
| | RAMP | in | 45 mV above its auto-zero level at each ramp's start, falling 3 mV a count | from a buffer of 1 kohm or less |
| | AZ2 | in | AVDD: auto-zero | |
| | CMP | out | DVDD levels | high while the ramp is above the crossing |
| | VBP, VBN | in | from bias_gen | |
| | AVDD, AGND, DVDD, DGND | supply | | |
| eclipse | COL | in | the column line | against REF, the replica's level |
| | VAMP | in | the amplifier's output | against COL |
| | AZ2 | in | AVDD: the latch follows | holds from AZ2's fall to the next line |
| | ECL | out | DVDD levels, high: eclipse | to col_logic's `ecl` |
| | VBP, VBN | in | from bias_gen | one unit each, 2 uA from AVDD in all (3.6 uW at tt) |
| | AVDD, AGND, DVDD, DGND | supply | | |

The logic's ports (col_logic) are in the section on the column logic.

## Line timing

One line takes 12 us (1200 periods of the 100 MHz column clock). The bench's timing generator
is benches/inc/line_timing.inc.

| t (us) | Event | Why |
|---|---|---|
| 0.00 to 11.90 | RS on (row select) | |
| 0.01 to 0.05 | counter reset (rst_n low) | |
| 0.00 to 1.90 | SMP high: col_bias samples VBP | opens 0.5 us before AZ1, so the line settles from the switch's charge |
| 0.00 to 2.40 | AZ1 closed | 2.1 us after RST falls: the column line (5.1 pF, tau 0.34 us at ss_hot) has settled to within a count |
| 0.00 to 3.40 | AZ2 closed | 1 us after AZ1 opens: AZ2 stores most of AZ1's step |
| 11.93 (line before) to 0.30 | RST high: FD reset | from the row change, while RS is off, so that the line starts settling early |
| 4.40 to 5.04 | reset ramp, 64 counts; counter counts down | |
| 5.18 to 5.32, 11.92 to 11.995 | CUT high | the source cannot slew the line while TX and the boost lift FD, nor while RS is off at the row change |
| 5.18 to 5.32 | BST high (rises 5.18 to 5.19, falls 5.31 to 5.32) | FD lies above the diode while TX conducts |
| 5.20 to 5.30 | TX high: transfer | 0.1 us |
| 7.90 to 10.46 | signal ramp, 256 counts; counter counts up | 2.6 us after TX: the amplifier has settled to within a count |
| 10.5 to 12.0 | code held, loaded into the output latch | |

The column clock runs only during the two ramps (320 of 1200 periods), which keeps the counter's
power within its budget.

## Conditions of use

| Item | Condition |
|---|---|
| AVDD, DVDD | 1.62 to 1.98 V, separate pins and grounds (AGND, DGND) |
| Temperature | -20 to 85 C |
| IREF | 1 uA into bias_gen's IREF, from a source of 200 Mohm or more |
| VREF | 0.55 V from a buffer of 500 ohm or less, with 10 pF at the column; quiet: its ripple reaches VAMP with the amplifier's noise gain, as a signal on the column line would, and every rejection figure is measured with a quiet VREF |
| VRST | 0.07 V; TX, RST and BST low at -0.3 V, high at AVDD; the row select's on level -0.3 V |
| Photodiode | a pinned diode at TX's source with VPIN at most 0.75 V (row vpin_max: the highest VPIN from which a 200 e- packet leaves at most 1 e- behind) |
| Row-select off rail | the chip's rail for the off row-select gates of a column, at or near AVDD in DC, with AVDD's ripple at 1 MHz attenuated by **at least 30 dB** (the benches use two RC sections, about 56 dB). Supply rejection at tt against that attenuation (tools/rail_sweep.sh; pixel pair, OTA and array extracted): 47.4 dB with a quiet rail, 44.6 dB at 40 dB, 39.8 dB at 30 dB, 32.0 dB at 20 dB (below the 34 dB limit), 12.9 dB with the gates on AVDD itself |
| RAMP | 3 mV a count (0.3 V/us), 45 mV above its auto-zero level at each ramp's start, from 1 kohm or less |
| Column clock | 100 MHz, only during the two ramps |
| Column line | up to 240 pixel pairs (480 rows) and 0.3 pF of wire, as benched |

## Integration

What you need to place the column and its pixels on a chip. Currents are from the power bench at
tt (1.8 V, 27 C; pixel pair, OTA and array extracted, the rest schematics); sizes are as drawn.

| Item | Value |
|---|---|
| pixel_pair (drawn) | 4.70 x 9.66 um: two pixels of one column, each with TX, FD, boost and reset in a strip down the pair |
| ota (drawn) | 48.6 x 30.8 um |
| cap_array (drawn) | 82.9 x 108.0 um |
| col_logic (stock flow) | die 55.6 x 55.6 um, 1518 um^2 of cells |
| Schematics, not drawn yet | col_bias, bias_gen, the comparator, the eclipse detector |
| The column as drawn today | the drawn leaves side by side, not a strip: its width is cap_array's 82.9 um, one readout per 12.75 pixel columns at a 6.5 um pitch; the strip at 13 um is the next step |
| The level to place | spice/column.sp, subcircuit `column`: col_bias, col_amp, the comparator and the eclipse detector; bias_gen apart |
| bias_gen and IREF | one a column, as benched: each column mirrors its own 1 uA IREF (10.8 uW of the column's power) |
| RAMP | auto-zero level 1.0 V; 45 mV above it at each ramp's start, falling 3 mV a count, from 1 kohm or less |
| Row lines (RS, RST, TX, BST) | 5 kohm drivers, 10 ns edges; low -0.3 V (RS's on level), high AVDD |
| Column controls (SMP, CUT, AZ1, AZ2, G64) | 2 kohm drivers, 5 ns edges, AGND to AVDD |
| Counter inputs (clk, en, up, rst_n) | 200 ohm drivers, 0.2 ns clock edges, DGND to DVDD |
| Current from AVDD | 33.7 uA a column (power bench, avdd_ua) |
| Current from DVDD | 4.5 uA a column, the counter's cells and the comparator's output stage (power bench, dvdd_ua) |
| Current from the -0.3 V rail | 1.8 nA a column: the row lines' falls onto it and the off levels (power bench, low_rail_na) |
| Full well, gain 64 | the 256-count signal ramp: about 237 counts above dark, about 270 e- at tt (model) |
| Full well, gain 1 | within 2 % of linear to about 500 e- (5 counts); FD reaches -0.15 V (R9) at about 4100 e- at tt (pixel_fullwell, extracted) |
| Photodiode | a pinned diode at TX's source with VPIN at most 0.75 V |

## Figures

<!-- results begin -->
<!-- generated by tools/results_table.py from signoff's spec/values.csv; do not edit -->
Figures from the sign-off run of commit 47c30fc on 2026-12-21 (signoff run on each configuration in signoff/). Least and greatest are over the corners (tt; ss_cold: ss, 1.62 V, -20 C; ss_hot: ss, 1.62 V, 85 C; ff_hot: ff, 1.98 V, 85 C), typical is tt. "From" is signoff's word for the netlist: "extracted" where every block of the bench is its extracted layout, "schematic" where one or more is a schematic. In the first configuration's rows the drawn blocks (pixel_pair, ota, cap_array) are extracted and the others (col_bias, bias_gen, the eclipse detector, the comparator) schematics; the rows named after a block judge that block extracted with the rest as schematics.

| Row | What | Limit | Least | Typical | Greatest | Unit | Status | From |
|---|---|---|---|---|---|---|---|---|
| cg | Conversion gain at the follower output (extracted once drawn) | at least 35 | 37.71 | 41.28 | 41.28 | uV/e- | met | schematic |
| read_noise | Read noise at gain 64 with CDS, estimated from .noise weighted by the CDS transfer of the two ramps | at most 6 | 1.825 | 2.068 | 2.563 | e- rms | met | schematic |
| psrr | Rejection from the analog supply at 1 MHz, referred to the sense node | at least 34 | 46.57 | 47.88 | 47.88 | dB | met | schematic |
| conversion | 200 e- at gain 64, 64-count reset and 256-count signal ramps at 3 mV/count: code above the dark line against 200 CG G / 3 mV | at most 3 | 0.1473 | 0.1473 | 1.073 | % | met | schematic |
| conversion_tt | Main function at typical: 200 e- at gain 64, code above the dark line within 3% of prediction | at most 3 | 0.1473 | 0.1473 | 0.1473 | % | met | schematic |
| gain_mismatch | Column gain mismatch at gain 64 before trim, capacitors included (sigma/mean; 0.005 is 0.5%) | at most 0.005, (sigma/mean, 30 samples) | 0.002307 | 0.002307 | 0.002307 |  | met | schematic |
| pm_gain1 | OTA phase margin at gain 1 (extracted once drawn) | at least 60 | 75.05 | 77.22 | 77.99 | deg | met | schematic |
| power | Column power, counter included, at typical, 1.8 V, 27 C | at most 120 | 68.72 | 68.72 | 68.72 | uW | met | schematic |
| model_agreement | Model read noise against the transistors' .noise estimate at the same corner | at most 15 | 0.05079 | 0.2096 | 1.75 | % | met | model (its block runs: schematic) |
| counter_bench | Counter self-checking bench: failed checks | at most 0 | 0 | 0 | 0 |  | met | configured |
| counter_reset | Counter reset test in Icarus: output bits unknown after reset | at most 0 | 0 | 0 | 0 |  | met | configured |
| counter_route | Counter routed with the stock flow: router violations | at most 0 | 0 | 0 | 0 |  | met | configured |
| counter_setup | Counter worst setup slack at 100 MHz, slow and fast corners, 5% derate | at least 0 | 1.16 | 1.16 | 1.16 | ns | met | configured |
| counter_hold | Counter worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1779 | 0.1779 | 0.1779 | ns | met | configured |
| read_noise_stretch | Read noise stretch goal | at most 3 | 1.825 | 2.068 | 2.563 | e- rms | met (stretch) | schematic |
| psrr_stretch | Supply rejection stretch goal | at least 40 | 46.57 | 47.88 | 47.88 | dB | met (stretch) | schematic |
| bias_unit_n | bias_gen: a unit NMOS sink on VBN carries 1 uA (the blocks' bias contract) | at least 0.9, at most 1.1 | 0.9588 | 0.9664 | 0.9744 | uA | met | schematic |
| bias_unit_p | bias_gen: a unit PMOS source on VBP carries 1 uA (the blocks' bias contract) | at least 0.9, at most 1.1 | 0.9345 | 0.9588 | 0.9659 | uA | met | schematic |
| bias_cascode_n | bias_gen: VBNC leaves a unit sink at least 150 mV | at least 150 | 267.5 | 282.5 | 316.9 | mV | met | schematic |
| bias_cascode_p | bias_gen: VBPC leaves a unit source at least 150 mV | at least 150 | 181.3 | 190.4 | 214 | mV | met | schematic |
| cg_window | Conversion gain at most 45 uV/e-, so that 200 e- at gain 64 stays inside VAMP's window (architecture, signal ranges; design review R8, W1) | at most 45 | 37.71 | 41.28 | 41.28 | uV/e- | met | schematic |
| cg_agree | A 200 e- packet's conversion gain through TX against the small-signal one at FD that refers read noise: one conversion gain (design review W1) | at most 3 | 1.754 | 1.754 | 2.631 | % | met | schematic |
| vpin_max | The highest pinning voltage from which a 200 e- packet leaves at most 1 e- in the diode; the datasheet states VPIN at most this (design review W2, M3) | at least 0.75 | 0.7719 | 0.9301 | 1.095 | V | met | schematic |
| colbias_headroom | col_bias keeps at least 0.2 V across it (design review R1) | at least 0.2 | 0.6324 | 0.9523 | 1.304 | V | met | schematic |
| dark_pedestal | Dark pedestal at COL in counts of 3 mV / 64 (design review R9, R11) | at most 10 | 1.376 | 1.376 | 8.156 | counts | met | schematic |
| gain64 | Column gain at gain 64 from a settled small step on its own amplifier, within 5% of 64 (second review, case 1) | at least 60.8, at most 67.2 | 62.24 | 62.25 | 62.93 |  | met | schematic |
| gain1 | Column gain at gain 1 from a settled step on its own amplifier, within 5% of 1 (second review, case 1) | at least 0.95, at most 1.05 | 0.9949 | 0.9956 | 0.9964 |  | met | schematic |
| conversion_20e | A 20 e- packet, judged to a fraction of a count from CMP's edges, within 3% of P / 10 (second review, case 3; design review V2) | at most 3 | 3.226 | 9.68 | 14.66 | % | missed (pending) | schematic |
| fine_check | Each line's code from CMP's edges within a count and a half of the counter's code: the fine reads that judge the 20 e- line are right | at most 1.5 | 0.556 | 0.681 | 0.881 | counts | met | schematic |
| dark_code | Dark code, the black level of a line converted with the same timing (design review R4, R9, R11) | at least -10, at most 10 | 2 | 3 | 11 | counts | missed (pending) | schematic |
| vamp_window | VAMP's highest value on the 200 e- line stays inside its window (design review R8) | at most 1.25 | 1.109 | 1.111 | 1.123 | V | met | schematic |
| noise_hold | Read noise moves less than 2% when the holding switches' resistance changes tenfold (design review R5) | at most 2 | 0.5043 | 1.232 | 1.232 | % | met | schematic |
| psrr_hold | Supply rejection moves less than 2% when the holding switches' resistance changes tenfold (design review R5) | at most 2 | 0.04394 | 0.07596 | 0.2899 | % | met | schematic |
| sf_sizing | The follower's 1/f noise from model/sf_sizing.py against the chain's own follower 1/f share (design review V3) | at most 15 | 11.62 | 11.62 | 11.62 | % | met | schematic |
| pm_az | Phase margin of the auto-zero loop, the OTA in unity feedback through AZ1 at gain 64 and gain 1 (design review V1) | at least 60 | 67.68 | 70.11 | 70.11 | deg | met | schematic |
| ota_top | Top of the amplifier's output range at gain 64, within 1% of its gain at 0.55 V (design review R8) | at least 1.25 | 1.258 | 1.466 | 1.625 | V | met | schematic |
| ota_bottom | Bottom of the amplifier's output range at gain 64 (design review R8) | at most 0.5 | 0.4338 | 0.4468 | 0.485 | V | met | schematic |
| noise_gain | Noise gain of the amplifier at gain 64 (design review R6) | at most 70 | 64.11 | 64.56 | 64.74 |  | met | schematic |
| model_code | The model's 200 e- code from its large-signal chain (FD's charge, the follower, the amplifier's settled steps, the comparator's ramp weight and delays) within 3% of 200 CG G / 3 mV from its small-signal CG and G | at most 3 | 0.4404 | 0.9487 | 0.9487 | % | met | model (its block runs: schematic) |
| eclipse_full_scale | A saturated pixel spilling into FD from the reset on, at 5 fA, 1 pA, 10 pA, 100 pA and 1 nA, and one without spill, reads full scale (511): the worst shortfall over the six lines (design review W4, M4) | at most 1 | 0 | 0 | 0 | counts | met | schematic |
| eclipse_margin | The eclipse detector's reference lies at least 80 mV from the column line of a dark reset and of a pixel spilling 1 nA as AZ2 opens, six times the mismatch sigma of the pixel's follower, the replica and the pair (design review W4, M4) | at least 80 | 109.9 | 124.1 | 124.1 | mV | met | schematic |
| cg (pixel_pair) | Conversion gain at the follower output, extracted | at least 35 | 37.71 | 41.28 | 41.28 | uV/e- | met | extracted |
| pm_gain1 (ota) | OTA phase margin at gain 1, extracted | at least 60 | 72.43 | 75.17 | 76.3 | deg | met | extracted |
| gain_mismatch (cap_array) | Column gain mismatch at gain 64 before trim, capacitors included, extracted (sigma/mean; 0.005 is 0.5%) | at most 0.005, (sigma/mean, 30 samples) | 0.002273 | 0.002273 | 0.002273 |  | met | extracted |
<!-- results end -->

## Figures of the model at each corner

<!-- model begin -->
<!-- generated by model/records.py (make model-records); do not edit -->
From the model bench of the sign-off run in build/signoff/aldlume/spec/model at commit 47c30fc; every figure is the model's, over the corners tt, ss_cold, ss_hot, ff_hot.

| Figure | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| Read noise, .noise composed from the blocks | 1.826 | 2.072 | 2.537 | e- rms |
| Read noise of coded dark frames (quantisation and dark-current shot noise in) | 1.882 | 2.132 | 4.052 | e- rms |
| Agreement with the whole chain's .noise (row model_agreement) | 0.05079 | 0.2096 | 1.75 | % |
| Conversion gain at the column line, small signal at FD's readout level: every e- figure's | 38.81 | 42.01 | 42.01 | uV/e- |
| A transferred 200 e- packet's CG (pixel_cg) against it | 1.735 | 1.735 | 2.768 | % |
| Conversion gain from the photon transfer curve | 38.53 | 41.68 | 42.31 | uV/e- |
| Electrons a count at gain 64, 3 mV a count | 1.146 | 1.152 | 1.241 | e- |
| The model's 200 e- code above dark (before quantisation) | 160.5 | 171.9 | 173.1 | counts |
| Column gain at gain 64, small signal | 61.5 | 61.97 | 62.35 |  |
| 200 e- code against 200 CG G / 3 mV (row model_code) | 0.4404 | 0.9487 | 0.9487 | % |
| DNL, gain 64, 3 mV, whole window | 0.01356 | 0.01356 | 0.1269 | counts |
| INL, gain 64, 3 mV, whole window | 0.6967 | 0.7333 | 1.56 | counts |
| INL, gain 1, 3 mV, whole window | 0.01914 | 0.02748 | 0.04928 | counts |
| Last code of the window, gain 64, 1.5 mV | 493 | 493 | 493 | code |
| INL, gain 64, 1.5 mV, whole window (compression in) | 1.594 | 1.594 | 6.721 | counts |
| Last usable code, gain 64, 1.5 mV (INL within 1 count) | 390 | 401 | 422 | code |
| INL, gain 64, 1.5 mV, over the usable codes | 0.9916 | 0.9985 | 0.9994 | counts |
| Comparator delay | 21.78 | 22.73 | 24.86 | ns |
| Comparator delay, signal minus reset conversion | 0.0235 | 0.0596 | 0.0612 | counts |
| Rejection from AVDD at 1 MHz, referred to FD | 47.1 | 48.66 | 48.66 | dB |
| Column gain mismatch, 10 seeds | 0.1594 | 0.188 | 0.345 | % |
| Pixel CG mismatch, 10 seeds | 0.375 | 0.4314 | 0.4885 | % |
| Pixel offset after CDS (dark pedestal spread), 10 seeds | 0.1127 | 0.1646 | 0.2958 | counts |
| Dark electrons over the CDS interval (FD's leakage) | 0.001849 | 0.02509 | 10.07 | e- |
<!-- model end -->

The model's records (linearity of every code at each corner, the read-noise histogram, the photon
transfer curve) are in doc/model_records.md, with its tables per corner. Its read noise
composes three block simulations: the pixel's follower on its column line (pixel pair, col_bias,
bias_gen, column load, with the amplifier and comparator as its load), the amplifier at gain 64
(with the front end's admittance at its input and the comparator as its load) and the comparator's
first stage; the whole chain's .noise run at the same corner is the reference.

## Curves

Each is made by tools/datasheet_plots.py (`make datasheet-plots`) from the run's values and the
model's records.

| Curve | File | From |
|---|---|---|
| Read-noise spectrum at tt referred to FD, by block, with the whole chain's; block shares after CDS at each corner | ![spectrum](read_noise_spectrum.png) | model; the chain's curve is the transistors' .noise |
| DNL and INL at tt, gain 64 and gain 1 | ![linearity](linearity.png) | model |
| Photon transfer curve at tt | ![ptc](ptc.png) | model frames, measured by model/ptc.py |
| Codes of one pixel over 100000 frames at tt, dark and 20 e- | ![histogram](histogram.png) | model |
| OTA phase margin at gain 1 and of the auto-zero loop across the corners | ![pm](phase_margin.png) | extracted OTA and array, schematic bias |
| Layouts | ![pixel pair](pixel_pair_layout.png) ![ota](ota_layout.png) ![cap array](cap_array_layout.png) ![col_logic](col_logic_layout.png) | layout/*.tcl (Magic); col_logic from the stock flow (make counter-flow-png) |

## The column logic (col_logic)

col_logic (rtl/col_logic.sv, synthesisable SystemVerilog) holds the counter, a 10-bit held code
and a one-flop read token. During each ramp the counter counts down, then up, until the
synchronised comparator falls, so each line leaves signal minus reset in two's complement. At
the line's end, with the column clock stopped, the rising edge of `load` copies the count into
the held code. You then clear the counter with `clr_n` before the next reset ramp; the held code
stays while the next line converts.

You read a row by putting a one-cycle pulse on column 0's `tok_in`. The `rclk` edge that samples
it selects column 0, and each later edge passes the token one column on. While a column holds
the token its `dout` carries its held code, otherwise 0; you OR all columns' `dout` and sample
the result at the next `rclk` edge. The last column's `tok_out` tells you that the row is done.
The bus is a gated output that the chip ORs, not a three-state bus: the stock flow maps no
three-state driver for sky130_fd_sc_hd.

| Port | Dir | Width | Timed by | Function |
|---|---|---|---|---|
| clk | in | 1 | | column clock, 100 MHz, only during the two ramps |
| rst_n | in | 1 | async | resets the counter, the held code and the token; active low; release it with the clocks stopped |
| clr_n | in | 1 | async | clears the counter only; low once a line before the reset ramp (the line timing's counter reset, 0.01 to 0.05 us) |
| cmp | in | 1 | async | the comparator's output, through a two-flop synchroniser (two edges of latency in both windows; cancels in CDS) |
| up | in | 1 | clk | 0: reset ramp, count down; 1: signal ramp, count up |
| en | in | 1 | clk | count window |
| ecl | in | 1 | still while clk runs | the eclipse detector's ECL, read at the reset window's edges; high forces the line's code to 511 |
| load | in | 1 | own edge | its rising edge copies the count into the held code, at the line's end with clk stopped |
| rclk | in | 1 | | read clock shared by the columns, 100 MHz |
| tok_in | in | 1 | rclk | token from the previous column; on column 0, the chip's one-cycle start pulse |
| tok_out | out | 1 | rclk | token to the next column; from the last column, row done |
| dout[9:0] | out | 10 | rclk | the held code while the column holds the token, else 0 |

| Parameter | Condition | Value | Source |
|---|---|---|---|
| clk, rclk | | 100 MHz | flow/col_logic/constraint.sdc |
| Setup slack, worst | slow (ss, -40 C, 1.60 V), rclk to tok_out, 5% derate | 1.195 ns | counter_flow, routed layout (flow's extraction) |
| Setup slack | fast (ff, -40 C, 1.95 V) | 2.302 ns | counter_flow |
| Hold slack, worst | fast, tok_in to the token flop | 0.179 ns | counter_flow |
| Hold slack | slow | 0.467 ns | counter_flow |
| Counter's setup slack | slow | 3.55 ns | counter_flow |
| rclk to dout | slow | 1.68 ns | counter_flow |
| Router violations | | 0 | counter_flow |
| Cells, area | routed | 127 cells (26 flip-flops) and 31 taps, 1518 um^2, die 55.6 x 55.6 um | the flow's reports |
| Clock energy | token flop; held code | 47 fJ an rclk cycle; 0.47 pJ a line | the kit's Liberty, an estimate, not a run |

The power bench (row power) simulates the counter's cells alone; the held code and the token add
about 0.04 uW and, with rclk running all line, 4.7 uW (the Liberty estimate above), which the
run does not include. The flow's figures are from the run named in the Figures section
(rows counter_route, counter_setup, counter_hold); the table above gives the corners and paths
from that same flow run's reports.

## Measuring conversion gain with the photon transfer curve

model/ptc.py measures conversion gain from frame files, one npz file an exposure (model/frames.py:
codes, the exposure in electrons, the corner, one count referred to the column line in uV, the
highest code, the seed). For each exposure it takes the mean code less the dark exposure's, and
the temporal variance from differences of frame pairs, which removes each pixel's fixed offset
and gain. It fits variance = signal / K + sigma_0^2 by weighted least squares: K is electrons a
count, CG = (one count at the column line) / K, and the read noise is the dark exposure's
temporal noise times K, quantisation included.

| Command or figure | What it does |
|---|---|
| `python3 model/ptc.py FILE_OR_FOLDER... [--plot PNG]` | measures K, CG and read noise from frame files; exit 1 with one `Error: ptc: ...` line on a bad input |
| `ptc.e_per_count`, `ptc.e_per_count_sigma` | K in e- a count, and its 1-sigma fit uncertainty |
| `ptc.cg_uv_per_e`, `ptc.cg_uv_per_e_sigma` | conversion gain at the column line in uV/e-, and its uncertainty |
| `ptc.read_noise_e`, `ptc.read_noise_e_sigma` | dark temporal noise times K, e- rms, quantisation included |
| `ptc.fit_chi2_per_dof` | fit quality; above 1, the uncertainties are scaled up by its square root |
| `ptc.exposures_used`, `ptc.exposures_clipped` | exposures in the fit (dark included); those left out for a code at or above the highest code |
| `make model-records` | writes the model's frames at each corner (build/records/CORNER/frames/) and measures them |

The model's frames carry Poisson light and dark current, the model's temporal noise, each pixel's
gain and offset from the model's mismatch runs, and integer codes. doc/model_records.md gives the
measured CG against the model's own at each corner.

### Notes on the figures

- Read noise is an estimate from .noise (the chain's deck, weighted by the CDS transfer of the two
  ramps), referred to FD by the chain's own gain for a charge at FD, the small-signal CG at FD's
  readout level. A packet moved through TX reads within 3 % of that CG at every corner (pixel_cg,
  row cg_agree), and every figure in electrons here, the model's included, uses the one CG.
- The model's coded read noise includes FD's dark current over the CDS interval, whose shot noise
  takes coded frames above the 3 e- stretch at 85 C (the model's table above); the stretch judges
  the .noise estimate, as the specification states it.
- The psrr rows use the benches' row-select off rail (two RC sections, about 56 dB at 1 MHz). At
  the least attenuation that the conditions of use allow, 30 dB, rejection is 39.8 dB at tt
  (tools/rail_sweep.sh), so the 34 dB limit holds and the 40 dB stretch is not met.
- The dark code at 85 C is over its 10-count row: 11 counts at ss_hot and at ff_hot (3 at tt, 2 at
  ss_cold) in the channel bench, most of it FD's dark current between the reset and signal
  crossings (pixel_cg: 8.2 counts in 2.4 us at ss_hot). A sensor takes it out with its dark rows;
  it is listed in signoff/pending.
- The 20 e- line (row conversion_20e) reads 1.2 to 2.5 counts below P / 10 (3.2 to 14.7 %): the
  channel bench leaves about a count of numerical error a line in FD's charge, and copies of
  pixel_cg at tight tolerances read a 20 e- packet as 19.1 to 19.4 e- at tt (not a row). It is
  listed in signoff/pending (design notes, pixel pair).
- The model's 200 e- code against the channel bench's is the row model_code, at every corner.
- The model's agreement with the chain is a check of the composition of its block runs: both
  sides use the kit's device models. In the spectrum the chain's curve lies above the model's
  below about 1 kHz: the chain holds its open nodes by switches in weak conduction, the model by
  noiseless resistors, and the CDS weighting there is below 5e-4.
- The figures of col_logic come from the flow run of the counter_flow bench; the layout picture
  is from that flow's GDS.

## What was not run

- Eclipse protection: the eclipse bench at ss_cold is outside its rows' corners (run once, see
  the design notes); gain 1 with a spill; spill rates between the five; mismatch of the detector
  in a transient (its threshold's sigma, about 13 mV, is from DC mismatch runs of the devices); the
  read_noise and psrr benches (chain_ac.sp) do not hold the detector yet: a copy with it moves
  read noise by -0.2 to -0.7 % and rejection by -0.09 to -0.14 dB at the four corners (design
  notes, Eclipse protection).
- Mismatch beyond the gain_mismatch row (30 seeds at tt) and the model's ten seeds a corner (the
  amplifier's gain, the pixel's CG and dark pedestal): no mismatch run of the comparator's delay,
  the OTA's offset or the channel's transient.
- Density checks of the drawn blocks (their antenna ratios are checked by layout/antenna.py, as
  signoff runs no antenna rules); DRC of col_logic's GDS outside the flow; the
  flow's own LVS (it fails as installed); a gate-level simulation of the flow's final netlist (the
  benches run the RTL and the project's own synthesised cells).
- The power bench with col_logic's held code and token: its row simulates the counter's cells;
  the rest is a Liberty estimate (see the column logic).
- Corners beyond the four, except the crossings of tools/crossed.sh, whose results are in the
  design notes (at ff, 1.98 V, 85 C with resistors and capacitors high, the amplifier's output
  range ends at 0.508 V, above ota_bottom's 0.50 V).
- Noise of the clocked parts as sampled noise: ngspice has no periodic noise analysis, so kTC
  sampled on the capacitors is not in the read-noise figure (CDS cancels what is sampled once a
  line: AZ1 and AZ2 open before the reset conversion).
- The ramp generator and the column clock: the benches' and the model's are ideal sources behind
  their stated impedances.
