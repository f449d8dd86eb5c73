* Reference current into bias_gen, bench-side
* 200 Mohm, 0.5 pF: a cascoded source elsewhere on the chip
* needs supplies.inc first
.param iref=1u
Iref avdd_brd iref {iref}
Rref_out avdd_brd iref 200meg
Cref_w iref 0 0.5p
Xbias iref vbp vbpc vbn vbnc avdd agnd bias_gen
