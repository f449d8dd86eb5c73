* cap_array: the column amplifier's switched-capacitor network.
*
*   VIN --[64 Cu]-- INN --+--[Cu]---------------------------------+-- OUT
*                         +--S1--A--[63 Cu]--B--S3 (TG)-----------+
*                         |      S2         S4                    |
*                         |     VREF       VREF                   |
*                         +--SAZ (AZ1) ---------------------------+
*                         +--SAZD (dummy, AZ1B)                   |
*                                                  AGND--SG1--NL--[CG1]--+  (gain-1 and auto-zero load)
*                                                             +--SN------+  (SN on at gain 64, AZ1 open)
*
* Gain 64 (G64 high): feedback Cu alone; the 63 switched units have both plates on VREF (S2, S4)
* and reach INN only through S1's off capacitance (a few fF), so they do not load INN to AC ground
* (design review R6): noise gain (64 Cu + Cu + C_INN) / Cu, with C_INN the OTA's input (about 62 fF)
* plus S1, SAZ, SAZD and the wiring, about 80 fF in all: 68.2 to 69.6 over the four corners
* (ota_stb bench, from its broken loop at 10 kHz), 64.8 to 65.0 in the closed loop (read_noise
* bench, the row), against 70 allowed (schematic).
* Gain 1 (G64 low): S1 and S3 put the 63 units in parallel with the fixed one: 64 Cu / 64 Cu,
* and SG1 grounds CG1, which the OTA needs on OUT at gain 1 (its own load is sized for gain 64).
* AZ1 high: SAZ closes OUT to INN (the OTA in unity feedback stores its offset on INN), and SG1
* grounds CG1 at either gain: the unity-feedback loop needs it more than gain 1 does.
*
* Cu: cap_mim_m3_1 3 x 3 um, C = 2 fF/um^2 x 3.15^2 = 19.8 fF at nominal; each unit its own
* instance, so each draws its own mismatch: sigma(Cu) = 0.47% / 3.15 = 0.15%, and the gain
* 64 Cu / Cu has sigma about 0.15% (the fixed unit dominates), against 0.25% allowed with the OTA;
* the gain_mismatch bench, which reads the conversion gain with the comparator's two capacitors,
* finds 0.26% (30 samples, MOS and MIM mismatch, tt, schematic).
* 64 Cu = 1.27 pF on the column line, within the 2 to 3 pF that tau_COL assumes.
* Plates: c0 is the capm top plate, c1 the metal-3 bottom plate (Magic extracts them in that order).
* Top plates go to INN, A and NL (the high-impedance side), bottom plates to VIN, OUT and B (driven),
* so the bottom plates' capacitance to the substrate, which the kit's model omits, lands on driven nodes.
*
* Controls: AZ1 and G64 are AVDD-domain logic inputs, active high, from a driver with real edges.
* SAZ's gate is AZ1 itself, so a bench can bias it into weak conduction to hold INN for .op, .ac and
* .noise with AZ1 open (design review R5). The dummy SAZD gets AZ1B from a local inverter; G64 is
* inverted once (G64B) and again (G64D) so the gain switches see clean local levels.
* Junction areas: W x 0.29 um per side (one contact row), perimeter 2 W + 0.58 um.

.subckt cap_array VIN INN OUT VREF AZ1 G64 AVDD AGND

* --- Control inverters: minimum nfet 0.42/0.15, pfet 0.84/0.15 (balanced edges, a few fF of load).
XIA1N AZ1B AZ1 AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIA1P AZ1B AZ1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIG1N G64B G64 AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIG1P G64B G64 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIG2N G64D G64B AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIG2P G64D G64B AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* --- Load select: LB = NAND(G64, AZ1B) grounds CG1 (SG1) at gain 1 or while AZ1 is high;
* LN = NOR(LB, AZ1) ties NL to OUT (SN) otherwise. SN opens on AZ1 itself before SG1 closes, and
* closes only after LB has fallen: break before make both ways, so OUT never sees AGND.
XLBN1 LB G64 LBM AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
XLBN2 LBM AZ1B AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
XLBP1 LB G64 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLBP2 LB AZ1B AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLNN1 LN LB AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLNN2 LN AZ1 AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLNP1 LNM LB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
XLNP2 LN AZ1 LNM AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26

* --- Auto-zero switch OUT-INN and its charge-injection dummy on INN.
* SAZ 0.84/0.15: about 4 kohm on at VREF, against 1.3 pF on INN (5 ns); its channel and overlap
* charge leave INN as AZ1 falls, and SAZD (0.42/0.15, half the channel, same overlap per side times
* two) takes it back as AZ1B rises. Step at OUT at gain 64, 1 us after AZ1 opens through a 2 kohm
* driver with 5 ns edges, COL's drift included: -1.1 to 11.1 mV over the four corners (channel
* bench, schematic; 11.1 at ff_hot, 6.1 there with the OTA's earlier 220 fF on OUT, where more of
* the switch's charge went to OUT), budget 20 mV.
XSAZ OUT AZ1 INN AGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSAZD INN AZ1B INN AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- Gain switches (static during a frame).
* S1, INN side of the switched units, on at gain 1: nfet 4/0.15, a few hundred ohms at INN = 0.55 V,
* so its zero with 63 Cu (1.25 pF) stays far above the gain-1 crossover; off at gain 64 with its
* gate at AGND, leaving about 3 fF (overlap and junction) on INN. Its junction on INN is about half
* of INN's leakage at 85 C: VAMP drifts 0.16 to 0.18 mV/us at ss_hot and ff_hot with AZ1 open (about
* 0.7 mV over a 4.5 us CDS interval, a quarter of a count); S1 at W = 1 halves that drift.
XS1 A G64B INN AGND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S2 parks A on VREF at gain 64 (carries no signal): minimum nfet.
XS2 A G64D VREF AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* S3, OUT side, on at gain 1: transmission gate 4/0.15 + 4/0.15, since OUT at gain 1 follows the
* column's swing above VREF (the nfet alone weakens above about 0.9 V).
XS3N B G64B OUT AGND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3P B G64D OUT AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S4 parks B on VREF at gain 64: minimum nfet.
XS4 B G64D VREF AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- Gain-1 and auto-zero load. The OTA carries 76 fF on OUT, sized for gain 64, where more load
* would slow VAMP's tracking of the column line after the transfer (ota.sp). Gain 1 and the
* auto-zero loop (unity feedback) have the largest feedback factors and need about 220 fF for their
* phase margin (ota_stb bench). CG1, MIM 15 x 15 um (2 fF/um^2 x 15.15^2 = 459 fF), is grounded
* by SG1 at gain 1 and while AZ1 is high: the auto-zero loop's phase margin 62.2 to 64.9 deg over the
* four corners with 145 fF, 64.9 to 67.7 with 346 fF, 66.4 to 69.2 with 459 fF (ota_stb, schematic).
* SG1, nfet 2/0.5 with its gate at LB, is 1.2 to 1.6 kohm on
* (one-device .op, ff_hot and ss_hot): a zero with CG1 near 220 MHz, far above the 6 to 10 MHz
* crossovers; L = 0.5 rather than 0.15 cuts its leakage from NL at gain 64 from 50 to 9 pA (ff_hot,
* 1 V across it), which OUT supplies through SN. At gain 64 SN ties NL to OUT, so CG1 holds no
* charge and loads nothing; OUT sees only NL's junctions and wire (about 3 fF). Left floating
* instead, NL followed OUT down when TX rails it and dipped to -0.4 V (ss_hot), forward-biasing
* SG1's junction into the substrate beside the array (about 14 fC a line). SN, minimum nfet with
* its gate at LN, conducts whenever OUT is below about 0.8 V, so NL can never go below OUT; above
* that it is off with no charge on CG1 and NL follows OUT through it. When AZ1 opens at gain 64,
* CG1's charge stays between its plates as SN shorts them; only NL's few fF come from OUT, which
* the OTA supplies while INN holds its charge.
XCG1 NL OUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XSG1 NL LB AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN NL LN OUT AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Input array: 64 units, bottom plate (c1, metal 3) on VIN, top plate (c0, capm) on INN.
XCI0 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI1 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI2 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI3 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI4 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI5 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI6 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI7 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI8 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI9 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI10 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI11 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI12 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI13 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI14 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI15 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI16 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI17 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI18 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI19 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI20 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI21 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI22 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI23 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI24 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI25 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI26 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI27 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI28 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI29 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI30 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI31 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI32 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI33 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI34 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI35 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI36 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI37 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI38 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI39 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI40 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI41 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI42 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI43 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI44 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI45 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI46 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI47 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI48 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI49 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI50 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI51 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI52 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI53 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI54 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI55 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI56 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI57 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI58 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI59 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI60 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI61 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI62 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI63 INN VIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Feedback unit, always in: top plate on INN, bottom plate on OUT.
XCF0 INN OUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Switched feedback units: top plates on node A, bottom plates on node B.
XCF1 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF2 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF3 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF4 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF5 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF6 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF7 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF8 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF9 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF10 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF11 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF12 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF13 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF14 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF15 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF16 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF17 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF18 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF19 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF20 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF21 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF22 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF23 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF24 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF25 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF26 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF27 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF28 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF29 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF30 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF31 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF32 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF33 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF34 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF35 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF36 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF37 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF38 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF39 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF40 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF41 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF42 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF43 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF44 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF45 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF46 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF47 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF48 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF49 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF50 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF51 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF52 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF53 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF54 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF55 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF56 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF57 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF58 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF59 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF60 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF61 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF62 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF63 A B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends cap_array
