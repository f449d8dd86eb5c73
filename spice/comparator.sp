* comparator: auto-zeroed two-stage continuous-time comparator of the single-slope converter.
*
* Ports: VAMP (column amplifier output), RAMP (shared ramp), AZ2 (auto-zero, logic, active high,
* AVDD domain), CMP (output, DVDD domain: high while the ramp is above the crossing, falls when
* it crosses; held low while AZ2 is high and 30 ns after), VBP (PMOS bias line: a pfet_01v8
* W=2 L=2 unit carries 1 uA), VBN (NMOS bias line: a unit nfet_01v8 W=2 L=2 carries 1 uA; here
* it times the release of stage 2), AVDD AGND, DVDD DGND.
*
* Summing node X takes Cs from VAMP and Cs from RAMP; reference node Y has the same two
* capacitors to AGND, so that X and Y see the same capacitance and the same switch charge.
* Stage 1: lvt PMOS pair (X, Y) with an NMOS mirror load; AZ2 closes X to the mirror's diode
* node D1 and Y to the output O1, which stores the stage's offset on X and Y. X's auto-zero
* level is then the mirror's V_GS (0.53 to 0.64 V over the corners), and every decision
* happens with X back at that level and O1 back at its own auto-zero level: the same operating
* point for the reset and the signal conversion, whatever VAMP did in between.
* Stage 2: NMOS common source M5 against a 2 uA PMOS source, fed from O1 through Cc and
* auto-zeroed by the same AZ2 (M5 diode-connected), so it trips where O1 left it.
* When AZ2 falls, X and Y are released first and stage 2 about 30 ns later (a delay stage
* whose current comes from VBN), once O1 has settled: stage 2's auto-zero then also takes up
* whatever charge X and Y took unequally, and only stage 2's own switch charge is left.
* Output: NOR2 on DVDD of O2 and the delayed AZ.
* X moves by Cs / (2 Cs + Cp) = 0.47 of the ramp (Cp: M1's gate, the switch, the wire).
*
* Cs = cap_mim_m3_1 3.5 x 3.5 um = 26.6 fF (2 fF/um^2 x 3.65^2), each unit its own instance.
* Matching sets it: sigma(Cs) = 0.47 % / 3.65 = 0.13 %, so the VAMP-to-RAMP weight (the column's
* digital gain) has sigma 0.18 %, inside the 0.5 % gain-mismatch row with the amplifier's
* 0.25 %. kTC on 2 Cs (0.28 mV at X at 300 K) is sampled once per line and cancels in CDS.
* Smaller Cs would worsen the gain match; larger would load the amplifier more.
*
* Current from AVDD: 6 uA (stage 1) + 2 uA (stage 2) = 8 uA by design; 6.9 to 8.3 uA averaged
* over a line in the runs (channel-length modulation of the units against bias_gen's diodes).
* DVDD: the NOR's edges, and its threshold while X rests at its auto-zero level (0.02 to 1.6 uA
* averaged over the dark and bright lines of the case; most at ff_hot).
* Figures (schematic; tests/cases/comparator_counter.sp at tt, ss_cold, ss_hot, ff_hot, and
* the tt_mm and ss_mm runs in doc/design-notes.md): delay from X crossing its auto-zero level
* to CMP falling, at the ramp's 0.14 mV/ns at X, 16 to 21 ns nominal, 22.6 ns at most over 24
* mismatch samples; reset and signal conversions within 1.3 ns of each other. Noise at the
* decision, an estimate from .noise (AZ switches held weakly on, O1 weighted by the CDS of the
* two ramps, referred to VAMP): 1.0 to 1.6 mV rms, 0.4 to 0.6 e- at 41 uV/e- and gain 64.
*
* Bottom plates (c1, metal 3) face the driven nodes VAMP, RAMP, AGND and O1; top plates (c0) face
* the floating nodes X, Y and G5.
.subckt comparator VAMP RAMP AZ2 CMP VBP VBN AVDD AGND DVDD DGND
* ---- input capacitors: 4 x 26.6 fF, matched, each its own instance
XCV X VAMP sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCR X RAMP sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCY1 Y AGND sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCY2 Y AGND sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* ---- stage 1
* tail: 6 VBP units = 6 uA; gm of the pair sets the delay (3 uA a side, gm 28 to 37 uS)
XMT T VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: lvt for headroom (T = X + 0.67 V at ss, -20 C leaves 0.3 V for the tail),
* well tied to T (no body effect); W L kept small (1.5 um^2) so X's divider stays near 0.47;
* offset and 1/f below 100 kHz are cancelled by AZ2 and CDS
XM1 D1 X T T sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 O1 Y T T sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* mirror load: lvt nfet at 3 uA sets X's auto-zero level (V_GS 0.53 to 0.64 V); short L keeps
* stage 1's gain at 7 to 13 and its lag near 10 ns (a long-L mirror gave 75 ns: design notes)
XM3 D1 D1 AGND AGND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 O1 D1 AGND AGND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- stage 2, auto-zeroed with stage 1 through Cc
* M5 = 2/3 of M3 (W 1.0 against 1.5, same L): 2 uA, equal to M6; during AZ2 its gate G5 is tied
* to its drain, so G5 settles where M5 carries exactly M6's current and Cc stores O1 - G5: stage 2
* then trips when O1 returns to its auto-zero level, whatever the mismatch of M5, M6 and the input
* pair (without it the trip moved by 10 ns rms in a tt_mm run: design notes)
XM5 O2 G5 AGND AGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 VBP units = 2 uA
XM6 O2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cc = cap_mim_m3_1 5 x 5 um = 53 fF: 10 times G5's own capacitance (M5's gate, the switch,
* wire), so G5 follows O1 at 0.91 and the switch's charge moves G5 by a few mV only
XCC G5 O1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* O1's bandwidth limit: cap_mim_m3_1 2 x 2 um = 9.2 fF trades 2 to 5 ns of delay for a third less
* noise at the decision (estimate from .noise: 0.64 to 0.43 e- rms at tt, design notes)
XCBW O1 AGND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* ---- auto-zero: minimum nfet switches, gate at AVDD against X, Y, G5 near 0.5 to 0.65 V (1 V
* of drive); off with the gate at AGND. SX and SY open on AZI, SZ on AZS about 30 ns later;
* SZ's charge on G5 (L = 0.15 um for the least of it) is the one systematic offset left, a few
* ns at the ramp
XSX X AZI D1 AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSY Y AZI O1 AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSZ G5 AZS O2 AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* AZ2 buffer on AVDD: AZI, a fast edge for SX and SY whatever drives the pin
XB1P AZB AZ2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB1N AZB AZ2 AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P AZI AZB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2N AZI AZB AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Stage 2's release AZS: AZI inverted, then an inverter whose pull-down is one VBN unit (1 uA)
* into 40 fF (cap_mim_m3_1 4.3 x 4.3 um): AZS0 falls at 25 V/us and crosses the next inverter's
* threshold 29 to 37 ns after AZI falls (4 time constants of stage 1); it rises at once when AZ2
* rises. Two inverters square it up. No static current: the limited leg conducts only while AZS0
* falls.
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
* ---- output NOR2 on DVDD: CMP = not (O2 or AZS). While stage 2 is auto-zeroed O2 sits at M5's
* V_GS, near the gate's threshold, so AZS holds CMP low and no current crosses the gate.
* Series pfets 0.42/0.15 and a 2/0.15 nfet on O2 set the threshold low (0.68 to 0.75 V over the
* corners), nearer M5's V_GS (0.53 to 0.65 V), where O2 rests when X sits at its auto-zero level
XNP1 NP O2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP2 CMP AZS NP DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN1 CMP O2 DGND DGND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN2 CMP AZS DGND DGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- estimated wiring (not drawn yet): X and Y 2 fF each (equal, as the layout must keep
* them), internal nodes 1 fF
CWX X AGND 2f
CWY Y AGND 2f
CWD1 D1 AGND 1f
CWO1 O1 AGND 1f
CWO2 O2 AGND 1f
CWG5 G5 AGND 0.5f
CWT T AGND 1f
.ends comparator
