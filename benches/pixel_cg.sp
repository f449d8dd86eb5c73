* Conversion gain at the column line

.param vdd=1.8 dvdd=1.8
* Options
* gmin 1 fS: the default 1 pS is a false 3-count pedestal on FD
.option gmin=1e-15
* Parameters
.param npkt=0
* off levels -0.3 V: FD's gates held off (R9)
.param vrst=0.12 tx_lo=-0.3 rst_lo=-0.3 rs_on=-0.3
* Include
.include inc/supplies.inc
.include inc/bias.inc
.include inc/photodiode.inc
.include inc/column_load.inc
.include ../spice/col_bias.sp
.include ../spice/bias_gen.sp

* DUT
Xpix col pda pdb txa txb rsta rstb rsa_n rsb_n vrst agnd pixel_pair
Xcb col vbp vbpc smp cut avdd agnd col_bias
Xload col vrsoff vtxoff vrstoff vrst vpd agnd column_load
Xrsoff avdd vrsoff agnd rsoff_filter

* amplifier input load, 64 Cu as one MIM
XCin col agnd sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35

* Photodiodes: A delivers npkt, B dark
Xpda pda xpix.fda agnd photodiode n_e={npkt} t_on=5.62u t_off=5.68u tx_on=5.6u tx_off=5.7u
Rpdb vpd pdb 1meg

* Bench levels through source impedance
Vvrst_src vrst_src 0 dc {vrst}
Rvrst vrst_src vrst 1k
Vvpd_src vpd_src 0 dc {vrst}
Rvpd vpd_src vpd 1k
Vtxoff_src vtxoff_src 0 dc {tx_lo}
Rtxoff vtxoff_src vtxoff 1k
Vrstoff_src vrstoff_src 0 dc {rst_lo}
Rrstoff vrstoff_src vrstoff 1k

* Row lines, 5 kohm drivers, 10 ns edges
* B's row select on the off rail
Vrsa_src rsa_src 0 dc {rs_on}
Rrsa rsa_src rsa_n 5k
Rrsb vrsoff rsb_n 5k
Vrst_src rst_src 0 pwl(0 {vdd} 0.39u {vdd} 0.4u {rst_lo})
Rrst rst_src rsta 5k
Vrstb_src rstb_src 0 dc {rst_lo}
Rrstb rstb_src rstb 5k
Vtx_src tx_src 0 pwl(0 {tx_lo} 5.6u {tx_lo} 5.61u {vdd} 5.69u {vdd} 5.7u {tx_lo})
* col_bias samples VBP to 1.9 us
Vsmp_src smp_src 0 pwl(0 {vdd} 1.9u {vdd} 1.905u 0)
Rsmp smp_src smp 2k
* col_bias cut around TX
Vcut_src cut_src 0 pwl(0 0 5.575u 0 5.58u {vdd} 5.72u {vdd} 5.725u 0)
Rcut cut_src cut 2k
Rtx tx_src txa 5k
Vtxb_src txb_src 0 dc {tx_lo}
Rtxb txb_src txb 5k

.control
set num_threads=1
set ok = 1

* line 1: 0 e-
alterparam npkt=0
reset
save v(col) v(xpix.fda) v(avdd) @m.xcb.xmb1.msky130_fd_pr__pfet_01v8[id] @m.xcb.xmb2.msky130_fd_pr__pfet_01v8[id]
tran 2n 8u
meas tran col0a find v(col) at=5.5u
meas tran col0b find v(col) at=7.9u
meas tran fd0a find v(xpix.fda) at=5.5u
meas tran fd0b find v(xpix.fda) at=7.9u
meas tran avdd0 find v(avdd) at=5.5u
meas tran id1 find @m.xcb.xmb1.msky130_fd_pr__pfet_01v8[id] at=5.5u
meas tran id2 find @m.xcb.xmb2.msky130_fd_pr__pfet_01v8[id] at=5.5u
if length(col0a) = 0 or length(col0b) = 0 or length(fd0a) = 0 or length(fd0b) = 0
  set ok = 0
end
if length(avdd0) = 0 or length(id1) = 0 or length(id2) = 0
  set ok = 0
end
let dcol0 = col0b - col0a
let dfd0 = fd0b - fd0a
let isf = abs(id1 + id2) * 1e6
let vsd = avdd0 - col0a
let ped_counts = abs(dcol0) / (3e-3 / 64)
set dcol0 = $&dcol0
set dfd0 = $&dfd0
set fd_reset = $&fd0a
set col_level = $&col0a
set isf = $&isf
set vsd = $&vsd
set ped_counts = $&ped_counts

* line 2: 200 e-
alterparam npkt=200
reset
save v(col) v(xpix.fda)
tran 2n 8u
meas tran col2a find v(col) at=5.5u
meas tran col2b find v(col) at=7.9u
meas tran fd2a find v(xpix.fda) at=5.5u
meas tran fd2b find v(xpix.fda) at=7.9u
* settling: 1/e of the step left after TX
meas tran colx find v(col) at=5.72u
if length(col2a) = 0 or length(col2b) = 0 or length(fd2a) = 0 or length(fd2b) = 0
  set ok = 0
end
if length(colx) = 0
  set ok = 0
end
let vtau = col2b + (colx - col2b) * exp(-1)
set vtau = $&vtau
meas tran ttau when v(col)=$vtau cross=1 from=5.72u
if length(ttau) = 0
  set ok = 0
end
let dcol2 = col2b - col2a
let dfd2 = fd2b - fd2a
let cg = ($dcol0 - dcol2) / 200 * 1e6
let gain = (dcol2 - $dcol0) / (dfd2 - $dfd0)
let ped_uv = $dcol0 * 1e6
let tau = (ttau - 5.72u) * 1e6

if $ok = 1
  echo "cg_uv_per_e = $&cg"
  echo "follower_gain = $&gain"
  echo "fd_reset_v = $fd_reset"
  echo "col_v = $col_level"
  echo "i_sf_ua = $isf"
  echo "colbias_vsd_v = $vsd"
  echo "dark_pedestal_uv = $&ped_uv"
  echo "dark_pedestal_counts = $ped_counts"
  echo "col_tau_us = $&tau"
else
  echo "pixel_cg: a measure failed"
end
.endc
.end
