* A typed-in pixel for sf_sizing's tests: the follower and the FD capacitor lines as the pixel writes them
.subckt pixel_pair COL PDA PDB TXA TXB RSTA RSTB RSA_N RSB_N VRST AGND
XSFA AGND FDA SA COL sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCFA AGND FDA AGND AGND sky130_fd_pr__nfet_01v8 w=1 l=0.85 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pixel_pair
