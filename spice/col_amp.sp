* col_amp: the column amplifier, gain 1 or 64 (G64 high), inverting, referred to VREF.
* The OTA's non-inverting input is VREF; cap_array closes the loop from OUT to INN.
* VIN is the column line (COL), OUT is VAMP. Plain SPICE, included by the decks that need it
* (ota and cap_array are the listed cells; this level only wires them).
* OUT's load depends on the gain: the OTA's own 76 fF is sized for gain 64 (how closely VAMP follows
* the column line after the transfer, against read noise: ota.sp); cap_array adds CG1, 145 fF, at
* gain 1 only, for that loop's phase margin.
.subckt col_amp VIN OUT VREF AZ1 G64 VBP VBPC VBN VBNC AVDD AGND
XOTA VREF INN OUT VBP VBPC VBN VBNC AVDD AGND ota
XCAP VIN INN OUT VREF AZ1 G64 AVDD AGND cap_array
.ends col_amp
