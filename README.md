# Aldlume

Aldlume is a low-light column readout channel for a CMOS image sensor on SKY130: one column of
a 480-row array, from a 4T pixel pair to a 10-bit code. Its main figure is read noise in
electrons at column gain 64. The pixel's thin-oxide PMOS source follower is sized for the least
1/f charge noise at the sense node (model/sf_sizing.py); the column amplifier (gain 1 or 64) is
a switched-capacitor stage on a PMOS-input folded cascode with a MIM array; a single-slope
converter with a two-stage continuous-time comparator and a 10-bit up/down counter does
correlated double sampling in the digital domain. The pixel pair and the amplifier's OTA are
drawn in Magic from the kit's device generators and simulated extracted; the rest is hand-written
SPICE on the kit's devices.

```
         AVDD                                        AVDD                        DVDD
          |                                           |                           |
      col_bias (2 uA, gates sampled by SMP)       bias_gen <- IREF (1 uA)         |
          |                                           | VBP VBPC VBN VBNC         |
 PD -> TX -> FD -> SF -+- COL --[64 Cu]--+--[ota]--+-- VAMP --[Cs]--+ X           |
 (bench)  pixel_pair   |                 |  INN    |                |  comparator --> CMP --> col_counter --> CODE[9:0]
          (n-well=COL) column load       +-[Cu + 63 Cu sw]--+  RAMP --[Cs]--+ (AZ2)       (RTL in d_cosim,
          239 pairs, m=239               +--- AZ1 switch ---+                              or kit cells)
```

Electrons lower FD; the PMOS follower lowers COL; the inverting amplifier raises VAMP by
64 x dV(COL); the falling ramp meets VAMP at the comparator's summing node X. The counter counts
down during the reset ramp and up during the signal ramp, so the code is signal minus reset.

## Results

Only `SIGNOFF PASS` is signed off. The sign-off command `signoff` (installed on the machine,
`signoff help`) is a tool that this project needs: CI runs `signoff run` on each configuration in
signoff/, and the last line of its output is the verdict. Rows and parts not met or not built
yet stand in signoff/pending, which CI prints; while any stands there, the verdict is at best
SIGNOFF OPEN.

<!-- results begin -->
<!-- results end -->

## Conditions of use

| Item | Condition |
|---|---|
| AVDD, DVDD | 1.62 to 1.98 V, separate pins and grounds (AGND, DGND); -20 to 85 C |
| IREF | 1 uA into bias_gen's IREF, from a source of 200 Mohm or more |
| VREF | 0.55 V, the amplifier's reference, from a buffer of 500 ohm or less with 10 pF at the column |
| VRST | 0.12 V (0.10 to 0.15); TX, RST and the row select's on level -0.3 V |
| Row-select off level | the chip's own rail for the 478 off row-select gates of a column, at or near AVDD in DC, with AVDD's ripple at 1 MHz attenuated by **at least 30 dB** (the benches use two RC sections, about 56 dB). Supply rejection at tt (psrr bench, pixel drawn): 48.9 dB with a quiet rail, 40.9 dB at 30 dB of attenuation, 32.3 dB at 20 dB (below the 34 dB limit), 12.9 dB with the gates on AVDD itself. This rail is the chip's, not the IP's. |
| Line timing | 12 us a line (benches/inc/line_timing.inc): RS, RST 0.1 to 0.4 us, SMP to 1.9 us, AZ1 to 2.4 us, AZ2 to 3.4 us, reset ramp 4.4 to 5.04 us (64 counts), TX 5.2 to 5.3 us (the plan had 5.5: see the design notes), signal ramp 7.9 to 10.46 us (256 counts); the column clock (100 MHz) runs only in the two ramps |
| RAMP | 3 mV a count, 45 mV above its auto-zero level at each ramp's start, from a buffer of 1 kohm or less |

## Two commands

On a fresh machine of this kind (ngspice, Icarus, Yosys, Magic, KLayout, signoff and the SKY130
kit under $PDK_ROOT, all on the machine), from a clone:

    make line     # the main job: the whole column converts four lines (settling, dark, 200 e-,
                  # 20 e-) on transistors with the counter in d_cosim, at CORNER=tt (or ss_cold,
                  # ss_hot, ff_hot); says what it is doing, then prints the codes, the prediction,
                  # e- per count, CG, G and where the logs are; about 3 minutes
    make test     # the project's tests: Python tests (in a venv it makes from requirements.txt),
                  # the counter's self-checking bench and reset test, on the RTL and on the
                  # synthesised cells, its planted fault, and the comparator-with-counter and
                  # amplifier-recovery cases at four corners, run side by side (a case that misses
                  # stays in as a listed miss, a row miss/CASE/CORNER of signoff/pending, and does
                  # not fail)

`.ci/run` does everything CI does: installs what is missing, builds from source (the counter, its
cells, the drawn blocks' GDS), runs `make test`, then `signoff run` on each configuration, then
prints signoff/pending. `make signoff` runs the sign-off alone; `make sizing` the follower's
sizing sweep; `tools/crossed.sh` the crossed corners (outside CI).

## Layout of the repository

| Path | What |
|---|---|
| spice/ | the blocks, one hand-written subcircuit a file, reasons for the sizes beside the devices |
| layout/ | one Magic Tcl script a drawn block (pixel_pair, ota), placing the kit's device generators; `make gds` builds build/gds/ |
| rtl/col_counter.sv | the counter (synthesisable SystemVerilog); rtl/synth_cells.sh synthesises it into sky130_fd_sc_hd cells |
| benches/ | plain ngspice decks, one a bench of the configurations in signoff/; benches/inc/ holds the bench-side parts (supplies through package impedance, the reference current, VREF's buffer, the column load, the photodiode's charge model, the line timing) |
| benches/cds_noise.py | the CDS-weighted read-noise integral of the read_noise bench, and the follower's share against the sizing script |
| model/sf_sizing.py | the 1/f-optimal follower sizing, from one-device runs of the kit's models |
| tools/ | the README's results table from signoff's values (results_table.py), the crossed corners (crossed.sh) |
| tests/ | the project's own tests; tests/cases/ its typed-in inputs; tests/faults/ planted faults |
| signoff/ | the sign-off configurations (the channel, and each drawn block), the locked limits (equal copies), the pending list |
| doc/ | design_review.rst (the review table), design-notes.md (failures, causes and fixes, by block), the follower's noise curve (sf_sizing.png) and the layouts (BLOCK_layout.png) |

## Blocks and ports

The architecture's blocks and ports hold, with these changes (and their reasons):

| Block | Ports | Change |
|---|---|---|
| pixel_pair | COL PDA PDB TXA TXB RSTA RSTB RSA_N RSB_N VRST AGND | none. Drawn (layout/pixel_pair.tcl), 3.70 x 5.65 um. The n-well's junction to the substrate is on the bench (column load), since the extraction gives it only as area capacitance. |
| col_bias | COL VBP VBPC SMP AVDD AGND | SMP and AGND added. The gates sample VBP while SMP is high (0 to 1.9 us of each line) and hold it on 3.4 pF to AVDD for the rest of the line: wired to VBP, bias_gen's noise reached the follower current and gave 4.6 e- rms. AGND is the sampling switch's body. VBPC is not used. |
| bias_gen | IREF VBP VBPC VBN VBNC AVDD AGND | none; VBPC and VBNC now hold the OTA's cascodes at their own current density (14/2 and 8/1 per uA) |
| ota | INP INN OUT VBP VBPC VBN VBNC AVDD AGND | none; VBN is not used (the sinks are a self-biased, degenerated mirror, for noise). Drawn (layout/ota.tcl). |
| cap_array | VIN INN OUT VREF AZ1 G64 AVDD AGND | none; the 459 fF gain-1 load is also switched in while AZ1 is high |
| col_amp | VIN OUT VREF AZ1 G64 VBP VBPC VBN VBNC AVDD AGND | none |
| comparator | VAMP RAMP AZ2 CMP VBP VBN AVDD AGND DVDD DGND | none; VBN sets the delay that releases stage 2 after stage 1 |
| col_counter | clk rst_n cmp up en, count[9:0] | none |

## References

- A. Boukhayma, A. Peizerat, C. Enz, "A Sub-0.5 Electron Read Noise VGA Image Sensor in a
  Standard CMOS Process", Section III (the follower's 1/f expression, equation 1).
- M. Tian et al., "Striving for Small-Signal Stability" (the two-injection loop gain of ota_stb).
