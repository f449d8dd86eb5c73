* ota: the column amplifier's operational transconductance amplifier.
* Single-ended folded cascode, pfet_01v8_lvt input pair, 18 uA from AVDD.
*
*   AVDD ---+-------------------+------------------+
*           XT (14 u)           XP1 (2 u)          XP2 (2 u)        PMOS sources on VBP
*           |                   S1                 S2
*         TAIL                  XPC1 (VBPC)        XPC2 (VBPC)      PMOS cascodes
*        /    \                 D1 -----+          OUT ---+-- XCL (gain-64 load, MIM)
*   INP-X1    X2-INN            XNC1 (VBNC)        XNC2 (VBNC)      NMOS cascodes
*       |      |                F1                 F2
*       +------|----------------+                  |
*              +-----------------------------------+
*                               XN1 (gate D1)      XN2 (gate D1)    NMOS mirror sinks
*                               XRS1               XRS2             degeneration, to AGND
*
* Currents: tail 14 uA (7 uA each input), top sources 2 uA each, sinks 9 uA each: 14 + 2 + 2 = 18 uA.
* The sinks form a wide-swing cascode mirror whose gate is the diode side's cascode drain D1: the top
* sources (VBP) set the branch current and the mirror turns the pair's difference into OUT. INN's
* device folds into the output branch: INN up -> OUT down.
* VBN is not used here: the sinks are a self-biased mirror, sized and degenerated for noise rather
* than as copies of the VBN unit. The port stays so the block keeps the architecture's pin list.
* Junction areas: W x 0.29 um per side (one contact row), perimeter 2 W + 0.58 um.
* Operating points below: the ota_stb bench's circuit (gain 1, with bias_gen), schematic, at tt
* (1.8 V, 27 C) unless a corner is named.

.subckt ota INP INN OUT VBP VBPC VBN VBNC AVDD AGND

* Tail: 14 VBP units (2/2, 1 uA each). No cascode: at ss_cold (1.62 V, -20 C) the tail node sits at
* VREF + V_SG(lvt) = 0.55 + 0.71 = 1.26 V, leaving 0.36 V for the source (V_DSAT 0.15 V); a cascode
* would need about 0.3 V more (design review R2).
XT TAIL VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair: lvt (R2), 20/1 at 7 uA: gm 89 uS at tt, 82 at ss_hot, 99 at ss_cold. L = 1 halves the
* drain conductance against L = 0.5 (A0); W = 20 keeps the gate at about 62 fF, three units of Cu,
* so the noise gain at gain 64 stays under 70 (R6), with 20 um^2 of gate against 1/f.
* Bulk tied to the source (own n-well): no body effect, and the tail keeps its room.
X1 F1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
X2 F2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Mirror sinks, 9 uA each: 13.5/3 over about 9 kohm of poly. The sinks carry the input current and
* the branch current, so undegenerated their gm (127 uS) exceeds the pair's and they would set the
* OTA's noise (0.9 e- each at the sense node, CDS-weighted, a fifth of its power 1/f). With gm R = 1.1 their
* noise current falls by (1 + gm R)^2 and the resistor's own 4kT/R takes its place: 0.39 + 0.28 e-
* (device + resistor) each. The 80 mV across R still leaves the sink at V_DS 0.18 to 0.24 V against
* V_DSAT 0.11 to 0.15 V. L = 3 keeps the gates near 0.23 pF each: the mirror pole at D1, which
* degeneration lowers, then stays far enough above the gain-1 crossover (PM about 70 deg).
XN1 F1 D1 R1 AGND sky130_fd_pr__nfet_01v8 w=13.5 l=3 ad=3.92 as=3.92 pd=27.58 ps=27.58
XN2 F2 D1 R2 AGND sky130_fd_pr__nfet_01v8 w=13.5 l=3 ad=3.92 as=3.92 pd=27.58 ps=27.58
* res_high_po 0.35 x 8 um: about 9 kohm at tt (10 kohm at ss, high resistance). The pair shares one
* mismatch only through the mirror's ratio, which auto-zero takes out with the rest of the offset.
XRS1 R1 AGND AGND sky130_fd_pr__res_high_po_0p35 l=8
XRS2 R2 AGND AGND sky130_fd_pr__res_high_po_0p35 l=8

* NMOS cascodes on VBNC, 2 uA each: 16/1. L = 1 doubles gm/gds against L = 0.5 (gm/gds about 110);
* W/L = 8 a uA (twice the contract's density) lowers V_GS so the fold nodes sit at 0.27 V (0.33 V
* at ss_hot) instead of 0.2 V: room for the sink and its resistor; OUT still swings down to 0.49 V at
* ss_hot.
XNC1 D1 VBNC F1 AGND sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2 OUT VBNC F2 AGND sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Top sources: 2 VBP units each (2 uA): the output's sourcing current (slew 2 uA / 0.3 pF = 7 V/us,
* against about 2 V/us that a 200 e- step through tau_COL asks). Two units rather than three lower
* the cascode's saturation voltage and the sources' gds: OUT's top gains about 25 mV at ss_hot.
XP1 S1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 S2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascodes on VBPC: 28/2. VBPC leaves the sources 0.18 V at tt, 0.24 V at ss_hot (0.155 V at
* ss_cold). Near OUT = 1.25 V at ss_hot the cascode keeps only about 0.13 V and its gm/gds sets OUT's
* top. By the ota_stb bench's measure at ss_hot, L = 0.5 gave 1.218 V, L = 1 1.245 V, L = 2 1.254 V
* (R8 asks 1.25 V); W/L = 14 is the widest that did not move it. Its large gate sits on S1, S2,
* whose pole does not enter the signal path.
XPC1 D1 VBPC S1 AVDD sky130_fd_pr__pfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPC2 OUT VBPC S2 AVDD sky130_fd_pr__pfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58

* Output load at gain 64, MIM 6 x 6 um, about 76 fF: with the comparator's input (27 fF while it
* auto-zeroes), the feedback unit, the cascodes' drains, cap_array's parked gain-1 load and the
* wiring, about 150 fF (C_L,eff); gain-64 loop crossover 1.5 to 1.9 MHz over the four corners
* (ota_stb bench's gain-64 copy, schematic). This load trades read noise against how closely VAMP
* follows the column line after the transfer. TX's kick rails the amplifier; the column line then
* comes back with a tail of its own (0.10 to 0.14 mV/us at COL at 85 C on the channel bench's
* column without amplifier, when the dark line crosses 2.6 us after TX falls), and VAMP lags that
* by about G tau dCOL/dt. With 220 fF here the amplifier added 1.9 counts (1.2 %) at ss_hot to what
* an amplifier without lag would read from the same column waveform, most of it on the dark line,
* and code_error_pct was 2.96 %; with 76 fF it adds 0.4 count (0.25 %), and code_error_pct is 0.14
* to 1.41 % over the four corners (channel bench, schematic).
* The amp_recovery case (tests/cases, schematic) recovers to 0.1 count 1.8 to 2.0 us after TX
* falls, against 2.5 to 2.8 us with 220 fF. The price is band for the follower's, col_bias's and
* the OTA's white noise: read noise 2.55 -> 2.86 e- at tt, 2.30 to 3.01 -> 2.56 to 3.40 e- over
* the corners (read_noise bench, an estimate from .noise). Gain 1 needs about 220 fF for its phase
* margin: cap_array switches the other 145 fF in at gain 1 only.
XCL OUT AGND sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends ota
