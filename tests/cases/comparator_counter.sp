* comparator_counter: the comparator and the column counter (d_cosim) on the line's ramps
*
* Two lines of 12 us with the project's line timing (benches/inc/line_timing.inc): line 1 dark
* (VAMP flat), line 2 with a known VAMP step dvamp = 0.540 V between the ramps (5.6 to 5.9 us),
* about 200 e- at gain 64, settled long before the signal ramp; X then starts the signal ramp
* about 0.27 V above its auto-zero level, the most the channel asks the comparator to recover from.
* The counter counts down on the reset ramp and up on the signal ramp; with equal Cs from VAMP
* and RAMP the code above the dark line must be the VAMP step over 3 mV, 180 counts (one count
* of quantisation, one of margin: the check allows 2), and the dark code 0 (allowed: 2).
* Also printed: each conversion's delay, from X crossing the level it held when AZ2 opened to
* CMP falling through DVDD/2 (the limit is 30 ns), both taken after the ramp has stepped up at the
* start of its count window (at 85 C X drifts a few mV below that level in the 4.5 us between AZ2
* and the signal ramp, and a crossing before the step would be that drift, not a conversion), the difference between the reset and signal
* delays in counts (limit 1), the dark code, and the comparator's AVDD current (budget 8 uA).
* Schematic only, with the estimated wire loads in spice/comparator.sp.
*
* Run with plain ngspice from this folder after `make cosim`, or `make comparator-case`
* (CORNER=tt|ss_cold|ss_hot|ff_hot), which sets the .lib corner, .temp, vdd and dvdd below.
*
* The column amplifier's output stands as a step source behind 1 Mohm into 0.3 pF (tau 0.3 us,
* the amplifier's settling at gain 64, and the closed-loop output resistance at DC of a 70 dB
* OTA at a feedback factor of 1/65): the ramp's pull on VAMP through Cs is there, the same in
* both conversions. The comparator's output drives 10 fF (wire to the counter and its first
* flip-flop's D input). Supplies, bias and controls are the project's bench includes.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 dvdd=1.8
.param vamp0=0.58 dvamp=0.54

.include ../../benches/inc/supplies.inc
.include ../../spice/bias_gen.sp
.include ../../benches/inc/bias.inc
.include ../../benches/inc/line_timing.inc
.include ../../spice/comparator.sp
.include ../../build/counter/counter_cosim.inc

* ---- the column amplifier's output (bench-side): dark on line 1, +dvamp from the transfer on line 2
Vamp_src vamp_src 0 pwl(0 {vamp0} 17.6u {vamp0} 17.9u {vamp0+dvamp} 24u {vamp0+dvamp})
Ramp_out vamp_src vamp 1meg
Camp_out vamp agnd 0.3p

* ---- the IP: comparator (its supplies through 0 V ammeters), its output load, the counter
Vi_avdd avdd avdd_cmp 0
Vi_dvdd dvdd dvdd_cmp 0
Xcmp vamp ramp az2 cmp vbp vbn avdd_cmp agnd dvdd_cmp dgnd comparator
Ccmp_load cmp dgnd 10f
Xcnt clk rst_n cmp up en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 code counter_cosim

.control
set num_threads=1
save v(cmp) v(xcmp.x) v(code) v(dvdd) v(vamp) i(vi_avdd) i(vi_dvdd)
tran 2n 24u 0 2n
let half = 0.5*v(dvdd)[0]
* ---- codes at the end of each line, the code above the dark line
meas tran code_dark find v(code) at=11.8u
meas tran code_line2 find v(code) at=23.8u
* ---- delays: X's held level just after AZ2 opens, X's crossing of it, CMP's fall
meas tran x_az1 find v(xcmp.x) at=3.45u
meas tran x_az2 find v(xcmp.x) at=15.45u
meas tran tx_r1 when v(xcmp.x)=x_az1 fall=1 td=4.41u
meas tran tc_r1 when v(cmp)=half fall=1 td=4.41u
meas tran tx_s1 when v(xcmp.x)=x_az1 fall=1 td=7.91u
meas tran tc_s1 when v(cmp)=half fall=1 td=7.91u
meas tran tx_r2 when v(xcmp.x)=x_az2 fall=1 td=16.41u
meas tran tc_r2 when v(cmp)=half fall=1 td=16.41u
meas tran tx_s2 when v(xcmp.x)=x_az2 fall=1 td=19.91u
meas tran tc_s2 when v(cmp)=half fall=1 td=19.91u
* ---- the comparator's supply currents: AVDD over a whole line, DVDD over both lines
meas tran i_avdd avg i(vi_avdd) from=12u to=24u
meas tran i_dvdd avg i(vi_dvdd) from=0 to=24u
* the VAMP step as the comparator saw it, end of line 2 against end of line 1 (ramps at rest)
meas tran vamp_line1 find v(vamp) at=11.8u
meas tran vamp_line2 find v(vamp) at=23.8u
let vamp_step_mv = (vamp_line2 - vamp_line1)*1e3
let code_expected = vamp_step_mv/3
let code_step = code_line2 - code_dark
let code_error_counts = abs(code_step - code_expected)
let delay_reset1_ns = (tc_r1 - tx_r1)*1e9
let delay_signal1_ns = (tc_s1 - tx_s1)*1e9
let delay_reset2_ns = (tc_r2 - tx_r2)*1e9
let delay_signal2_ns = (tc_s2 - tx_s2)*1e9
let delay_diff_counts = max(abs(delay_signal1_ns - delay_reset1_ns), abs(delay_signal2_ns - delay_reset2_ns))/10
let comparator_avdd_ua = i_avdd*1e6
let comparator_dvdd_ua = i_dvdd*1e6
print vamp_step_mv code_dark code_line2 code_step code_expected code_error_counts
print delay_reset1_ns delay_signal1_ns delay_reset2_ns delay_signal2_ns delay_diff_counts
print comparator_avdd_ua comparator_dvdd_ua
.endc

.end
