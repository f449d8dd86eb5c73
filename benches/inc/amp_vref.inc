* Bench-side VREF for the column amplifier: the OTA's non-inverting input and the parking level of
* the unused feedback units. Estimate of a reference buffer shared along the row of columns: its
* output resistance seen by one column (500 ohm) and the local decoupling (10 pF). Not IP.
* Parameters: vref (default 0.55 V, the architecture's level for INN and INP), vref_ac (AC magnitude,
* 0 unless a bench sets it after this file). Needs supplies.inc.
.param vref=0.55 vref_ac=0
Vvref_src vref_src 0 dc {vref} ac {vref_ac}
Rvref_drv vref_src vref 500
Cvref_dc vref agnd 10p
