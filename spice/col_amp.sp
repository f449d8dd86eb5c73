* Column amplifier, gain 1 or 64
.subckt col_amp VIN OUT VREF AZ1 G64 VBP VBPC VBN VBNC AVDD AGND
XOTA VREF INN OUT VBP VBPC VBN VBNC AVDD AGND ota
XCAP VIN INN OUT VREF AZ1 G64 AVDD AGND cap_array
.ends col_amp
