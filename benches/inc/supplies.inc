* Supplies through package and grid, bench-side
* estimates: 2 nH and 0.3 ohm a pin, grid 1 ohm
* chip decoupling 50 pF, 2 ohm damps the package
* AGND, DGND apart: no counter current in the amplifier's ground
* avdd_ac: a deck may set it after this file
.param avdd_ac=0
Vavdd_brd avdd_brd 0 dc {vdd} ac {avdd_ac}
Lavdd avdd_brd avdd_pk 2n
Ravdd avdd_pk avdd 1.3
Cavdd_chip avdd avdd_dc 50p
Ravdd_dc avdd_dc agnd 2
Lagnd agnd_pk 0 2n
Ragnd agnd agnd_pk 1.3
Vdvdd_brd dvdd_brd 0 dc {dvdd}
Ldvdd dvdd_brd dvdd_pk 2n
Rdvdd dvdd_pk dvdd 1.3
Cdvdd_chip dvdd dvdd_dc 50p
Rdvdd_dc dvdd_dc dgnd 2
Ldgnd dgnd_pk 0 2n
Rdgnd dgnd dgnd_pk 1.3
