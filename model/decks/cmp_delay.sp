* Model block: comparator delay on the line's two ramps
* Include
.option gmin=1e-15
.param vamp_dc=0.55 dvamp=0.6 r_amp=800k
.include $ROOT/benches/inc/supplies.inc
.include $ROOT/benches/inc/bias.inc
.include $ROOT/benches/inc/line_timing.inc

* DUT
Xcmp vamp ramp az2 cmp vbp vbn avdd agnd dvdd dgnd comparator
Ccmp_load cmp dgnd 2f

* the amplifier's output: dark, then the packet's step
Vvamp_src vamp_src 0 pwl(0 {vamp_dc} 5.6u {vamp_dc} 5.9u {vamp_dc+dvamp})
Ramp_out vamp_src vamp {r_amp}

.control
set num_threads=1
save v(cmp) v(xcmp.x) v(dvdd) v(vamp)
tran 2n 11u 0 2n
let half = 0.5 * v(dvdd)[0]
meas tran x_az find v(xcmp.x) at=3.45u
meas tran tx_r when v(xcmp.x)=x_az fall=1 td=4.41u
meas tran tc_r when v(cmp)=half fall=1 td=4.41u
meas tran tx_s when v(xcmp.x)=x_az fall=1 td=7.91u
meas tran tc_s when v(cmp)=half fall=1 td=7.91u
meas tran vamp_r find v(vamp) at=4.4u
meas tran vamp_s find v(vamp) at=7.9u
let d_r = (tc_r - tx_r) * 1e9
let d_s = (tc_s - tx_s) * 1e9
let n_r = (tc_r - 4.4e-6) / 1e-8
let n_s = (tc_s - 7.9e-6) / 1e-8
echo "dly.delay_rst_ns = $&d_r"
echo "dly.delay_sig_ns = $&d_s"
echo "dly.counts_rst = $&n_r"
echo "dly.counts_sig = $&n_s"
echo "dly.vamp_rst_v = $&vamp_r"
echo "dly.vamp_sig_v = $&vamp_s"
quit 0
.endc
.end
