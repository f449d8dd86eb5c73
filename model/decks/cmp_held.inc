* Comparator held as during the signal ramp
* AZ2 open; X and Y on noiseless 100 Gohm to their auto-zero levels (R5)
.param ramp_az=1.0
Xcmp vamp ramp az2 cmp vbp vbn avdd agnd dvdd dgnd comparator
Ccmp_load cmp dgnd 2f
Vramp_src ramp_src 0 dc {ramp_az} ac 0
Rramp ramp_src ramp 1k
Vaz2 az2 0 dc 0
Rhold_x xcmp.x xcmp.d1 100g noisy=0
Rhold_y xcmp.y xcmp.o1 100g noisy=0
