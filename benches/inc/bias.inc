* Bench-side reference current into bias_gen's IREF pin: 1 uA from a current source on the board's
* AVDD with a real output impedance (a cascoded reference elsewhere on the chip: 200 Mohm, and
* 0.5 pF of wiring). Gives the nodes vbp vbpc vbn vbnc to the blocks. Needs supplies.inc first.
.param iref=1u
Iref avdd_brd iref {iref}
Rref_out avdd_brd iref 200meg
Cref_w iref 0 0.5p
Xbias iref vbp vbpc vbn vbnc avdd agnd bias_gen
