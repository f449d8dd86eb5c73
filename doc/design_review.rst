Aldlume design review table
===========================

This is the project's one review table: every finding of the three reviews, its failing case,
the fix, and the run that covers it. The architecture's review (R1 to R11) and the second review
of the plan (cases 1 to 3) were made by reading, before circuits existed; the review of the landed
circuit (V1 to V7) ran single benches on the first landing. Unless a row says otherwise, figures
are from the sign-off run of commit 2ccc941 on 2026-12-20 (``signoff run`` on each configuration
in signoff/; no circuit changed since the run of commit 74584ff, and every figure here reads the
same in both), at the four corners tt; ss_cold (ss, 1.62 V, -20 C); ss_hot (ss, 1.62 V, 85 C);
ff_hot (ff, 1.98 V, 85 C). In that run the pixel pair, the OTA and the capacitor array are their
extracted layouts, and col_bias, bias_gen and the comparator are schematics (not drawn yet).
A finding that is still open says so, and stands in signoff/pending.

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - ID
     - Failing case
     - Fix
     - Run that covers it
     - Result
   * - R1
     - Follower headroom: with FD reset at 0.45 V, COL sits above the 1.62 V supply at ss_cold
       and the follower current collapses.
     - VRST 0.12 V; col_bias keeps at least 0.2 V; the headroom bound joins the follower sizing
       (now 1.5/0.18 um, V_SG 0.95 V at ss, -20 C).
     - pixel_cg: colbias_vsd_v, i_sf_ua (row colbias_headroom, at least 0.2 V).
     - Closed: 0.60 V and 1.93 uA at ss_cold; 0.60 to 1.27 V over the corners.
   * - R2
     - OTA input headroom: a regular pfet pair at INP = 0.45 V leaves the tail no room at 1.62 V.
     - pfet_01v8_lvt pair, VREF 0.55 V.
     - ota_stb: tail_vsd_v.
     - Closed: 0.37 V at ss_cold, 0.55 to 1.07 V at the others.
   * - R3
     - COL settling: AZ1 opened with reset kick still to come; the reset ramp never crosses.
     - 12 us line, AZ1 2.0 us after RST falls, SMP 0.5 us before AZ1.
     - channel: col_drift_counts, COL's move from AZ1 opening to the dark line's reset crossing.
     - Settled at tt and ss_cold: 0.46 and 0.61 counts. Open at 85 C: 4.93 counts at ss_hot,
       2.51 at ff_hot. FD's leakage (the dark current, which the dark line's code takes out; dark
       code at most 6 counts) accounts for about 2.1 and 2.0 counts of these (the model bench's
       front-end run, leakage at FD's operating point over the same 2.05 us); about 2.9 counts
       at ss_hot are not yet explained. Listed in signoff/pending. The unexplained part was
       found and mended (W10); with the boost on FD, the sign-off run of commit 47c30fc gives 6.37 counts at ss_hot and
       5.04 at ff_hot (0.15 at tt, 0.21 at ss_cold), FD's dark current.
   * - R4
     - AZ2 opened 0.1 us after AZ1 and stored only part of AZ1's step.
     - AZ2 1 us after AZ1, the reset ramp 1 us after AZ2; a dummy switch on INN.
     - channel: az1_step_mv, code_dark; gain_mismatch: az1_step_mv.
     - Closed: AZ1 step -1.4 to 6.7 mV (budget 20); dark code 0 to 6 counts (row dark_code, 10).
       With the boost on FD the dark code is 11 counts at 85 C (R9).
   * - R5
     - .noise and .ac need an operating point, and with AZ1, AZ2 and RST open INN, X, Y and FD
       hang on gmin.
     - Those nodes held by their own switches in weak conduction (FD 300, X 100, INN 30,
       col_bias's gates 10 Gohm; CDS weighting at the poles at most 3.5e-5); operating point
       printed; a second pass with each resistance changed tenfold in the direction its node can
       bear; logic derived from held pins set as during the ramps.
     - read_noise and psrr: r_*_gohm, vamp_op_v, inn_minus_vref_mv (rows noise_hold and
       psrr_hold, at most 2 %).
     - Closed: noise moves 0.36 to 1.08 %, rejection 0.03 to 0.42 %; INN - VREF 0.03 to 0.04 mV.
   * - R6
     - The 63 unused feedback units, parked on VREF, load INN: noise gain about 130.
     - Unused units with both plates on VREF behind off switches.
     - read_noise: noise_gain (row noise_gain, at most 70) and each block's share.
     - Closed: 64.1 to 64.7. Shares at tt: pixel_pair 1.22, OTA 1.07, col_bias 0.83,
       comparator 0.38, bias_gen 0.19 e-.
   * - R7
     - A counter clocked all line long costs 56 uW; a 10-bit shift stage in every column would add
       about 100 uW.
     - The clock runs only in the two ramps. col_logic holds the code in ten flops clocked by
       ``load`` once a line and passes a one-flop token on the read clock, which selects one column
       onto a gated bus.
     - power: avdd_power_uw, dvdd_power_uw, column_power_uw (row power, 120 uW); counter_tb: the
       col_logic bench on a chain of five columns (row counter_bench); counter_flow (rows
       counter_route, counter_setup, counter_hold).
     - Closed: AVDD 58.8, DVDD 10.8, column 69.6 uW at tt (the counter's cells; the held code and
       the token add about 0.04 uW and up to 4.7 uW by the kit's Liberty, an estimate, not a run).
   * - R8
     - Output swing at 85 C and 1.62 V: VAMP's top falls below what 200 e- needs.
     - ss_hot corner; VAMP window 0.50 to 1.25 V; CG at most 45 uV/e-.
     - channel: vamp_max_200_v (row vamp_window); ota_range: vamp_top_v, vamp_bottom_v (rows
       ota_top, ota_bottom).
     - Closed: VAMP at most 1.117 V from the 200 e- line's signal ramp on; the amplifier's range at
       ss_hot 0.485 to 1.258 V (its top had 3 mV of margin before bias_gen's cascode lines tracked).
   * - R9
     - Leakage at ff_hot: TX off at V_GS = 0 puts about 100 e- into FD over the CDS interval.
     - Every gate on FD held 0.15 V or more below both terminals (TX and RST low at -0.3 V);
       the photodiode model at FD's potential.
     - channel: code_dark; pixel_cg: dark_pedestal_counts (rows dark_code, dark_pedestal).
     - Closed: dark code 0 to 6 counts, pedestal 0.06 to 4.4 counts. Reopened by the boost (W2),
       which doubles FD's diffusion: the sign-off run of commit 47c30fc gives a dark code of 11 counts at ss_hot and
       ff_hot (3 at tt, 2 at ss_cold) and a pedestal of 1.4 to 8.2 counts; three attempts are in
       the design notes (pixel pair). Listed in signoff/pending.
   * - R10
     - Supply rejection through col_bias about 36 dB, 2 dB above the limit.
     - VBP and VBPC decoupled to AVDD; col_bias's gates sampled and held on 3.4 pF to AVDD.
     - psrr: psrr_col_db, psrr_amp_db (row psrr, 34 dB; stretch 40 dB).
     - Closed: 46.4 to 47.8 dB; COL's path 51.1 to 55.7 dB, the amplifier's 50.6 to 53.0 dB.
   * - R11
     - TX's channel charge shifts FD in the dark and uses up the 3 % row.
     - The conversion row judges the code above a dark line with the same timing.
     - channel: code_dark; conversion rows.
     - Closed: conversion 0.98 to 1.38 % (row conversion, 3 %); 0.15 to 1.07 % in the sign-off run of commit 47c30fc.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - Case
     - Failing case
     - Fix
     - Run that covers it
     - Result
   * - 1
     - The conversion row took CG and G from the waveform it judged, so a clipped VAMP or a
       half-size feedback array passed.
     - CG from a second column's pixel on the same row lines, G from a third column's amplifier
       (a settled small step where no ramp moves); rows hold G to 64 and 1.
     - channel: gain64, gain1 (rows gain64, 60.8 to 67.2; gain1, 0.95 to 1.05).
     - Held for the plan; handled: G 62.2 to 62.9 at gain 64, 0.995 to 0.996 at gain 1.
   * - 2
     - Ripple on 478 unselected row-select gates couples into COL; the bench drove them quietly.
     - The off level is the chip's filtered rail; psrr derives it from the rippling AVDD. A
       condition of use in the README (design review V7).
     - psrr (row psrr); tools/rail_sweep.sh (outside CI).
     - Held for the plan; handled: 46.4 to 47.8 dB with the two-section rail.
   * - 3
     - The ramp pulls VAMP through the comparator's capacitors, so a 20 e- packet reads about 9 %
       low.
     - For this design's 26.6 fF capacitors (not the case's 100 fF) the pull is small; a 20 e- line
       is converted and judged to a fraction of a count (design review V2).
     - channel: code_error_20e_pct (row conversion_20e, 3 % of P / 10).
     - Wrong for this design as estimated; the 20 e- line reads within 0.52 to 2.64 % of P / 10.

Design review of the landed circuit
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - ID
     - Failing case
     - Fix
     - Run that covers it
     - Result
   * - V1
     - The auto-zero loop (AZ1 closed, unity feedback, 76 fF on OUT) had 59.75 to 63.2 deg on the
       schematic, and no bench measured it.
     - cap_array grounds its gain-1 load CG1, now 459 fF, while AZ1 is high at either gain
       (NAND and NOR, break before make).
     - ota_stb: pm_az_g64_deg, pm_az_g1_deg, pm_az_deg (row pm_az, at least 60 deg).
     - Closed: 67.7 to 70.1 deg with all three drawn blocks extracted (aim 65); gain 1's margin
       75.1 to 78.0 deg.
   * - V2
     - The channel bench's first line was unsettled, and the 20 e- line was judged to 1.5 counts.
     - A settling line first; each conversion also read from CMP's edge against its window's first
       clock edge; the 20 e- line held within 3 % of P / 10; the fine reads checked against the
       counter's codes.
     - channel: code_error_20e_pct (row conversion_20e), fine_check_counts (row fine_check).
     - Closed: 0.52 to 2.64 %; fine codes within 0.67 to 0.94 count of the counter's. At 85 C the
       line first read 4.4 to 6.3 % (design notes: the photodiode model and the transfer pulse).
       Reopened with the pinned-photodiode model and the boost: 3.2 to 14.7 %, 1.2 to 2.5 counts
       low (the sign-off run of commit 47c30fc); FD's boosted charge needs tolerances that the whole channel cannot
       take in its time (design notes, pixel pair). Listed in signoff/pending.
   * - V3
     - The sizing script counted only (1 - A) of the follower's gate; it predicted 0.63 e- of
       follower 1/f where the chain gave 1.377 e-.
     - The whole sense-node capacitance (the reference's Section III equation); K(W, L) from
       one-device .noise runs; the follower re-sized from 2/0.5 to 1.5/0.18 um.
     - read_noise: siz_error_pct (row sf_sizing, 15 % at tt).
     - Closed: prediction 0.840 e- against the chain's 0.917 e-, 8.3 % at tt (4.4 to 11.0 % at
       the corners). Read noise at tt 2.86 e- before, 1.87 e- after (pair, OTA and array drawn).
   * - V4
     - Placeholders and stale figures in the documents; two review tables; two doc folders.
     - One run names every figure; tools/results_table.py writes the README's table from
       signoff's values; this table is the one review table; doc/ is the one folder.
     - README.md's results table; this table.
     - Closed.
   * - V5
     - Read noise 3.40 e- at ff_hot and 3.06 at ss_hot, past the 3 e- stretch.
     - The follower re-size (V3); no block was changed for noise beyond it.
     - read_noise (row read_noise; stretch row read_noise_stretch, 3 e-).
     - Closed: 1.62 to 2.35 e-. col_bias and the OTA were left as they were: with the smaller
       follower the total met the stretch at every corner.
   * - V6
     - ``make line`` printed nothing for 4.5 minutes, ran tt whatever CORNER said, ended in a raw
       list cut off, and a wrong PDK_ROOT gave a traceback.
     - benches/line.sh: what it does, a progress line every 15 s, CORNER honoured, a summary
       (benches/line_summary.py), one line for a kit that is not there.
     - ``make line CORNER=...``; tests/test_line_summary.py.
     - Closed.
   * - V7
     - psrr's 34 dB rests on a filtered row-select off rail that the chip provides.
     - A condition of use in the README: AVDD's ripple on that rail at least 30 dB down at 1 MHz.
     - tools/rail_sweep.sh (a copy of the psrr bench with a bench-side rail, outside CI).
     - Closed: at tt 47.4 dB with a quiet rail, 39.8 dB at 30 dB, 32.0 dB at 20 dB, 12.9 dB with
       the gates on AVDD (tools/rail_sweep.sh on commit 74584ff, blocks drawn as in the run above).

Design review of the released channel and of the fourth step
------------------------------------------------------------

The review of commit 61c6650 (W1 to W10), of the plan's fourth step (M3, M4) and of the
documents' supply rejection (S1). Figures are from the sign-off run named at the head of
README.md's results table unless a row names another run; the pixel pair is extracted in them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - ID
     - Failing case
     - Fix
     - Run that covers it
     - Result
   * - W1
     - Two conversion gains: the bench's photodiode tied its node to FD after TX, so a 200 e-
       packet read 40.8 uV/e- against 47.8 small-signal; the extracted TX carried a source
       junction that the schematic left out.
     - A pinned-photodiode model that shares nothing with FD after TX falls; one CG for every
       figure in electrons (the model too); FD's capacitor re-sized (0.42/0.5 um); TX's source
       junction in the schematic as drawn (as 0.1218, ps 1.42).
     - pixel_cg: cg_uv_per_e, cg_ss_uv_per_e, cg_agree_pct (rows cg, cg_window, cg_agree at
       most 3 %); model: packet_cg_error_pct.
     - Closed: cg 37.7 to 41.3 uV/e-, cg_agree 1.75 to 2.63 % (the sign-off run of commit 47c30fc). The drawn
       source diffusion still keeps 2 to 4 e- of a 200 e- packet for the next line (lag_e); the
       channel judges its 20 e- line after the dark line. Read noise on the one CG: 1.82 to
       2.56 e- (2.07 at tt), against 1.62 to 2.35 e- before on the chain's higher CG (commit
       2ccc941); within the 3 e- stretch.
   * - W2
     - No pinned photodiode empties into an FD at 0.07 V; the ideal bench source hid it.
     - A pinning voltage VPIN in the model, charge moving only while PD lies above the well; a
       boost nfet on FD pulsed by BSTA/BSTB with TX; FD reads at 0.025 V (VRST 0.07 V).
     - pixel_transfer: vpin_max_v (row vpin_max, at least 0.75 V); pixel_cg: fd_boost_v,
       fd_tx_off_v.
     - Closed: vpin_max 0.772 V at ss_cold to 1.095 V at ff_hot (the sign-off run of commit 47c30fc); the datasheet
       states VPIN at most 0.75 V.
   * - M3
     - A higher FD readout level puts the FD capacitor into inversion and breaks the CG window.
     - FD's readout level at 0.025 V, below 0.2 V; the margin from the boost alone, while TX is
       high.
     - pixel_cg: fd_reset_v; rows cg, cg_window.
     - Closed: FD reads at 0.021 to 0.027 V (pixel_cg, fd_reset_v).
   * - W3
     - Gain 1's range was the column line's, with FD below R9's bound.
     - A pixel bench, pixel_fullwell: the full well where the column line's fall departs 2 % from
       the 200 e- slope, and where FD reaches -0.15 V (R9).
     - pixel_fullwell: full_well_g1_e, range_g1_counts, full_well_r9_e, fd_lowest_v.
     - Measured: about 500 e- (5 counts at gain 1) within 2 %; FD reaches R9's bound at about
       4100 e- at tt with 14 % compression, and stays above it at ss. FD's capacitance and the
       follower's gain both change as FD nears 0 V; the datasheet and the model's records take
       gain 1's range from this bench.
   * - W4, M4
     - No eclipse protection: a pixel spilling into FD from the reset on read 238 (5 fA), 192
       (10 pA), 1 (100 pA) and 0 (1 nA) at tt; auto-zero stores a saturated reset.
     - An eclipse leaf: COL against a replica of the pixel's follower, and VAMP against COL,
       latched as AZ2 opens; the counter forces 511 on the flag or when a window ends with no
       crossing.
     - eclipse bench (rows eclipse_full_scale, eclipse_margin); counter_tb; fault
       counter_last_window_unseen.
     - Closed: every rate reads 511 at tt, ss_hot and ff_hot; the dark line, read noise and
       psrr within a count, 0.02 e- and 0.14 dB of their values without the detector (on the
       pixel before the boost).
   * - W5
     - The full 10-bit mode compresses its top codes at ss_hot (ota_top 1.258 V against a dark
       VAMP of 0.59 V).
     - The range stated at each corner: the model's full-range record gives each mode's usable
       codes (INL within 1 count) beside the whole window's INL.
     - model records (make model-records); channel: vamp_dark_v.
     - Stated: INL within 1 count up to code 401 (tt), 422 (ss_cold), 412 (ss_hot), 390
       (ff_hot); 6.7 counts over the whole window at ss_hot.
   * - W6
     - make line failed on a fresh clone, took longer than stated, lacked read noise and lost
       a corner's log; the From column and plot captions disagreed; an empty netlist column
       passed.
     - line-ready builds what make line needs; read noise in the summary; build/line/CORNER a
       corner; the measured time in README.md; results_table.py refuses an empty column.
     - .ci/run: make line-ready in a fresh clone; tests/test_line_summary.py,
       tests/test_results_table.py.
     - Closed.
   * - W7
     - An integrator could not place the column from the datasheet.
     - The datasheet's Integration section (sizes, what is drawn, levels, drive, rail currents,
       bias per column, full well, VPIN); spice/column.sp, the column's readout.
     - doc/datasheet.md; power bench (low_rail_na, avdd_ua, dvdd_ua).
     - Closed.
   * - W8
     - The photon transfer tool flagged only codes at the ceiling: a full well below it read
       K = 1.577 +- 0.246 for 1.05, and a 2 % compressed top went unwarned.
     - Saturation found from the data and left out with its reason; a curvature statistic printed
       always, warning beyond 3 sigma.
     - tests/test_ptc.py (seeds 81 to 84, 91).
     - Closed: K within 3 fit sigmas below a full well; both bent tops warn.
   * - W9
     - signoff runs no antenna rules; the column is not drawn at pitch.
     - layout/antenna.py, the kit's partial antenna ratios, run by .ci/run on each drawn block;
       the strip waits for the fifth step.
     - make antenna; tests/test_antenna.py (planted long poly and li, a tied-down net).
     - Antenna: 0 violations on pixel_pair, ota and cap_array. signoff's own check stays open in
       signoff/pending (tool:).
   * - W10
     - R3's unexplained drift: 2.9 of 4.93 counts at ss_hot seen only in the channel bench.
     - Found: COL still settling from the reset (C_COL 5.1 pF, tau 0.34 us at ss_hot), the row
       change's slew, the ramp's pull at the crossing. RST now from the row change (11.93 us of
       the line before) to 0.30 us; CUT also 11.92 to 11.995 us.
     - channel: col_drift_counts.
     - Mended in part: 3.49 counts at ss_hot, 2.23 at ff_hot on the pixel before the boost
       (commit 0863fbe); the rest is FD's dark current, listed under R3 (6.37 and 5.04 counts
       with the boost, the sign-off run of commit 47c30fc).
   * - S1
     - The stretch needs the benches' off rail; VREF's ripple reaches VAMP, unstated.
     - Stated in README.md and the datasheet.
     - tools/rail_sweep.sh at tt; VREF's ripple not benched.
     - Stated; 30 dB rail: 39.6 dB on commit b9714da (39.8 on 74584ff).

Findings of the landed circuit's review left for later
------------------------------------------------------

- The comparator's share of read noise is over its 0.3 e- budget at tt, ss_hot and ff_hot: 0.43, 0.48
  and 0.79 e-, 0.32 at ss_cold (read_noise, noise_comparator_e, the sign-off run of commit 47c30fc;
  0.38, 0.40, 0.70 and 0.28 e- before the one CG). Listed in signoff/pending; the total stays
  within the 3 e- stretch.
