* bias_gen: mirrors the bench's 1 uA reference current into the column's four bias lines.
*
* Contract with the blocks that use these lines (each current source is a whole multiple of a unit):
*   VBN   unit nfet_01v8 W=2 L=2, source at AGND, carries 1.0 uA
*   VBP   unit pfet_01v8 W=2 L=2, source at AVDD, carries 1.0 uA
*   VBNC  gate of NMOS cascodes (nfet_01v8 L=1, W=8 a uA): holds its source at about 0.27 V
*   VBPC  gate of PMOS cascodes (pfet_01v8 L=2, W=14 a uA): holds a unit source at V_SD about 0.2 V
* VBP and VBPC are diode voltages below AVDD and are decoupled to AVDD, so that the PMOS sources
* see their gate move with the supply and their current does not follow supply ripple (design
* review R10). VBN and VBNC are decoupled to AGND. Nothing here biases itself: with IREF absent
* every line sits at its rail, so there is no start-up state.
* Current: 1 uA (IREF) + 2 uA (VBP leg) + 1 uA (VBNC leg) + 1 uA (VBPC leg) = 5 uA from AVDD
* and the reference, within the 6 uA budget.
* Junction areas: W x 0.29 um per side (one contact row), perimeter 2 W + 0.58 um.

.subckt bias_gen IREF VBP VBPC VBN VBNC AVDD AGND

* --- VBN: the reference current's own diode, one unit (2/2 at 1 uA, V_GS 0.64 V at tt).
*     L = 2 um keeps channel-length modulation between diode (V_DS 0.64 V) and sinks (0.2 V) near 2%.
XMN0 IREF IREF AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBN is IREF's voltage through a high-resistance poly link (0.35 x 20 um, about 19 kohm) into
* 0.5 pF of MIM to AGND (16 x 16 um): no DC current flows in the link, and the pair keeps the
* reference pin's wiring and the diode's noise above about 3 MHz off the sinks.
XRN0 IREF VBN AGND sky130_fd_pr__res_high_po w=0.35 l=20
XCN0 VBN AGND sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* --- VBP: two unit NMOS sinks pull 2 uA through two unit PMOS diodes. Twice the unit current
*     halves the diode's noise voltage against a one-unit leg (gm 20 uS), which col_bias copies.
XMN1 VBP VBN AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 VBP VBN AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Decoupling VBP to AVDD: pfet_01v8 gate capacitors (V_SG 1.15 V, inverted, about 8.5 fF/um^2),
* four of 10 x 10 um = 3.4 pF. Against the few fF that VBP has to ground (NMOS drain, gate-drain
* overlaps of the sources) this holds V(AVDD) - V(VBP) within about 0.2% of a supply ripple at 1 MHz.
XCP1 AVDD VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP2 AVDD VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP3 AVDD VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP4 AVDD VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* --- VBNC: one unit PMOS source (1 uA) into an nfet diode at the OTA's NMOS cascode density (8/1 a
*     uA, its XNC 16/1 at 2 uA) over about 270 kohm of poly: the cascode's source (the fold node)
*     then sits near I R at every temperature, where a long narrow diode let it move with the
*     diode's own drop. 260 um of poly gave the OTA's output 24 mV below its 0.50 V bottom at ss_hot
*     but A0 68 dB at ff_hot (its sinks nearer triode); 280 um keeps A0 at 70 dB and 15 mV.
XMP3 VBNC VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 VBNC VBNC VNCR AGND sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN3 VNCR AGND AGND sky130_fd_pr__res_high_po w=0.35 l=280
* nfet gate capacitor to AGND (V_GS 0.88 V, inverted), 10 x 10 um, about 0.8 pF.
XCNC AGND VBNC AGND AGND sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* --- VBPC: one unit NMOS sink (1 uA) from a pfet diode at the OTA's cascode density (14/2 a uA,
*     its XPC 28/2 at 2 uA) under about 190 kohm of poly: the cascode's source then sits one
*     diode drop above VBPC, and the unit source above it keeps V_SD = I R, 0.18 to 0.22 V from
*     -20 to 85 C (ota_range, vsd at the four corners), where a plain narrow diode gave 0.19 to
*     0.28 V and cost the OTA's output 8 mV of its top at ss_hot.
XMN4 VBPC VBN AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 VBPC VBPC VPCR AVDD sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRP4 AVDD VPCR AGND sky130_fd_pr__res_high_po w=0.35 l=190
* pfet gate capacitor to AVDD, 10 x 10 um, about 0.85 pF.
XCPC AVDD VBPC AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Wiring estimate: each bias line runs about 100 um along the column on metal 2 (about 10 fF),
* mostly over the substrate; the part to AVDD or AGND shields is left in the decoupling above.
CWVBN VBN AGND 10f
CWVBP VBP AGND 10f
CWVBNC VBNC AGND 10f
CWVBPC VBPC AGND 10f
.ends bias_gen
