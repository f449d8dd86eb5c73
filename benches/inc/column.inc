* column: the whole analog column on its bench, for the channel and power benches.
* The IP, every block as transistors: pixel_pair (A read, B dark), col_bias, col_amp (ota and
* cap_array), comparator, bias_gen (through bias.inc). Bench-side: supplies through package
* impedance, the reference current, VREF's buffer, the column load (wire and the other 239 pixel
* pairs as one m = 239 instance, their row selects on the filtered off rail), VRST, the
* photodiodes' potential, and the line timing (line_timing.inc), every line through a driver
* impedance with real edges. The counter is the deck's: d_cosim (channel) or kit cells (power).
* Needs: .param vdd dvdd before it; gives the nodes col, vamp, ramp, cmp, clk, rst_n, up, en,
* txa, rsta, rsa_n, az1, az2, g64, and xpix.fda (FD of pixel A) for the photodiode models.
.param vrst=0.12
.include supplies.inc
.include bias.inc
.include amp_vref.inc
.include photodiode.inc
.include column_load.inc
.include line_timing.inc
.include ../../spice/col_amp.sp

* ---- the IP
Xpix col pda pdb txa txb rsta rstb rsa_n rsb_n vrst agnd pixel_pair
Xcb col vbp vbpc smp cut avdd agnd col_bias
Xamp col vamp vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp
Xcmp vamp ramp az2 cmp vbp vbn avdd agnd dvdd dgnd comparator

* ---- bench: the column load and the chip's row-select off rail
Xload col vrsoff vtxoff vrstoff vrst vpd agnd column_load
Xrsoff avdd vrsoff agnd rsoff_filter
* pixel B of the selected pair stays dark and unselected
Rpdb vpd pdb 1meg
Rrsb vrsoff rsb_n 5k
Rtxb vtxoff txb 5k
Rrstb vrstoff rstb 5k

* ---- bench levels, each through a source impedance
Vvrst_src vrst_src 0 dc {vrst}
Rvrst vrst_src vrst 1k
Vvpd_src vpd_src 0 dc {vrst}
Rvpd vpd_src vpd 1k
Vtxoff_src vtxoff_src 0 dc {tx_lo}
Rtxoff vtxoff_src vtxoff 1k
Vrstoff_src vrstoff_src 0 dc {rst_lo}
Rrstoff vrstoff_src vrstoff 1k
