* channel: the whole column converts three lines on transistors, the counter in d_cosim
*
* One transient of three 12 us lines (line timing in inc/line_timing.inc), pixel A of the selected
* pair read every line: line 1 dark (0 e-), line 2 200 e-, line 3 20 e-. Every analog block is
* transistors (inc/column.inc); the counter is rtl/col_counter.sv in Icarus through d_cosim
* (inc/counter_cosim.inc), reading the comparator's CMP and giving the signed code, signal minus
* reset, which is read at the end of each line.
*
* The code is judged against a prediction taken from measurements of their own at this corner, not
* from the waveform that made it (so that clipping or a wrong gain shows):
*  - CG from a second column on the same row lines (fixture "cg": pixel_pair, col_bias, column load
*    and the amplifier's input capacitance), measured as pixel_cg does: dV_COL across the transfer
*    of 200 e- less that of 0 e-, over 200.
*  - G from a third column's amplifier (fixture "g": col_amp with its comparator as load, VIN
*    driven through the column line's impedance): a small step, fully settled, at gain 64 in line 1
*    and at gain 1 in line 2 (-2 mV and -100 mV at VIN at 5.2 us of the line), read at 3.35 us and
*    7.85 us of the line, where no ramp moves: while the ramp falls it pulls VAMP through the
*    comparator's capacitors (equally in both conversions, but not in a gain read across one).
*   P = 200 CG G / 3 mV;  code_error_pct = |(code_200 - code_dark) - P| / P x 100.
*   The 20 e- line is held to P / 10 within 1.5 counts (code_error_20e_counts): a small packet
*   crosses early, and shows what the ramp's pull on VAMP through the comparator's capacitors
*   would cost it.
*   The gains are printed, and held to 64 and 1 by rows of the project's own (gain64, gain1).
* Also printed for the design review: the dark code (R4, R9, R11), COL's drift between AZ1 opening
* and the reset crossing in counts (R3), the AZ1 step at VAMP (R4, before AZ2 opens, with COL's
* drift in it), and VAMP's highest value on the 200 e- line (R8).
* Everything here is schematic (no block is drawn yet).

.param vdd=1.8 dvdd=1.8
* ngspice's default gmin (1 pS across every junction) adds about 3 counts of dark pedestal through
* FD's junctions that the silicon does not have (see pixel_cg); the kit's leakage stays in.
.option gmin=1e-15
.include inc/column.inc
.include inc/counter_cosim.inc

* ---- photodiode of pixel A: 200 e- in line 2, 20 e- in line 3, nothing in line 1
Xpd2 pda xpix.fda agnd photodiode n_e=200 t_on=17.25u t_off=17.40u t_edge=5n
Xpd3 pda xpix.fda agnd photodiode n_e=20 t_on=29.25u t_off=29.40u t_edge=5n

* ---- the counter (d_cosim), on DVDD's levels
Xcnt clk rst_n cmp up en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 code counter_cosim

* ---- fixture cg: the next column's pixel on the same row lines (line 1: 0 e-, line 2: 200 e-)
Xpixc colc pdac pdbc txa txb rsta rstb rsa_n rsb_n vrst agnd pixel_pair
Xcbc colc vbp vbpc smp avdd agnd col_bias
Xloadc colc vrsoff vtxoff vrstoff vrst vpd agnd column_load
XCinc colc agnd sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
Xpdc pdac xpixc.fda agnd photodiode n_e=200 t_on=17.25u t_off=17.40u t_edge=5n
Rpdbc vpd pdbc 1meg

* ---- fixture g: a column amplifier with its comparator, VIN through the column's impedance
* (1/gm of the follower, about 40 kohm, and about 2.5 pF on the line). VIN steps -2 mV at 5.2 us
* (gain 64, line 1) and -100 mV at 17.2 us (gain 1, line 2), each back before the line ends.
Vving vin_src 0 pwl(0 1.1 5.2u 1.1 5.21u 1.098 11.9u 1.098 11.91u 1.1 17.2u 1.1 17.21u 1.0 23.9u 1.0 23.91u 1.1)
Rving vin_src ving 40k
Cving ving agnd 2.5p
Vg64g_src g64g_src 0 pwl(0 {vdd} 12.1u {vdd} 12.11u 0 24.1u 0 24.11u {vdd})
Rg64g g64g_src g64g 2k
Xampg ving vampg vref az1 g64g vbp vbpc vbn vbnc avdd agnd col_amp
Xcmpg vampg ramp az2 cmpg vbp vbn avdd agnd dvdd dgnd comparator

.control
set num_threads=1
save v(col) v(vamp) v(cmp) v(code) v(colc) v(vampg) v(ving)
tran 1n 36u
set ok = 1
* ---- codes, read 0.6 us after each signal window closes
meas tran code_dark find v(code) at=11.5u
meas tran code_200 find v(code) at=23.5u
meas tran code_20 find v(code) at=35.5u
* ---- fixture cg: dV_COL across each transfer (5.1 us to 7.85 us of the line)
meas tran c1a find v(colc) at=5.1u
meas tran c1b find v(colc) at=7.85u
meas tran c2a find v(colc) at=17.1u
meas tran c2b find v(colc) at=19.85u
* ---- fixture g: gain 64 in line 1, gain 1 in line 2
meas tran g1a find v(vampg) at=3.35u
meas tran g1b find v(vampg) at=7.85u
meas tran v1a find v(ving) at=3.35u
meas tran v1b find v(ving) at=7.85u
meas tran g2a find v(vampg) at=15.35u
meas tran g2b find v(vampg) at=19.85u
meas tran v2a find v(ving) at=15.35u
meas tran v2b find v(ving) at=19.85u
* ---- design review figures, line 1 (dark) and line 2 (200 e-)
meas tran col_az1 find v(col) at=2.4u
meas tran t_cross1 when v(cmp)=0.9 fall=1 from=4.401u to=5.041u
meas tran vamp_az1a find v(vamp) at=2.39u
meas tran vamp_az1b find v(vamp) at=3.39u
meas tran vamp_max_200_v max v(vamp) from=12u to=24u
if length(code_dark) = 0 or length(code_200) = 0 or length(code_20) = 0
  set ok = 0
end
if length(c1a) = 0 or length(c1b) = 0 or length(c2a) = 0 or length(c2b) = 0
  set ok = 0
end
if length(g1a) = 0 or length(g1b) = 0 or length(g2a) = 0 or length(g2b) = 0
  set ok = 0
end
if length(v1a) = 0 or length(v1b) = 0 or length(v2a) = 0 or length(v2b) = 0
  set ok = 0
end
if length(col_az1) = 0 or length(t_cross1) = 0 or length(vamp_az1a) = 0 or length(vamp_az1b) = 0
  set ok = 0
end
if $ok = 1
  meas tran col_cross find v(col) at=$&t_cross1
  let cg_uv_per_e = ((c1b - c1a) - (c2b - c2a)) / 200 * 1e6
  let gain64 = -(g1b - g1a) / (v1b - v1a)
  let gain1 = -(g2b - g2a) / (v2b - v2a)
  let p_counts = 200 * cg_uv_per_e * 1e-6 * gain64 / 3e-3
  let code_diff_200 = code_200 - code_dark
  let code_error_pct = abs(code_diff_200 - p_counts) / p_counts * 100
  let code_diff_20 = code_20 - code_dark
  let code_error_20e_counts = abs(code_diff_20 - p_counts / 10)
  let col_drift_counts = abs(col_cross - col_az1) * gain64 / 3e-3
  let az1_step_mv = (vamp_az1b - vamp_az1a) * 1000
  print cg_uv_per_e gain64 gain1 p_counts code_dark code_200 code_20 code_diff_200 code_diff_20
  print code_error_pct code_error_20e_counts col_drift_counts az1_step_mv vamp_max_200_v
else
  echo "Error: channel: a measure failed"
end
.endc
.end
