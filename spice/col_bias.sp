* col_bias: the column's follower current source, PMOS from AVDD into COL.
*
* I_SF = 2.0 uA: two contract units (pfet_01v8 W = 2, L = 2 at 1.0 uA each, gate on VBP),
* inside the 1.5 to 2 uA window; each unit is its own instance.
*
* Headroom (design review R1): COL = FD + V_SG(follower) + V_RS = 1.22 V at ss_cold (pixel_cg),
* so the source keeps V_SD = 0.40 V at AVDD = 1.62 V; the unit needs about 0.15 V to stay
* saturated. A VBPC cascode (its own 0.2 V under the contract, plus about 0.15 V for itself)
* would leave no margin at ss_cold, so there is none: VBPC is a port of the contract and is not
* used here.
*
* Noise and supply rejection: the gates sample VBP once a line and hold it. A gate wired to VBP
* would copy bias_gen's noise into the follower current with the gain gm_cs / gm_SF = 0.8: the
* read_noise bench gave 4.6 e- rms from bias_gen alone (its reference diode and VBP leg, mostly
* 1/f), and a 230 kohm / 3.4 pF low-pass in front of the gates added 1.9 e- of its own resistor's
* noise (architecture budgets: bias_gen 0.3, col_bias 0.6). So a switch (SMP high, 0 to 1.9 us of
* the line) connects the gates to VBP, and from the moment it opens, before the reset
* sample, the gates hold their charge on 3.4 pF of pfet gate capacitance to AVDD: whatever noise
* VBP and the switch had is frozen for the line and cancels in CDS; the switch's charge at turn-off
* moves I_SF by about 1.5 nA, a fixed step that COL settles from (tau_COL 0.13 us) before AZ1
* stores the reset level 0.5 us later. Droop: 1 pA of leakage over a 12 us line is 3.5 uV.
* Held on capacitance to AVDD, the gates follow AVDD ripple; what they have to AGND is the switch's
* small junction and the sources' gate-drain overlap (about 1 fF) to COL. That meets R10:
* g_o + gm_cs x (tracking error at 1 MHz) <= gm_SF / 100 (g_o = 2 x 0.019 uS, gm_cs = 2 x 10.4 uS,
* gm_SF 26 uS at tt); the psrr bench measures the whole column.
* Junction areas: W x 0.29 um per side, perimeter 2 W + 0.58 um. The drain junction sits in the
* sources' n-well at AVDD.
*
* Ports: COL (column line), VBP, VBPC (bias lines from bias_gen), SMP (sample VBP: AVDD-domain logic
* from the column's timing, active high), AVDD, AGND (the switch's body).

.subckt col_bias COL VBP VBPC SMP AVDD AGND
* sampling switch: minimum nfet, gate at AVDD against 0.65 V (1.15 V of drive); off at 0 V
XSW VBP SMP VBPL AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold capacitance: pfet_01v8 gate capacitors to AVDD (V_SG 1.15 V, inverted), 4 x 10 x 10 um, 3.4 pF
XCF1 AVDD VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCF2 AVDD VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCF3 AVDD VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCF4 AVDD VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the current source: two contract units (2/2), 1 uA each
XMB1 COL VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 COL VBPL AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends col_bias
