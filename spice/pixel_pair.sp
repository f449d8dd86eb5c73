* pixel_pair: two 4T pixels (A, B) on one column line, thin-oxide PMOS followers.
*
* Per pixel: nfet_01v8 transfer gate PD -> FD, nfet_01v8 reset VRST -> FD, pfet_01v8 source
* follower (gate FD, drain AGND), pfet_01v8 row select (active low) between COL and the
* follower's source. The four pfets share one n-well tied to COL: the follower has no body
* effect, and its gate-source and gate-well capacitance is bootstrapped (gain 0.993 for the
* follower alone, A = 0.98 with the row select), so FD sees a few percent of the gate.
*
* Levels the pixel needs (design review R1, R9):
*   VRST 0.12 V (0.10 to 0.15): COL = FD + V_SG + V_RS stays at or below 1.42 V at ss_cold.
*   TX and RST low level -0.3 V: FD sits 0.07 to 0.09 V (reset level less the reset kick, less
*     200 e- x 41 uV); every device with a terminal on FD then has its gate >= 0.37 V below
*     both terminals (R9 asks 0.15 V). High level AVDD.
*   RS_N on: -0.3 V (the row drivers' low rail, as TX and RST); off: the filtered AVDD rail.
*   PD: at or above FD's level when TX is off (R9); the bench's charge model holds it at FD's.
* Conversion gain: CG = A q / C_FD, A = 0.98 in the pixel; C_FD about 3.9 fF for 41 uV/e-
* (benches/pixel_cg prints 39.5 to 41.0 uV/e- over the four corners):
*   TX and RST drains on FD    0.61 fF  (one shared diffusion: junction 0.20 + overlap 0.10, each)
*   follower, gate to drain    0.15 fF  (2 um x 0.074 fF/um); source side, channel and well x (1 - A)
*   FD wiring (estimate)       0.40 fF  (about 3 um of metal 1 and the follower's poly strap)
*   FD capacitor               2.0 fF   (nfet in depletion, see below)
* Junction areas: a contacted diffusion is W x 0.29 um, perimeter 2 W + 0.58 um; a shared
* diffusion between two series gates (follower source / row-select drain) is drawn the same.
* FD is one diffusion of 0.42 x 0.36 um between the TX and RST gates (one contact in the middle):
* each device carries half of it, ad = 0.0756 um^2, pd = 0.78 um (both gate edges counted).
*
* Ports: COL (column line, also the n-well), PDA PDB (photodiodes), TXA TXB, RSTA RSTB,
*        RSA_N RSB_N (row selects, active low), VRST (reset level), AGND.

.subckt pixel_pair COL PDA PDB TXA TXB RSTA RSTB RSA_N RSB_N VRST AGND

* ---------------- pixel A
* Transfer gate: minimum width (FD overlap 0.10 fF), L = 0.5 um: channel off-leakage 5 fA at
* ff, 85 C with its gate 0.38 V below FD and 0.1 V across it (one-device .op), 0.1 e- over the
* 3.5 us CDS interval.
* Its source is the pinned diode itself (no n+ diffusion on that side): as = ps = 0, the
* diode's capacitance is the bench's photodiode model.
XTXA FDA TXA PDA AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0 pd=0.78 ps=0
* Reset: minimum device (smallest junction and overlap on FD); passes VRST = 0.12 V with its
* gate at AVDD (V_GS 1.7 V).
XRSTA FDA RSTA VRST AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0756 as=0.1218 pd=0.78 ps=1.42
* Source follower: W = 2 um, L = 0.5 um, from model/sf_sizing.py (1/f-optimal sizing): with the
* kit's flicker model K grows with L (lintnoi), so S_vg is nearly flat in L and falls with W;
* 0.63 e- rms of 1/f at CG 41 uV/e- (goal 0.75, share 1.5); V_SG = 1.14 V at ss, -20 C, 2 uA
* (R1 bound 1.27 V); gm 26 uS at tt (tau_COL well under 0.3 us); A = 0.993.
XSFA AGND FDA SA COL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Row select: W = 2 um, minimum L. In triode it drops V_RS = I R_on, and as COL moves R_on moves:
* the follower's gain loses gm_RS / gds_RS = V_RS / (V_SG - V_T - V_RS). At W = 2 um with its gate
* at -0.3 V (V_SG about 1.45 V) V_RS is about 5 mV and the loss under 1%; a minimum device at 0 V
* lost 4% (A 0.945), and about 15% of CG's bootstrap with it.
XRSA COL RSA_N SA COL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* FD capacitor: nfet_01v8, gate on FD, source, drain and body at AGND. At 0.05 to 0.12 V it sits
* at the minimum of its C-V curve (depletion): 2.34 to 2.65 fF for W = 1, L = 1.2 at tt, ss and
* ff from -20 to 85 C (one-device .op sweeps), so it sets CG within a few percent at every
* corner and stays linear over the 8 mV that 200 e- move FD. A MIM of that size would swing
* +30/-25% between the kit's cap corners. L = 1.0 um: model/sf_sizing.py's first cut (1.3 to
* 1.4 um) gave CG 34 uV/e- on transistors; benches/pixel_cg set 1.0 um for 41 at tt.
XCFA AGND FDA AGND AGND sky130_fd_pr__nfet_01v8 w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* FD wiring, an estimate: FD's metal 1 strap from TX/RST diffusion to the follower gate.
CWFA FDA AGND 0.4f

* ---------------- pixel B (mirror of A)
XTXB FDB TXB PDB AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0 pd=0.78 ps=0
XRSTB FDB RSTB VRST AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0756 as=0.1218 pd=0.78 ps=1.42
XSFB AGND FDB SB COL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSB COL RSB_N SB COL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCFB AGND FDB AGND AGND sky130_fd_pr__nfet_01v8 w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWFB FDB AGND 0.4f

* ---------------- the shared n-well (on COL) to the p-substrate (AGND)
* One well holds the four pfets: about 4.0 x 3.2 um (12.8 um^2, perimeter 14.4 um), an
* estimate from the devices above with the kit's well enclosure and spacing. About 9.5 fF on
* COL per pair at 1.3 V; 239 unselected pairs put about 2.3 pF on the column line.
XDNW AGND COL sky130_fd_pr__model__parasitic__diode_pd2nw area=12.8 perim=14.4

.ends pixel_pair
