* amp_recovery: the column amplifier's recovery from the transfer pulse, at gain 64
*
* When TX pulses, its coupling lifts FD and the column line with it by 0.1 to 0.3 V; at gain 64
* the amplifier rails at the bottom and INN takes the kick. This deck shows what that leaves on
* VAMP when the conversions read it: the signal window opens 2.4 us after TX falls, the dark line
* crosses about 15 counts (0.15 us) into it and a 200 e- line about 190 counts (1.9 us) in.
*
* Four copies of col_amp (gain 64, its own comparator as load, RAMP held at its auto-zero level
* through the ramp buffer's 1 kohm), each on its own column line as the channel bench's gain
* fixture models it: the follower's output resistance 1/gm_SF, about 40 kohm, and about 2.5 pF on
* the line, from a source at 1.1 V. Line timing as in benches/inc/line_timing.inc: AZ1 opens at
* 2.4 us, AZ2 at 3.4 us, TX is high from 5.2 to 5.5 us.
*   K0, K2: the source steps up by kick = 0.25 V for the transfer (5.20 to 5.45 us, falling by
*           5.50 us), then settles at 0 mV (K0, dark line) or sig = -8.5 mV (K2, 200 e- at
*           41 uV/e- and a follower gain near 1).
*   R0, R2: the same without the kick (R2 steps by sig as the kick ends).
* Figures (G = the settled gain, from R2 against R0 at 11.9 us):
*   e(t) = [VAMP_K(t) - VAMP_R(t)] + G [VIN_K(t) - VIN_R(t)]
* is what the kick leaves at VAMP beyond G times what it leaves at the amplifier's own input (VIN
* at its pin), so the column line's own return does not count against the amplifier, and junction
* leakage, common to K and R, cancels.
*   gain_g64           G
*   vamp_min_kick_v    VAMP's lowest value on K2 during the kick (how far it rails)
*   inn_kick_mv        INN - VREF at its highest on K2 during the kick
*   rec_open_dark_mv   e on the dark line at 7.90 us (the signal window opens)
*   rec_dark_mv        e on the dark line at 8.05 us (its crossing)
*   rec_open_200_mv    e on the 200 e- line at 7.90 us
*   rec_200_mv         e on the 200 e- line at 9.80 us (its crossing)
*   rec_error_counts   (rec_200_mv - rec_dark_mv) / 3 mV: the code error the recovery leaves
*   t_recover_us       time from TX's fall (5.5 us) until |e| on the 200 e- line stays below
*                      0.3 mV (0.1 count); the window opens at 2.4 us
*   lag_200_mv         R2 without the kick, at 7.90 us: [VAMP_R2 - VAMP_R0] + G [VIN_R2 - VIN_R0],
*                      the linear settling that the signal step still owes
* Known answers, bench-side and ideal: the same column waveforms (through copies of the column
* line loaded with 1.27 pF, the amplifier's input array) into (1) an amplifier of gain exactly -64
* without lag and (2) the same behind a first-order lag of tau_k = 0.2 us. The reads above, made
* on them, must give gain 64 within 0.01% and e = 0 within 1 uV for (1); for (2), whose output l
* obeys l - u = -tau_k dl/dt, e must equal -tau_k d(l_K - l_R)/dt within 3% at 5.8 and 6.0 us
* (check_lag_ratio, 1 when right). Each read is written once (the control section's gread and eread)
* and used alike on the amplifiers and on the known answers, so a slip in a read shows there: a
* swapped sign or a factor of 2 in e, or half the gain, each fail the checks. The deck prints its
* figures only when those checks pass, and "ERROR: ..." otherwise.
* The column line here returns from the kick with its own 0.15 us (40 kohm into 2.5 pF and the
* input array); on the channel bench the real column comes back with a slower tail, and what the
* amplifier's lag on it costs the code is read there (see ota.sp, output load).
* Results (schematic, run_amp_recovery.sh): t_recover_us 1.84 to 1.99 and |rec_error_counts| under
* 0.01 at tt, ss_cold, ss_hot and ff_hot; with the earlier 220 fF gain-64 load 2.48 to 2.79 us and
* 0.05 to 0.13 counts (a miss at every corner).
*
* Run with plain ngspice from this folder (tt, 27 C, 1.8 V), or through run_amp_recovery.sh, which
* sets the .lib corner, .temp, vdd and dvdd below for tt, ss_cold, ss_hot and ff_hot and judges.
* Schematic only, with the estimated wire loads in the cells.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 dvdd=1.8
.param vcol=1.1 kick=0.25 sig=-8.5m tau_k=0.2u
.csparam tau_k=0.2u

.include ../../benches/inc/supplies.inc
.include ../../spice/bias_gen.sp
.include ../../benches/inc/bias.inc
.include ../../benches/inc/amp_vref.inc
.include ../../spice/ota.sp
.include ../../spice/cap_array.sp
.include ../../spice/col_amp.sp
.include ../../spice/comparator.sp

* ---- column sources: the kick rises in 10 ns (TX's rising edge) and falls in 50 ns (its falling edge)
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

* ---- the amplifiers under test, each with its comparator
XK0 vk0 ak0 vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp
XK2 vk2 ak2 vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp
XR0 vr0 ar0 vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp
XR2 vr2 ar2 vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp
XCK0 ak0 ramp az2 cmpk0 vbp vbn avdd agnd dvdd dgnd comparator
XCK2 ak2 ramp az2 cmpk2 vbp vbn avdd agnd dvdd dgnd comparator
XCR0 ar0 ramp az2 cmpr0 vbp vbn avdd agnd dvdd dgnd comparator
XCR2 ar2 ramp az2 cmpr2 vbp vbn avdd agnd dvdd dgnd comparator

* ---- controls through a 2 kohm driver with 5 ns edges; RAMP at its auto-zero level
Vg64_src g64_src 0 dc {vdd}
Rg64_drv g64_src g64 2k
Vaz1_src az1_src 0 pwl(0 {vdd} 2.4u {vdd} 2.405u 0)
Raz1_drv az1_src az1 2k
Vaz2_src az2_src 0 pwl(0 {vdd} 3.4u {vdd} 3.405u 0)
Raz2_drv az2_src az2 2k
Vramp_src ramp_src 0 dc 1.0
Rramp_drv ramp_src ramp 1k

* ---- known answers (bench-side, ideal): copies of the kicked and plain 200 e- column lines, each
* loaded with the input array's 1.27 pF, into an ideal gain of -64 (ik, ir) and the same behind a
* first-order lag of tau_k (lk, lr; 1 kohm into tau_k / 1 kohm)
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

* Junction leakage on INN stays (the kit's); ngspice's default gmin (1 pS on every junction) would
* add pA that the silicon does not have. The reads resolve tens of uV on lines that swing 0.5 V:
* at ngspice's default reltol (1e-3) the kicked and the plain line drifted apart by 0.15 mV at ff_hot
* from the integration alone; at 1e-5 by 0.03 mV.
.option gmin=1e-15 reltol=1e-5
.control
set num_threads=1
save ak0 ak2 ar0 ar2 vk0 vk2 vr0 vr2 xk2.inn vref ik ir lk lr vki vri
tran 2n 12u 0 5n
set ok = 1
* ---- settled gains, at 11.9 us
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
* One definition of each read, used alike on the amplifiers and on the known answers:
* the settled gain from two outputs and two inputs, and e from a kicked and a plain line.
define gread(a2, a0, v2, v0) -(a2 - a0)/(v2 - v0)
define eread(ak, ar, vk, vr, gg) (ak - ar) + gg*(vk - vr)
let g = gread(a2e, a0e, v2e, v0e)
let gi = gread(ire, iri0, vrie, vri0)
let gl = gread(lre, lri0, vrie, vri0)
* ---- e(t) for the amplifiers and the known answers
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
* |e| on the 200 e- line falls below 0.3 mV for good: the last crossing of that level after TX falls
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
