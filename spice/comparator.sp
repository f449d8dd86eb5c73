* Column comparator
.subckt comparator VAMP RAMP AZ2 CMP VBP VBN AVDD AGND DVDD DGND

* input capacitors, 26.6 fF
* size set by matching: gain sigma 0.18 %
* each its own instance: own mismatch draw
XCV X VAMP sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCR X RAMP sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* Y matches X: same C, same switch charge
XCY1 Y AGND sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCY2 Y AGND sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* stage 1
* tail, 6 units: the pair's gm sets the delay
XMT T VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair
* lvt for the tail's headroom; well on T
* small gate: X's divider stays near 0.47
XM1 D1 X T T sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 O1 Y T T sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* mirror load
* short L: stage-1 lag near 10 ns, not 75
XM3 D1 D1 AGND AGND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 O1 D1 AGND AGND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* stage 2, auto-zeroed through Cc
* M5 2/3 of M3: trips where O1 left it
XM5 O2 G5 AGND AGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source, 2 units
XM6 O2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cc ten times G5's C: little switch charge
XCC G5 O1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* band limit on O1
* 9.2 fF: a third less noise for 2 to 5 ns
XCBW O1 AGND sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* auto-zero switches
* SZ opens 30 ns after SX, SY; L 0.15 for least charge
XSX X AZI D1 AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSY Y AZI O1 AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSZ G5 AZS O2 AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* AZ2 buffer
XB1P AZB AZ2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB1N AZB AZ2 AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P AZI AZB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N AZI AZB AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage-2 release, about 30 ns
* pull-down one VBN unit into 40 fF
XB3P AZIB AZI AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB3N AZIB AZI AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P AZS0 AZIB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N AZS0 AZIB DL AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL DL VBN AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD AZS0 AGND sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XB4P AZSB AZS0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB4N AZSB AZS0 AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB5P AZS AZSB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB5N AZS AZSB AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output NOR2 on DVDD
* low threshold, near M5's V_GS
XNP1 NP O2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP2 CMP AZS NP DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN1 CMP O2 DGND DGND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN2 CMP AZS DGND DGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring estimate
* X and Y equal, as the layout must keep them
CWX X AGND 2f
CWY Y AGND 2f
CWD1 D1 AGND 1f
CWO1 O1 AGND 1f
CWO2 O2 AGND 1f
CWG5 G5 AGND 0.5f
CWT T AGND 1f
.ends comparator
