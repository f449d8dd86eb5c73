# Aldlume design notes

Each design failure met on the way, with its cause and its fix, by block. Figures name the bench
that made them and whether it ran on the schematic or on an extracted layout.

## pixel_pair, col_bias and the follower sizing

- CG 31 uV/e- on the first pixel_cg run at tt (limit 35). Cause: the minimum row-select pfet
  (0.42/0.15, gate at 0 V) dropped 47 mV in triode and its drop moved with COL, so the follower's
  gain fell to 0.90 and the bootstrap of the follower's gate onto FD weakened (C_FD 4.6 fF).
  Fix: row select W = 2 um with its gate at -0.3 V (gain 0.98), FD capacitor shortened.
- The follower's source and drain were swapped in the first netlist (d g s b order); the
  symmetric model hid it in the figures. Fix: drain on AGND, source on the row select.
- sf_sizing.py's first cut of the FD capacitor (nfet in depletion, L 1.3 to 1.4 um) gave CG 34
  to 39 on transistors. Cause: its C_T misses what the row select costs the bootstrap and part of
  the gate-well charge. Fix: pixel_cg sets L = 1.0 um (CG 39.5 to 41.0 over the four corners).
- A MIM as FD capacitor was dropped before simulation: the kit's cap corners move a 1 um plate
  by +30/-25% (ca and dw), which alone would take CG outside 35 to 45 at ss and ff.
- Dark pedestal 300 to 1800 counts with the first photodiode model (a copy of V(FD) through a
  hold resistor). Cause: the ideal copy gave and took TX's channel charge at TX's edges, unequally.
  Fix: the model holds PD at FD through its hold outside the packet window, so the channel's
  charge comes from and returns to FD; pedestal 9 to 13 counts.
- Dark pedestal 9 to 13 counts after that (budget 10). Causes: ngspice's 1 pS gmin across FD's
  three junctions (0.26 pA, about 3.5 counts) and the FD junctions' leakage at 85 C (0.5 pA).
  Fix: FD drawn as one diffusion shared by TX and RST (half the area), gmin 1 fS in the bench;
  pedestal 3.8 to 4.9 counts.

- The follower's 1/f noise read 1.377 e- on the read_noise bench at tt where model/sf_sizing.py
  predicted 0.63 e- (design review V3). Cause: the script counted only (1 - A) of the follower's
  gate capacitance in the sense node's C_T, as the signal sees it; but the follower's own noise
  moves its source with its gate, so referred to FD it sees all of it (the derivation below), as
  equation 1 of the reference's Section III has it. It also assumed a 500 kHz chain and the card's
  flicker constant. Fix: C_T is the whole sense-node capacitance; K(W, L) and its slope come from
  one-device .noise runs of the kit's pfet_01v8 at 2 uA; alpha_CDS is taken over the chain's own
  transfer when the read_noise bench compares (row sf_sizing, 15 % at tt). The sweep then found
  that in this kit K grows fourfold from L = 0.18 to 1 um, so the least 1/f noise within the
  headroom and CG bounds sits at the shortest gates: the follower went from 2/0.5 to 1.5/0.18 um
  (the smallest gate within 5 % of the least noise), its FD capacitor from 1/1.0 to 1/0.85 um.
  Read noise at tt went from 2.86 to 2.22 e- on the schematic (read_noise), 1.97 e- with the drawn
  pair and OTA; the follower's thermal share fell with C_T as well (1.49 to 0.97 e-).
- Derivation. With the follower's noise v_n in series with its gate, the source moves by
  A (v_FD + v_n). With FD floating, charge balance on FD gives
  (C_p + C_gd) v_FD + C_gsb (v_FD - A (v_FD + v_n)) = 0, so the output is
  A v_n (C_p + C_gd + C_gsb) / C_eff with C_eff = C_p + C_gd + (1 - A) C_gsb, while a charge q gives
  A q / C_eff. The input-referred charge is therefore v_n (C_p + C_gd + C_gsb): the whole C_T.
- The drawn pair's FD held about 0.45 fF more than the schematic assumed (FD wiring 0.69 fF
  against the 0.4 fF estimate, and 0.2 fF of the transfer gate's drawn source diffusion, which the
  bench's photodiode model ties to FD after the transfer): extracted CG 34.7 to 37.0 uV/e-, below
  35 at ff_hot. Fix: FD capacitor W 1 to 0.8 um; CG 39.0 to 41.2 uV/e- extracted (pixel_cg).
- The first floorplan of the pair ran FD up a metal1 strap past the capacitor row and under the
  AGND metal2 line: 1.14 fF of FD wiring, CG 32 to 34 uV/e-. Fix: the follower's gate poly runs
  straight into the FD capacitor's gate, FD is local interconnect only, AGND moved off it (0.69 fF).
- Generator cells that share a diffusion must overlap exactly, at the generator's 0.29 um contact
  pitch; a wider gap leaves the two cells' contacts partly overlapping, which Magic refuses. Gate
  pads go on opposite sides, or further out with gate_to_polycont, to clear the next gate's poly.
- gencell run in a folder that holds an older pixel_pair.mag edits the saved instances instead of
  placing new ones: the script deletes the folder's .mag files first.
- Magic extracts the n-well to the substrate only as area capacitance (120 aF/um^2, 0.88 fF for
  the drawn 7.36 um^2 well), where the kit's pd2nw junction gives 5.4 fF at 0.9 V; LVS cannot match
  a pd2nw in the schematic either. Fix: the pair's schematic has no well diode; the column load on
  the benches carries the junctions of all 240 pairs' drawn wells (inc/column_load.inc), which
  counts the 0.88 fF a pair twice (about 0.2 pF of the column line's 4 pF).

## comparator, col_counter and the d_cosim link

- First comparator: delay 93 to 102 ns at the ramp's 0.14 mV/ns at X (limit 30). Cause: a long-L
  mirror (stage-1 gain near 100) loaded by a 4x stage-2 device made stage 1 a 75 ns pole, and a
  ramp through a pole arrives one time constant late whatever the gain. Fix: 6 of the 8 uA moved
  into stage 1, short-L mirror, stage-2 device at 2/3 of the mirror: 10 to 21 ns.
- Tail headroom at ss_cold: 0.20 V left with a regular nfet mirror (X's auto-zero level 0.74 V),
  tail current 4% low. Fix: lvt nfet mirror, X at 0.64 V, 0.31 V left for the tail.
- Delay 20 +- 10.7 ns rms over 24 tt_mm samples (-7 to 42 ns). Cause: stage 1's auto-zero leaves
  O1 at Y's level, which carries the input pair's offset, and stage 2's trip (M5 against the
  mirror and M6) was not auto-zeroed: about 1.5 mV rms at X. Fix: stage 2 fed through Cc and
  auto-zeroed with M5 diode-connected: 1.1 to 1.5 ns rms.
- Then stage 2's switch charge on G5 set the delay: -10 ns (ff_hot) to +5 ns with Cc 26.6 fF and
  a 0.42/0.5 switch; a half-size dummy over-corrected (18 to 24 ns). Fix: Cc 53 fF, a 0.15 um
  long switch and no dummy: 13 to 16 ns.
- With the project's line timing (AZ2 through 2 kohm, 5 ns edges; supplies through the package)
  X and Y took unequal switch charge (1.7 mV at ff_hot) and the ff_hot delay rose to 27.5 ns.
  Cause: all three switches opened together, so stage 2 stored O1 before O1 had answered X - Y.
  Fix: stage 2 released about 30 ns after stage 1 by a delay stage limited by one VBN unit;
  stage 2's auto-zero then takes up stage 1's unequal charge: 14.7 to 16.2 ns at the four
  corners, at most 17.8 ns over 36 tt_mm, ss_mm and ff_mm samples.
- d_cosim: a reset held low from time 0 never reached Icarus (d_cosim passes level changes, not
  the starting level) and the count stayed unknown. Fix: RST_N falls after time 0 (10 to 50 ns in
  the line timing); counter_cosim.inc says so.
- ngspice lowers the case of sim_args paths: in a folder with capitals Icarus loaded nothing and
  the deck printed code 0 with only warnings. Fix: the comparator_counter runner links the .vvp
  into its run folder and fails on "Unable to open" and "mismatched XSPICE" lines.
- Yosys: dfflibmap left flip-flops with enable and asynchronous reset unmapped, abc picked
  lpflow isolation cells, and check saw the outputs undriven (no cell directions). Fix:
  read_liberty -lib first, dffunmap before dfflibmap, -dont_use lpflow_* and probe_*.
- Comparator noise over its 0.3 e- share: 0.64 e- rms at tt, 0.9 e- at 85 C (estimate from
  .noise, O1 weighted by the CDS of the two ramps, referred to VAMP at 41 uV/e- and gain 64).
  Cause: stage 1's output bandwidth (tens of MHz) passes its thermal noise. Fix, partial: 9.2 fF
  MIM on O1, 0.4 to 0.6 e- for 2 to 5 ns more delay (16 to 21 ns); 15 fF would reach 0.37 e- at tt
  with 24.6 ns at ss_hot, too close to the 30 ns limit with mismatch. Open: still over 0.3 e-.

## ota, cap_array, col_amp and their benches

- First OTA cut (lvt pair 40/0.5, cascodes at L = 0.5): A0 61.6 dB at tt (target 70). Cause: the
  pair's drain conductance (4.4 uS at 6 uA) and the L = 0.5 cascodes' gm/gds of 84 on the fold.
  Fix: pair 20/1, cascodes at L = 1 and twice the contract's W a uA: 72 to 75 dB.
- PMOS cascodes at L = 1 and the contract's W/L left the VBP sources at V_SD 0.15 V (triode, gds
  5.5 uS): a pfet at L = 1 needs more V_SG than at L = 0.5. Fix: wider cascodes (then L = 2, below).
- OUT's top at ss_hot 1.21 V (R8 asks 1.25). Causes: VBPC leaves the sources 0.24 to 0.27 V at
  85 C, and with 3 uA a branch the L = 1 cascode lost its gm/gds at 0.13 V. Fix: 2 uA a branch
  (tail 14 uA), cascodes 28/2: 1.253 V. Open: no margin; VBPC at 0.2 V when hot would give 40 mV.
- OTA noise 1.44 e- at the sense node (CDS-weighted, .noise estimate; share 0.8). Cause: the
  mirror sinks carry input plus branch current, gm 127 uS against the pair's 89, 0.9 e- each.
  Fix: 9 kohm of res_high_po under each sink (gm R = 1.1): 0.98 e-. Open: 0.80 to 1.21 e- over
  the corners, still above the 0.8 share; the lvt pair's thermal noise (0.43 e- each) now leads.
- The degeneration halved the mirror's effective gm and PM at gain 1 fell to 62.7 deg. Fix: sinks
  18/4 -> 13.5/3 (gate 0.39 -> 0.23 pF each): 69.4 to 72.4 deg.
- 200 fF of load MIM (with a 100 fF stand-in for the comparator) put the gain-64 bandwidth at
  476 kHz at ss_hot (target 500). Fix: 220 fF with the real comparator (27 fF): 559 kHz.
- ota_stb: a Newton search for INN's hold (gate level from gds) oscillated at ss_hot, where the
  offset that leakage builds across the switch changes its gds. Fix: bisection on the gate level.
- ota_stb: with gmin 1 fS every DC point of the output-range sweep falls back to gmin stepping
  inside the comparator (0.25 s a point at ff_hot; 4 minutes a corner). Fix: coarse then fine
  sweep, 300 points; the bench takes 1 to 2 minutes a corner.
- gain_mismatch read sigma/mean 0.39% (MIM alone gives 0.16%). Causes: signoff's reltol 1e-4 lets
  the 1.3 V column node err by about 10 uV, which moves from sample to sample against a 2 mV
  step; and the gain read began 1 us after AZ1, while AZ1's charge on the column line was still
  returning through the column's RC, amplified 64 times. Fix: reltol 1e-6 in the deck, reads at
  6 and 11 us: 0.145%.
- gain_mismatch drifted 0.15 to 0.5 mV over the read with ngspice's 1 pS gmin across INN's
  junctions. Fix: gmin 1 fS in the deck; the kit's junction leakage stays (S1 about half of it).

- The auto-zero loop (AZ1 closed, the OTA in unity feedback) had 59.75 to 63.2 deg on the
  schematic (design review V1), and no bench measured it. Cause: with AZ1 closed INN's 1.3 pF
  hangs on OUT through the AZ1 switch, so the loop crosses near gm / (C_OUT + C_INN) with the
  OTA's own mirror pole close by; the 145 fF gain-1 load was off at gain 64. Fix: cap_array grounds
  CG1 while AZ1 is high at either gain (LB = NAND(G64, AZ1B), LN = NOR(LB, AZ1): break before make
  both ways), and CG1 grew to 459 fF, since C_INN dominates and 145 fF bought only 62.2 to 64.9 deg:
  66.4 to 69.2 deg on the schematic, 66.6 to 69.1 deg with the drawn OTA (ota_stb, pm_az_deg). The
  AZ1 step at gain 64 fell with it, 11.1 to 5.9 mV at ff_hot (channel, az1_step_mv).
- ota_stb took 4.5 minutes a corner under signoff, 10 s by hand. Cause: signoff's start-up file
  sets ngspice's HSPICE compatibility (ngbehavior=hsa), under which every point of the output-range
  DC sweeps fell back to gmin stepping inside the deck's comparators. Fix: the output range is the
  bench ota_range, an open-loop OTA alone (2 s); ota_stb takes 6 s.
- Drawn, the OTA's A0 fell 1.9 dB (69.9 dB at ff_hot, budget 70). Cause: the kit's models are
  binned by finger width (edges at 3, 5 and 7 um); 4 x 4/1 NMOS cascode fingers do not behave as one
  16/1. Fix: 2 x 8/1, in 16/1's bin: 71.2 to 73.9 dB. The pair keeps 5 um fingers (ABBA with
  dummies), 0.6 dB and 2.7 % of gm below one 20/1.
- Drawn, the OTA's output metal3 ran 0.77 um from the MIM's bottom plate (rule 1.2 um to the plate,
  1.34 um to the cap). Fix: the MIM moved out and OUT lands on metal4 through a via3.
- ota_stb's open-loop noise gain |vamp/inn| read 70.4 to 72.2 extracted (above R6's 70) while the
  closed-loop noise gain is 64.9 (read_noise, the row). Cause: with the loop opened by the probe
  source OUT swings about 1 V and VAMP does not, and the extraction's 1.4 fF from X2's gate to its
  drain F2, which follows OUT, adds a term the closed loop does not have. Fix: ota_stb no longer
  prints it; the row stays on the closed-loop figure.
- The OTA's output top at ss_hot was 1.2529 V on the schematic and 1.2514 V with the drawn OTA
  (row ota_top, 1.25), its bottom 0.4906 V (0.50). Cause: bias_gen's cascode lines came from narrow
  diodes in strong inversion, whose drop moves with temperature unlike the cascodes' (weak
  inversion), so the unit sources kept 0.19 V cold and 0.28 V hot, and the fold nodes 0.27 to
  0.33 V. Fix: each cascode line is a diode at its cascode's own current density over a poly
  resistor, so the source or fold node sits near I R at every temperature: sources 0.18 to 0.21 V
  over the corners (bias, source_vsd_mv). The NMOS side trades the bottom's margin against A0: with
  260 um of poly the bottom at ss_hot was 0.4765 V but A0 fell to 68.1 dB at ff_hot (sinks nearer
  triode); 280 um gives A0 70.5 to 72.9 dB and the bottom 0.485 V (ota_stb, ota_range, scratch
  copies at three corners, all blocks drawn but bias_gen).

## bias_gen, col_bias's sampled gates, the column benches

- Supply rejection 31.6 dB at tt (limit 34; psrr bench, first run). Causes, found by replacing
  parts with quiet ones in copies of the deck: VBP's tracking of AVDD at 1 MHz (col_bias's
  gm_cs x 0.9% error) and the 239 off row-select gates on a one-section RC rail. Fix: a second RC
  section on the row-select off rail; col_bias's gates held on capacitance to AVDD (below): 47 dB.
- Read noise 5.7 e- rms at tt (limit 6, budget 2.2): bias_gen's reference diode and VBP leg gave
  4.6 e- through col_bias (gm_cs / gm_SF = 0.8), and a 230 kohm / 3.4 pF low-pass put in front of
  col_bias's gates for rejection added 1.9 e- of its own resistor's noise. Fix: col_bias samples VBP
  once a line (SMP) and holds it on 3.4 pF to AVDD; the frozen noise cancels in CDS: 2.7 e-.
- The sampling switch first opened with AZ1 (2.4 us): its charge stepped I_SF just as AZ1 stored
  the reset level, and COL moved 1 to 5 counts between AZ1 and the reset conversion. Fix: SMP ends
  at 1.9 us, four tau_COL before AZ1 opens: 0.8 to 2 counts, the rest FD's leakage at 85 C.
- The channel's gain read on its own amplifier gave 59.6 instead of 62.5: read across the reset
  ramp, VAMP carried the ramp's pull through the comparator's capacitors. Fix: read at 3.35 us and
  7.85 us of the line (6.9 us before the timing returned to the plan's), where no ramp moves.
- read_noise first gave 5.5e5 e-: dividing each frequency's noise by the chain's transfer there
  blew up below the holding switches' poles (a few hundred Hz) and wherever the chain rolls off.
  Fix: the output's noise power is weighted by CDS and integrated, then referred by the chain's
  settled gain (at 10 kHz), which is what a conversion sees.
- The holding levels of R5 sit near logic thresholds: cap_array's AZ1B inverter, input at the
  AZ1 hold level, passed supply ripple with gain into INN through the dummy's gate, and psrr moved
  8% with the hold. Fix: the deck sets the derived controls as they stand during the ramps (AZ1B
  at AVDD, the comparator's AZ2 pin low with stage 2 released) and biases only the switch gates.
- With INN held at 100 Gohm the operating point at 85 C railed VAMP: a subthreshold switch passes
  at most about n kT/q / R (0.3 pA), less than INN's junction leakage there (about 3 pA, mostly the
  wide gain switch S1). Open: R5's tenfold check at 85 C (docs/review.md).
- power took 29 minutes for one 12 us line: the 96 kit cells' 1,900 devices make each time point
  25 times dearer (KLU hung in the transient). Fix, partial: a 10 ns longest step and reltol 1e-3
  for this bench alone (63,647 time points); it stays the longest bench of CI.
- Each ramp first started 1.28 us before its count window (four tau_amp), as a review case asked,
  against the ramp's pull on VAMP through the comparator's capacitors. With Cs = 26.6 fF that pull
  is small, and the early start read 20 e- 1 count high and 200 e- 1.87% high (channel bench at
  tt). Fix: back to the plan's timing: 20 e- within 0.17 counts of P / 10, 200 e- within 0.15%.
- gain_mismatch first read the amplifier's gain at VAMP alone (sigma/mean 0.146%, 30 samples at
  tt), which leaves out the comparator's two input capacitors, whose ratio weighs VAMP against the
  ramp in every conversion. Fix: the ramp steps with the column and the deck reads the ramp step
  that returns the summing node to its auto-zero level: 0.255% over the same 30 samples.

- noise_hold missed at 85 C (41 % at ss_hot, design review R5). Cause: the second pass raised
  every holding resistance tenfold, and at 85 C INN's and X's junction leakage (about 3 pA on INN)
  is more than a weakly conducting switch passes at that resistance, so INN or X left its level and
  the chain railed. Lowering them instead moved the figure 3.3 % through the gain's reference
  frequency, 10 kHz, which INN's hold pole then reached. Fix: INN held at 30 Gohm in the first pass
  (its pole 0.27 kHz, CDS weighting 3.5e-5), each resistance changed tenfold in the direction its
  node can bear (FD up; INN, X and col_bias's gates down), and the gain read at 30 kHz: 0.12 to
  1.4 % over the corners, psrr_hold 0.28 to 1.28 %.
- psrr_hold read 6.8 % at tt once X's hold went from 300 to 100 Gohm, and the rejection itself
  moved 4 dB between runs whose comparator operating points agreed to 0.4 mV. Cause: the
  bisection's level for the comparator's switch gate AZI sits near the threshold of the inverter
  that AZI also drives (AZIB), which then conducted from AVDD and carried its ripple with gain
  into the comparator. Fix: AZIB is set as it stands during the ramps (AVDD), as cap_array's AZ1B,
  LB and LN already were: psrr_hold 0.03 to 0.42 %. X at 300 Gohm had also let its leakage at
  85 C offset the first stage by some 30 mV (2.6 % of rejection against 30 Gohm at ss_hot); it is
  held at 100 Gohm.
- Drawn blocks' devices come out of extraction as X0, X1, ...: the holding bisections probed the
  reset and AZ1 switches by name. Fix: each is read on a replica, the same kit device with its
  terminals copied from the circuit's nodes by ideal sensing sources; the follower's share for
  sf_sizing is found in the run's netlist as the pfet with its gate on FDA.
- The channel bench's first line was not settled (COL at 2.4 us of four lines 1.0794, 1.0455,
  1.0507, 1.0513 V at ss_hot, design review V2), and its 20 e- line was judged in whole counts.
  Fix: a settling line first; every conversion is also read from CMP's falling edge against its
  window's first clock edge (fine codes), the 20 e- line is judged on them within 3 % of P / 10,
  and fine_check_counts holds each line's fine code within 1.5 counts of the counter's.
- power took 1600 s of a 1783 s sign-off. Causes: the counter's 96 kit cells made each time point
  of the analog line about 25 times dearer; the column clock, a 100 MHz pulse gated by a product,
  set breakpoints all line long; and the bond wires' 2 nH with the chip's 50 pF ring at 0.5 GHz,
  which each clock edge excites. Fix: one deck, two circuits: the column's line first (its CMP
  waveform kept), then the cells alone replaying it, on DVDD through the package's and grid's
  resistance and the decoupling without the 2 nH, at reltol 1e-2; the clock is a train of 64 and
  256 pulses in each line's windows only (inc/line_timing.inc). The channel bench gained from the
  clock too (3 lines in 193 s before, 4 lines in 142 s after, tt).
- At 85 C the 20 e- line read 0.8 count high (4.4 to 4.8 %, row conversion_20e at 3 %) once the
  pair and the OTA were drawn. Causes, each found by a copy of the channel deck at ss_hot with one
  thing changed: (1) the photodiode model tied PD to FD all line, so the drawn transfer gate's
  source diffusion added its junction leakage to FD's dark current (6.3 % at ff_hot before, 4.5 %
  after the fix below); (2) while TX is high it holds FD 0.3 V up, the follower is off, and
  col_bias slews the column line up at 0.5 V/us, 0.14 V in the plan's 0.3 us pulse; the
  unselected pairs' source nodes, coupled to the line through their junctions in the n-well,
  follow it and at 85 C drift back over microseconds, which leaves the line a tail (0.19 mV/us at
  the crossings) that the 20 e- crossing, 0.17 us after the dark one, reads as 0.5 count. Without
  the 239 unselected pairs the error was 1.6 %; with TX high at 1.2 V, 3.9 %; with col_bias cut
  off during TX, 2.2 %; with a 0.1 us TX pulse, 2.4 % (ss_hot, copies of the deck). Fix: the
  photodiode model keeps PD on an ideal copy of FD's potential while TX is off (a pinned diode
  keeps its dark current until the transfer); TX is high for 0.1 us (5.2 to 5.3 us of the line) in
  place of 0.3 us; and col_bias opens a switch to the line while its new control CUT is high (5.18
  to 5.32 us), so that nothing slews the line while the follower is off: 3.1 % at ff_hot with the
  short pulse alone, 0.52 to 2.64 % over the corners with both (channel).
- With the source cut during TX, the line now dips when TX falls and the follower comes back on
  hard, so VAMP swings up to its top rail for a moment after the transfer (1.38 to 1.45 V) where it
  used to swing down to its bottom one; vamp_max_200_v, R8's figure, is read from the signal
  ramp's start on, where the converted signal sits (1.09 to 1.12 V).

## col_amp: recovery after the transfer pulse

- code_error_pct 2.96 % at ss_hot on the channel bench with the plan's line timing (aim 1.5 %,
  limit 3). Cause: not the rail itself but the amplifier's lag on the column line's own tail after
  TX (0.10 to 0.14 mV/us at COL at 85 C when the dark line crosses, 2.6 us after TX falls). With
  220 fF on OUT the gain-64 loop, the column's impedance in it, settles with about 0.45 us; against
  an amplifier without lag on the same COL waveform the dark line read 1.3 counts low and the
  200 e- line 0.65 high (+1.2 %). Fix: OUT's load split by gain, 76 fF in ota for gain 64 and
  145 fF more in cap_array, switched in at gain 1 only (PM at gain 1 unchanged, 69.5 to 72.5 deg):
  the amplifier adds 0.25 % at ss_hot; code_error_pct 0.1 to 1.4 % at the four corners.
- The price of that band: read noise 2.55 -> 2.86 e- at tt, 2.72 -> 3.06 e- at ss_hot (past the
  3 e- stretch there), from the follower's and col_bias's white noise more than the OTA's. Other
  gain-64 loads, same benches (runs outside signoff): 108 fF 2.78 e- at tt, 2.98 at ss_hot and
  +0.4 % at ss_hot; 53 fF 2.95 e- and +0.1 %; none 3.20 e- and 0 %.
- Open: at 85 C an amplifier without lag would still read 1.0 % high (ss_hot and ff_hot): COL
  drifts 0.07 to 0.14 mV/us there (FD's leakage and TX's tail, also on the column without
  amplifier), and the 200 e- line crosses 1.7 us after the dark line. With the codes' integer steps
  (0.6 % a count) the printed figure at ss_hot and ff_hot sits a fraction of a count from 1.5 %.
- Tried and dropped: a clamp to keep the amplifier off the rail during TX. A unit nfet on VBN from
  INN to OUT passes 1 uA with OUT at 0 V and still 2.6 pA at OUT = 0.5 V at 85 C (ss and ff,
  one-device .op): INN's whole junction leakage again, on the dark line only. At about 100 mV a
  decade no clamp level holds the kick and stays off over 0.5 to 1.25 V. Nor is the rail the cause:
  VAMP's first 0.4 us after TX (0.45 V/us) is the same with 220 fF and with none, set by COL's return.
- Checked, no slow doublet in the folded cascode: a 2 mV step at gain 64 from a 40 kohm column,
  with no load at gain 64, is within 4e-4 of its final value 1.3 us after and 4e-5 after 2.3 us (ss_hot).
- The gain-1 load first hung from OUT with its other plate floating at gain 64: when TX railed OUT
  the plate followed it to -0.4 V (ss_hot) and forward-biased its switch's junction into the
  substrate (about 14 fC a line). Fix: a minimum nfet ties that plate to OUT at gain 64.
- amp_recovery read 0.17 mV of recovery error at ff_hot that was ngspice's: at its default reltol
  (1e-3) the kicked and the plain line drift apart by that much. Fix: reltol 1e-5 in the deck
  (0.03 mV).
- AZ1 step at ff_hot 6.1 -> 11.1 mV with the lighter OUT (budget 20 mV): SAZ's charge splits more
  toward INN than the half-size dummy assumes. Open, inside the budget.
- tests/cases/comparator_counter.sp failed at ss_hot after the line timing went back to the plan's
  (delay 416 ns on the dark line): with no 0.43 V ramp step before the signal ramp, X drifted a few
  mV below its auto-zero level at 85 C, and the case took that drift's crossing for the conversion.
  The counter was right (the ramp's 45 mV step lifts X back before the window opens). Fix: the
  case measures each delay after its ramp's step; 20 ns at ss_hot, 0.1 count between conversions.

## Crossed corners

The locked corners pair slow transistors with the lowest supply and fast ones with the highest,
and slow with high resistors and capacitors. tools/crossed.sh ran each block's short benches once,
outside CI, at four crossings that the ranges allow (commit 74584ff, 2026-12-20, pixel pair, OTA
and array extracted): ss at 1.98 V and -20 C; ff at 1.62 V and 85 C; ss at 1.62 V and 85 C with
resistors and capacitors low; ff at 1.98 V and 85 C with them high. Benches: pixel_cg, bias,
ota_stb, ota_range, read_noise, psrr and channel. Read against the rows of signoff/aldlume.toml:

| Crossing | What the benches gave |
|---|---|
| ss, 1.98 V, -20 C | every row met: CG 41.1 uV/e-, PM 78.4 deg, auto-zero loop 72.1 deg, A0 75.0 dB, read noise 1.62 e-, rejection 49.4 dB, conversion 1.18 %, 20 e- 0.93 % |
| ff, 1.62 V, 85 C | every row met: CG 38.9 uV/e-, PM 74.2 deg, auto-zero loop 66.3 deg, A0 69.7 dB (design target 70), output range 0.467 to 1.266 V, read noise 2.35 e-, rejection 46.0 dB, conversion 0.92 %, 20 e- 1.65 % |
| ss, 1.62 V, 85 C, R and C low | every row met: PM 72.6 deg, auto-zero loop 62.7 deg (above its 60 deg row, below the 65 deg aim), A0 67.3 dB, bias_gen's unit source 0.908 uA (row 0.9 to 1.1) with 165 mV across it, read noise 2.19 e-, rejection 45.4 dB, conversion 1.13 %, 20 e- 1.76 % |
| ff, 1.98 V, 85 C, R and C high | the output range's bottom is 0.508 V, above ota_bottom's 0.50 V: VBNC's poly resistor at its high corner with fast transistors holds the fold nodes higher. The amplifier's lowest level in use is the dark level, about 0.55 V, and the line converts within 0.86 % (20 e-: 0.50 %); listed in signoff/pending. Every other row met: PM 80.0 deg, read noise 2.14 e-, rejection 48.5 dB |

