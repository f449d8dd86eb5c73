* col_amp: the column amplifier, gain 1 or 64 (G64 high), inverting, referred to VREF.
* The OTA's non-inverting input is VREF; cap_array closes the loop from OUT to INN.
* VIN is the column line (COL), OUT is VAMP. Plain SPICE, included by the decks that need it
* (ota and cap_array are the listed cells; this level only wires them).
.subckt col_amp VIN OUT VREF AZ1 G64 VBP VBPC VBN VBNC AVDD AGND
XOTA VREF INN OUT VBP VBPC VBN VBNC AVDD AGND ota
XCAP VIN INN OUT VREF AZ1 G64 AVDD AGND cap_array
.ends col_amp
