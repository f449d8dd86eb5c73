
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
