* column_load: what the selected pixel pair sees on its column line besides col_bias and the
* column amplifier, for a 480-row column (240 pixel pairs).
*  - The column wire: an estimate, 480 rows at a 3 um pitch, 1.44 mm of metal 2 at about
*    0.2 fF/um to the substrate and neighbours: 0.3 pF.
*  - The other 239 pixel pairs, unselected, as ONE pixel_pair instance with m = 239 (design
*    review: lumping keeps the channel transient short), and the n-well junctions of all 240. Their row selects are off at VRSOFF,
*    their TX and RST gates at their off levels, their photodiodes at VPD, their reset drains
*    on VRST. They load COL with their n-wells, the row selects' overlaps and junctions.
* Ports: COL, VRSOFF (row-select off rail), VTXOFF, VRSTOFF (TX and RST off levels), VRST,
*        VPD (photodiode potential of the unselected rows), AGND.
.subckt column_load COL VRSOFF VTXOFF VRSTOFF VRST VPD AGND
Cwire COL AGND 0.3p
Xrows COL VPD VPD VTXOFF VTXOFF VRSTOFF VRSTOFF VRSOFF VRSOFF VRST AGND pixel_pair m=239
* n-well junctions of all 240 pairs, the selected one's too: the drawn pair's well is 7.363 um^2
* with 10.92 um of edge, and its extraction gives it only as 0.88 fF of area capacitance
XDNW AGND COL sky130_fd_pr__model__parasitic__diode_pd2nw area={240*7.363} perim={240*10.92}
.ends column_load

* rsoff_filter: the chip's row-select off rail, AVDD through a two-section RC low-pass (one per
* chip, shared by the row drivers). Each section: res_high_po 0.35 x 220 um (about 200 kohm) and
* 20 pF of cap_mim_m3_1 (two 70 x 70 um plates) to AGND, corner about 40 kHz. With one section
* the 239 off row-select gates still cost the column about 5 dB of rejection at 1 MHz (psrr
* bench at tt: 31.6 dB against 36.5 dB with a quiet rail); two put the ripple about 56 dB down.
* No DC current flows (gates only).
.subckt rsoff_filter AVDD VRSOFF AGND
XR1 AVDD MID AGND sky130_fd_pr__res_high_po w=0.35 l=220
XC1 MID AGND sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC2 MID AGND sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XR2 MID VRSOFF AGND sky130_fd_pr__res_high_po w=0.35 l=220
XC3 VRSOFF AGND sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC4 VRSOFF AGND sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends rsoff_filter
