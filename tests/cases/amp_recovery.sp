* Column amplifier's recovery from the transfer pulse, gain 64
* run from this folder, or by run_amp_recovery.sh
* see the design notes, Benches

* Corner, set by the runner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 dvdd=1.8
* Parameters
.param vcol=1.1 kick=0.25 sig=-8.5m tau_k=0.2u
.csparam tau_k=0.2u

* Include
.include ../../benches/inc/supplies.inc
.include ../../spice/bias_gen.sp
.include ../../benches/inc/bias.inc
.include ../../benches/inc/amp_vref.inc
.include ../../spice/ota.sp
.include ../../spice/cap_array.sp
.include ../../spice/col_amp.sp
.include ../../spice/comparator.sp

* Column sources
* kick: TX's 10 ns rise and 50 ns fall
Vk0 sk0 0 pwl(0 {vcol} 5.2u {vcol} 5.21u {vcol+kick} 5.45u {vcol+kick} 5.5u {vcol})
Vk2 sk2 0 pwl(0 {vcol} 5.2u {vcol} 5.21u {vcol+kick} 5.45u {vcol+kick} 5.5u {vcol+sig})
Vr0 sr0 0 dc {vcol}
Vr2 sr2 0 pwl(0 {vcol} 5.45u {vcol} 5.5u {vcol+sig})
Rk0 sk0 vk0 40k
Ck0 vk0 agnd 2.5p
Rk2 sk2 vk2 40k
Ck2 vk2 agnd 2.5p
Rr0 sr0 vr0 40k
Cr0 vr0 agnd 2.5p
Rr2 sr2 vr2 40k
Cr2 vr2 agnd 2.5p

* DUT: four amplifiers, each with its comparator
XK0 vk0 ak0 vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp
XK2 vk2 ak2 vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp
XR0 vr0 ar0 vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp
XR2 vr2 ar2 vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp
XCK0 ak0 ramp az2 cmpk0 vbp vbn avdd agnd dvdd dgnd comparator
XCK2 ak2 ramp az2 cmpk2 vbp vbn avdd agnd dvdd dgnd comparator
XCR0 ar0 ramp az2 cmpr0 vbp vbn avdd agnd dvdd dgnd comparator
XCR2 ar2 ramp az2 cmpr2 vbp vbn avdd agnd dvdd dgnd comparator

* Controls, 2 kohm, 5 ns edges; RAMP at rest
Vg64_src g64_src 0 dc {vdd}
Rg64_drv g64_src g64 2k
Vaz1_src az1_src 0 pwl(0 {vdd} 2.4u {vdd} 2.405u 0)
Raz1_drv az1_src az1 2k
Vaz2_src az2_src 0 pwl(0 {vdd} 3.4u {vdd} 3.405u 0)
Raz2_drv az2_src az2 2k
Vramp_src ramp_src 0 dc 1.0
Rramp_drv ramp_src ramp 1k

* Known answers, ideal: gain -64, and behind a lag
Rki sk2 vki 40k
Cki vki 0 2.5p
Cki_in vki 0 1.27p
Rri sr2 vri 40k
Cri vri 0 2.5p
Cri_in vri 0 1.27p
Bik ik 0 v = 0.55 - 64*(v(vki) - {vcol})
Bir ir 0 v = 0.55 - 64*(v(vri) - {vcol})
Blk lku 0 v = 0.55 - 64*(v(vki) - {vcol})
Rlk lku lk 1k
Clk lk 0 {tau_k/1k}
Blr lru 0 v = 0.55 - 64*(v(vri) - {vcol})
Rlr lru lr 1k
Clr lr 0 {tau_k/1k}

* Options
* gmin 1 fS: the default adds pA on INN
* reltol 1e-5: 0.15 mV of drift at 1e-3 (ff_hot)
.option gmin=1e-15 reltol=1e-5
.control
set num_threads=1
save ak0 ak2 ar0 ar2 vk0 vk2 vr0 vr2 xk2.inn vref ik ir lk lr vki vri
tran 2n 12u 0 5n
set ok = 1
* settled gains, at 11.9 us
meas tran a2e find v(ar2) at=11.9u
meas tran a0e find v(ar0) at=11.9u
meas tran v2e find v(vr2) at=11.9u
meas tran v0e find v(vr0) at=11.9u
meas tran ire find v(ir) at=11.9u
meas tran vrie find v(vri) at=11.9u
meas tran vri0 find v(vri) at=5.1u
meas tran iri0 find v(ir) at=5.1u
meas tran lre find v(lr) at=11.9u
meas tran lri0 find v(lr) at=5.1u
if length(a2e) = 0 or length(a0e) = 0 or length(v2e) = 0 or length(v0e) = 0
  set ok = 0
end
if length(ire) = 0 or length(vrie) = 0 or length(vri0) = 0 or length(iri0) = 0 or length(lre) = 0 or length(lri0) = 0
  set ok = 0
end
if $ok = 0
  echo "ERROR: amp_recovery: a measure failed"
  quit 1
end
if abs(v2e - v0e) < 1m
  echo "ERROR: amp_recovery: the signal step did not reach the amplifier's input"
  quit 1
end
* one definition of each read, for the DUT and known answers
define gread(a2, a0, v2, v0) -(a2 - a0)/(v2 - v0)
define eread(ak, ar, vk, vr, gg) (ak - ar) + gg*(vk - vr)
let g = gread(a2e, a0e, v2e, v0e)
let gi = gread(ire, iri0, vrie, vri0)
let gl = gread(lre, lri0, vrie, vri0)
* e(t), DUT and known answers
let e0 = eread(v(ak0), v(ar0), v(vk0), v(vr0), g)
let e2 = eread(v(ak2), v(ar2), v(vk2), v(vr2), g)
let ei = eread(v(ik), v(ir), v(vki), v(vri), gi)
let el = eread(v(lk), v(lr), v(vki), v(vri), gl)
let elx = -tau_k*(deriv(v(lk)) - deriv(v(lr)))
let lag2 = eread(v(ar2), v(ar0), v(vr2), v(vr0), g)
let abse2 = abs(e2)
let innk = (v(xk2.inn) - v(vref))*1000
meas tran ro_dark find e0 at=7.9u
meas tran r_dark find e0 at=8.05u
meas tran ro_200 find e2 at=7.9u
meas tran r_200 find e2 at=9.8u
meas tran lag_o find lag2 at=7.9u
meas tran vamp_min_kick_v min v(ak2) from=5.2u to=5.6u
meas tran inn_kick_mv max innk from=5.2u to=5.6u
meas tran t_last when abse2=0.3m cross=last from=5.5u to=11.9u
meas tran ei_max max ei from=5u to=11.9u
meas tran ei_min min ei from=5u to=11.9u
meas tran el58 find el at=5.8u
meas tran elx58 find elx at=5.8u
meas tran el60 find el at=6.0u
meas tran elx60 find elx at=6.0u
if length(ro_dark) = 0 or length(r_dark) = 0 or length(ro_200) = 0 or length(r_200) = 0 or length(lag_o) = 0
  set ok = 0
end
if length(vamp_min_kick_v) = 0 or length(inn_kick_mv) = 0 or length(ei_max) = 0 or length(ei_min) = 0
  set ok = 0
end
if length(el58) = 0 or length(elx58) = 0 or length(el60) = 0 or length(elx60) = 0
  set ok = 0
end
if $ok = 0
  echo "ERROR: amp_recovery: a measure failed"
  quit 1
end
* the known answers
let check_ideal_gain = gi
let check_ideal_err_uv = abs(ei_max)*1e6
if abs(ei_min) > abs(ei_max)
  let check_ideal_err_uv = abs(ei_min)*1e6
end
let check_lag_ratio = (el58/elx58 + el60/elx60)/2
let lag_spread = abs(el58/elx58 - el60/elx60)
echo "check_ideal_gain = $&check_ideal_gain"
echo "check_ideal_err_uv = $&check_ideal_err_uv"
echo "check_lag_ratio = $&check_lag_ratio"
if abs(gi/64 - 1) > 1e-4 or check_ideal_err_uv > 1 or abs(check_lag_ratio - 1) > 0.03 or lag_spread > 0.03
  echo "ERROR: amp_recovery: the reads fail on the known answers (gain $&gi, error $&check_ideal_err_uv uV, lag ratio $&check_lag_ratio)"
  quit 1
end
* |e| on the 200 e- line below 0.3 mV for good
if length(t_last) = 0
  echo "ERROR: amp_recovery: |e| on the 200 e- line never crosses 0.3 mV after TX falls"
  quit 1
end
let t_recover_us = (t_last - 5.5u)*1e6
let rec_open_dark_mv = ro_dark*1000
let rec_dark_mv = r_dark*1000
let rec_open_200_mv = ro_200*1000
let rec_200_mv = r_200*1000
let rec_error_counts = (r_200 - r_dark)/3m
let lag_200_mv = lag_o*1000
echo "gain_g64 = $&g"
echo "vamp_min_kick_v = $&vamp_min_kick_v"
echo "inn_kick_mv = $&inn_kick_mv"
echo "rec_open_dark_mv = $&rec_open_dark_mv"
echo "rec_dark_mv = $&rec_dark_mv"
echo "rec_open_200_mv = $&rec_open_200_mv"
echo "rec_200_mv = $&rec_200_mv"
echo "rec_error_counts = $&rec_error_counts"
echo "t_recover_us = $&t_recover_us"
echo "lag_200_mv = $&lag_200_mv"
.endc
.end
