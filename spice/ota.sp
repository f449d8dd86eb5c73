* Column amplifier OTA
.subckt ota INP INN OUT VBP VBPC VBN VBNC AVDD AGND

* tail
* no cascode: 0.36 V left at ss_cold (R2)
XT TAIL VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* lvt for the tail's headroom (R2); L 1 for A0
* W 20: gate about 3 Cu, noise gain under 70 (R6)
X1 F1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
X2 F2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror sinks
* degenerated, gm R 1.1: else they set the noise
* L 3: mirror pole clear of the gain-1 crossover
XN1 F1 D1 R1 AGND sky130_fd_pr__nfet_01v8 w=13.5 l=3 ad=3.92 as=3.92 pd=27.58 ps=27.58
XN2 F2 D1 R2 AGND sky130_fd_pr__nfet_01v8 w=13.5 l=3 ad=3.92 as=3.92 pd=27.58 ps=27.58
* degeneration, 9 kohm
XRS1 R1 AGND AGND sky130_fd_pr__res_high_po_0p35 l=8
XRS2 R2 AGND AGND sky130_fd_pr__res_high_po_0p35 l=8

* NMOS cascodes
* 8/1 a uA: fold nodes at 0.27 V, room for the sink
XNC1 D1 VBNC F1 AGND sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2 OUT VBNC F2 AGND sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* top sources
* two units: slew 7 V/us, 25 mV more top
XP1 S1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 S2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascodes
* L 2: OUT's top 1.25 V at ss_hot (R8)
XPC1 D1 VBPC S1 AVDD sky130_fd_pr__pfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPC2 OUT VBPC S2 AVDD sky130_fd_pr__pfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58

* gain-64 load, 76 fF
* light: VAMP follows COL after TX; costs noise
XCL OUT AGND sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends ota
