* Column bias
.subckt col_bias COL VBP VBPC SMP CUT AVDD AGND

* sampling switch
* minimum nfet: its charge settles before AZ1 opens
XSW VBP SMP VBPL AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold capacitance, 3.4 pF to AVDD
* on the sources' rail: gates follow AVDD ripple (R10)
XCF1 AVDD VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCF2 AVDD VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCF3 AVDD VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCF4 AVDD VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* current source, two units
XMB1 CBD VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 CBD VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cut switch, open while CUT is high
* no slewing of the line while TX holds the follower off
XSC COL CUT CBD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends col_bias
