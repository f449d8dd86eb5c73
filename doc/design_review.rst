Second review of the plan: cases and what became of them
=========================================================

Three cases were found by reading the plan and the specification; nothing had been simulated.
Each is entered here as it held for the plan, in brief, with the run that now shows it and the
change it brought. Figures are from the schematic (no block is drawn yet) and name their bench.

Case 1: the conversion row judged its prediction on the waveform it judged
--------------------------------------------------------------------------

The plan measured conversion gain (CG) and column gain (G) in the same run as the code, from
COL's and VAMP's own steps. The prediction P = 200 CG G / 3 mV then reduces to VAMP's step over
3 mV, so a VAMP that clipped, or a feedback array at half its units (gain 32), would still read
within 3 %. Nothing held G near 64 or 1.

Held for the plan. Now the channel bench takes CG from a second column on the same row lines
(pixel_pair, col_bias, column load and the amplifier's input capacitance: the pixel_cg method on
its own circuit) and G from a third column's amplifier, a small step at VIN read where it has
settled and no ramp moves, at gain 64 and at gain 1. The project's own rows gain64 (60.8 to 67.2)
and gain1 (0.95 to 1.05) hold the gains. Reading G across the reset ramp first gave 59.6 instead
of 62.5: the ramp pulls VAMP through the comparator's capacitors (case 3), so the reads sit at
3.35 us and 6.9 us of the line.

Case 2: supply ripple on the unselected row-select gates
--------------------------------------------------------

Each unselected row-select pfet has its source and well on COL and its gate at the off level.
From a rippling AVDD, 478 such gates couple the ripple into COL; the plan's psrr bench drove
them from a quiet source, so it could not see it.

Held for the plan. The off level is now the chip's filtered rail (rsoff_filter in
benches/inc/column_load.inc: AVDD through two RC sections of the kit's poly resistor and MIM),
and the psrr bench derives it from the rippling AVDD. With one section (about 28 dB at 1 MHz)
the gates still cost 5 dB: psrr at tt 31.6 dB, against 36.5 dB with a quiet rail (psrr bench,
tt, before col_bias's gate was sampled). Two sections put that ripple about 56 dB down.

Case 3: the ramp pulls VAMP through the comparator's capacitors
---------------------------------------------------------------

While the ramp falls, it drives a current through the two capacitors of the summing node into
VAMP, and VAMP (the amplifier's closed-loop output resistance) moves with a time constant of
tau_amp. A small packet crosses early, while that pull is still building, and reads low; a
200 e- packet crosses late and passes.

Held for the plan. Each ramp now starts 1.28 us (four tau_amp) before its count window, from
0.429 V above its auto-zero level, the same in both conversions (benches/inc/line_timing.inc),
so the pull has settled equally when counting starts. The channel bench converts a 20 e- line
too and the project's row conversion_20e holds it to P / 10 within 1.5 counts. At tt the 20 e-
line reads 18 counts above the dark line against P / 10 = 17.0 (channel bench, tt).
