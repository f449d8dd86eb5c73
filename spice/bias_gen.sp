* Bias generator
.subckt bias_gen IREF VBP VBPC VBN VBNC AVDD AGND

* VBN
* reference diode, one unit; L 2: diode and sinks match within 2 %
XMN0 IREF IREF AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RC filter: pin wiring and diode noise kept off the sinks
XRN0 IREF VBN AGND sky130_fd_pr__res_high_po w=0.35 l=20
XCN0 VBN AGND sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* VBP
* 2 uA leg: half the noise voltage that col_bias copies
XMN1 VBP VBN AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 VBP VBN AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* decoupling, 3.4 pF to AVDD: VBP follows supply ripple (R10)
XCP1 AVDD VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP2 AVDD VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP3 AVDD VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP4 AVDD VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBNC
* diode at the OTA cascode's density over poly: fold node near I R
* 280 um of poly: A0 70 dB at ff_hot, bottom 15 mV inside
XMP3 VBNC VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 VBNC VBNC VNCR AGND sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN3 VNCR AGND AGND sky130_fd_pr__res_high_po w=0.35 l=280
* decoupling to AGND
XCNC AGND VBNC AGND AGND sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBPC
* diode at the OTA cascode's density under poly: source V_SD near I R
XMN4 VBPC VBN AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 VBPC VBPC VPCR AVDD sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRP4 AVDD VPCR AGND sky130_fd_pr__res_high_po w=0.35 l=190
* decoupling to AVDD
XCPC AVDD VBPC AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wiring estimate
CWVBN VBN AGND 10f
CWVBP VBP AGND 10f
CWVBNC VBNC AGND 10f
CWVBPC VBPC AGND 10f
.ends bias_gen
