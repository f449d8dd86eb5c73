# Aldlume

Aldlume is a low-light column readout channel for a CMOS image sensor on SKY130: one column of
a 480-row array, from a 4T pixel pair to a 10-bit code. Its main figure is read noise in
electrons at column gain 64. The pixel's thin-oxide PMOS source follower is sized for the least
1/f charge noise at the sense node (model/sf_sizing.py); the column amplifier (gain 1 or 64) is
a switched-capacitor stage on a PMOS-input folded cascode with a MIM array; a single-slope
converter with a two-stage continuous-time comparator and a 10-bit up/down counter does
correlated double sampling in the digital domain.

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

RESULTS-TABLE

## Two commands

On a fresh machine of this kind (ngspice, Icarus, Yosys, signoff and the SKY130 kit under
$PDK_ROOT, all on the machine), from a clone:

    make line     # the main job: the whole column converts a dark, a 200 e- and a 20 e- line at tt,
                  # on transistors with the counter in d_cosim; prints the codes and figures
    make test     # the project's tests: Python tests (in a venv it makes from requirements.txt),
                  # the counter's self-checking bench and reset test, on the RTL and on the
                  # synthesised cells, its planted fault, and the comparator-with-counter and
                  # amplifier-recovery cases at four corners (a case that misses stays in as a
                  # listed miss, a row miss/CASE/CORNER of signoff/pending, and does not fail)

`.ci/run` does everything CI does: installs what is missing, builds from source, runs `make test`,
then `signoff run` on each configuration, then prints signoff/pending. `make signoff` runs the
sign-off alone.

## Layout of the repository

| Path | What |
|---|---|
| spice/ | the blocks, one hand-written subcircuit a file, reasons for the sizes beside the devices |
| rtl/col_counter.sv | the counter (synthesisable SystemVerilog); rtl/synth_cells.sh synthesises it into sky130_fd_sc_hd cells |
| benches/ | plain ngspice decks, one a bench of signoff/aldlume.toml; benches/inc/ holds the bench-side parts (supplies through package impedance, the reference current, VREF's buffer, the column load, the photodiode's charge model, the line timing) |
| benches/cds_noise.py | the CDS-weighted read-noise integral of the read_noise bench |
| model/sf_sizing.py | the 1/f-optimal follower sizing, from the kit's model cards |
| tests/ | the project's own tests; tests/cases/ its typed-in inputs; tests/faults/ planted faults |
| signoff/ | the sign-off configuration, the locked limits (an equal copy), the pending list |
| docs/ | review table (docs/review.md), design notes (docs/design-notes.md), the follower's noise curve (docs/sf_sizing.png, written by `make sizing` from model/sf_sizing.py) |
| doc/design_review.rst | the cases of the second review of the plan, and what became of them |

## Blocks and ports

The architecture's blocks and ports hold, with these changes (and their reasons):

| Block | Ports | Change |
|---|---|---|
| pixel_pair | COL PDA PDB TXA TXB RSTA RSTB RSA_N RSB_N VRST AGND | none. Levels: VRST 0.12 V; TX, RST and the row select's on level -0.3 V (design review R9 asks the gates on FD 0.15 V below both terminals; the row select at -0.3 V keeps the follower's gain at 0.98). The row-select off level is the chip's filtered rail (AVDD through two RC sections), not AVDD itself: otherwise the ripple on 478 off gates reaches COL. |
| col_bias | COL VBP VBPC SMP AVDD AGND | SMP and AGND added. The gates sample VBP while SMP is high (0 to 1.9 us of each line) and hold it on 3.4 pF to AVDD for the rest of the line: wired to VBP, bias_gen's noise reached the follower current and gave 4.6 e- rms (read_noise, tt). AGND is the sampling switch's body. VBPC is not used: a cascode does not fit the 0.4 V that col_bias has at ss_cold. |
| bias_gen | IREF VBP VBPC VBN VBNC AVDD AGND | none |
| ota | INP INN OUT VBP VBPC VBN VBNC AVDD AGND | none; VBN is not used (the sinks are a self-biased, degenerated mirror, for noise) |
| cap_array | VIN INN OUT VREF AZ1 G64 AVDD AGND | none |
| col_amp | VIN OUT VREF AZ1 G64 VBP VBPC VBN VBNC AVDD AGND | none |
| comparator | VAMP RAMP AZ2 CMP VBP VBN AVDD AGND DVDD DGND | none; VBN now sets the delay that releases stage 2 after stage 1 |
| col_counter | clk rst_n cmp up en, count[9:0] | none |

Line timing (benches/inc/line_timing.inc) is the architecture's, with SMP added.

## References

- A. Boukhayma, A. Peizerat, C. Enz, "A Sub-0.5 Electron Read Noise VGA Image Sensor in a
  Standard CMOS Process", Section III (the follower's 1/f expression).
- M. Tian et al., "Striving for Small-Signal Stability" (the two-injection loop gain of ota_stb).
