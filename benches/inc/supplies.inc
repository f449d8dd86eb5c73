* Bench-side supplies: the board's AVDD and DVDD reach the chip through package and grid impedance.
* Estimates, not IP: bond wire and package 2 nH and 0.3 ohm a pin; on-chip grid 1 ohm; the rest of
* the chip's decoupling on each domain 50 pF with 2 ohm of series resistance (it damps the package).
* Node 0 is the board's ground; AGND and DGND are separate pins with paths of their own, so the
* counter's current does not flow in the amplifier's ground.
* Parameters: vdd and dvdd (the corner's), avdd_ac (AC magnitude on AVDD, 0 unless a bench sets it;
* the psrr bench sets it after this file).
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
