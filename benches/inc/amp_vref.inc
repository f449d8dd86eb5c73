* VREF buffer, bench-side
* 500 ohm, 10 pF: one buffer along the row of columns
* needs supplies.inc first
.param vref=0.55 vref_ac=0
Vvref_src vref_src 0 dc {vref} ac {vref_ac}
Rvref_drv vref_src vref 500
Cvref_dc vref agnd 10p
