* Pixel pair
.subckt pixel_pair COL PDA PDB TXA TXB RSTA RSTB RSA_N RSB_N VRST AGND

* pixel A
* transfer gate, L 0.5 against off-leakage (R9)
* source is the pinned diode: no junction
XTXA FDA TXA PDA AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0 pd=0.71 ps=0
* reset, minimum: least junction and overlap on FD
XRSTA FDA RSTA VRST AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* follower: least 1/f within headroom and CG
* short L: K grows with L in this kit (sf_sizing.py)
XSFA AGND FDA SA COL sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.2175 pd=3.58 ps=1.79
* row select, gate at -0.3 V: a few mV in triode
* same W as the follower: one diffusion strip
XRSA COL RSA_N SA COL sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
* FD capacitor, nfet in depletion: flat over corners
* W for CG 41 uV/e- at tt, extracted (pixel_cg)
XCFA AGND FDA AGND AGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.85 ad=0.232 as=0.232 pd=2.18 ps=2.18

* pixel B, mirror of A
XTXB FDB TXB PDB AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0 pd=0.71 ps=0
XRSTB FDB RSTB VRST AGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XSFB AGND FDB SB COL sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XRSB COL RSB_N SB COL sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XCFB AGND FDB AGND AGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.85 ad=0.232 as=0.232 pd=2.18 ps=2.18

.ends pixel_pair
