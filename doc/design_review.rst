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
3.35 us and 7.85 us of the line.

Case 2: supply ripple on the unselected row-select gates
--------------------------------------------------------

Each unselected row-select pfet has its source and well on COL and its gate at the off level.
From a rippling AVDD, 478 such gates couple the ripple into COL; the plan's psrr bench drove
them from a quiet source, so it could not see it.

Held for the plan, and worse than the estimate. The off level is now the chip's filtered rail
(rsoff_filter in benches/inc/column_load.inc: AVDD through two RC sections of the kit's poly
resistor and MIM), and the psrr bench derives it from the rippling AVDD. The psrr bench at tt
(schematic), run on copies of its deck with only the rail changed: the off gates on AVDD itself
9.9 dB; one RC section 36.3 dB; two sections 47.6 dB (the design); a quiet rail 47.3 dB.

Case 3: the ramp pulls VAMP through the comparator's capacitors
---------------------------------------------------------------

While the ramp falls, it drives a current through the capacitors of the summing node into VAMP,
and VAMP (the amplifier's closed-loop output resistance) moves with a time constant of tau_amp.
A small packet crosses early, while that pull is still building, and would read low; a 200 e-
packet crosses late and passes. The estimate (9 % low at 20 e-) took Cs = 100 fF.

Wrong for this design. The comparator's capacitors are 26.6 fF each, a quarter of the estimate's,
and the channel bench at tt (schematic) on the plan's timing reads the 20 e- line 17 counts above
the dark line against P / 10 = 17.17, and the 200 e- line within 0.15 % of P. The suggested fix
was tried first (each ramp started 1.28 us, four tau_amp, before its count window, from 0.429 V
above its auto-zero level, equally in both conversions): the 20 e- line read 18 counts against
16.98 and the 200 e- line 1.87 % high, so the plan's timing stays. The pull is still real where a
gain is read across a ramp (case 1). The 20 e- conversion check stays: the channel bench converts
a 20 e- line and the project's row conversion_20e holds it to P / 10 within 1.5 counts.
