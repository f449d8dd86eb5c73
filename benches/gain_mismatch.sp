* Column gain at gain 64 from a settled step

.param vdd=1.8 dvdd=1.8
* Include
.include inc/supplies.inc
.include inc/bias.inc
.include inc/amp_vref.inc
.include ../spice/col_amp.sp
.include ../spice/ota.sp
.include ../spice/comparator.sp
.include ../spice/bias_gen.sp

* DUT
XAMP vin vamp vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp

* Comparator on VAMP
* the ramp steps with the column: Cs ratio is in the gain
XCMP vamp ramp az2 cmp vbp vbn avdd agnd dvdd dgnd comparator
.param ramp_az=1.0
Vramp_src ramp_src 0 pwl(0 {ramp_az} 6.1u {ramp_az} 6.105u {ramp_az-0.126})
Rramp_drv ramp_src ramp 1k

* Column line estimate: 1/gm_SF and 2 pF
* 2 mV step at 6.1 us
Vcol_src col_src 0 pwl(0 1.3 6.1u 1.3 6.105u 1.298)
Rcol col_src vin 100k
Ccol vin agnd 2p

* Known answer: ideal gain of -64, same column RC
Rcolk col_src vink 100k
Ccolk vink agnd 3.3p
Vcolk_dc colk_dc 0 dc 1.3
Vampk_dc ampk_dc 0 dc 0.55
Eampk ampk ampk_dc vink colk_dc -64

* Controls, 2 kohm and 5 ns edges
Vg64_src g64_src 0 dc {vdd}
Rg64_drv g64_src g64 2k
Vaz1_src az1_src 0 pwl(0 {vdd} 2.4u {vdd} 2.405u 0)
Raz1_drv az1_src az1 2k
Vaz2_src az2_src 0 pwl(0 {vdd} 3.4u {vdd} 3.405u 0)
Raz2_drv az2_src az2 2k

* Options
* gmin 1 fS: the default is pA of false leakage on INN
* reltol 1e-6: reads the 2 mV step to 1e-4
.option gmin=1e-15 reltol=1e-6
.control
set num_threads=1
tran 2n 11u 0 10n
let vamp0 = 0
let vamp2 = 0
let vamp3 = 0
let vin1 = 0
let vin2 = 0
meas tran vamp0 find v(vamp) at=2.39u
meas tran vamp2 find v(vamp) at=6.0u
meas tran vin1 find v(vin) at=6.0u
meas tran vamp3 find v(vamp) at=11.0u
meas tran vin2 find v(vin) at=11.0u
let vamp4 = 0
meas tran vamp4 find v(vamp) at=10.5u
let ak1 = 0
let ak2 = 0
let vk1 = 0
let vk2 = 0
meas tran ak1 find v(ampk) at=6.0u
meas tran ak2 find v(ampk) at=11.0u
meas tran vk1 find v(vink) at=6.0u
meas tran vk2 find v(vink) at=11.0u
if (ak1 = 0) | (ak2 = 0) | (vk1 = 0) | (vk2 = 0) | (vk2 = vk1)
  echo "ERROR: a measure of the known gain failed"
  quit 1
end
let gk = -(ak2 - ak1)/(vk2 - vk1)
echo "gain_check = $&gk"

let dvin = vin2 - vin1
if (vamp0 = 0) | (vamp2 = 0) | (vamp3 = 0) | (vamp4 = 0) | (vin1 = 0) | (vin2 = 0)
  echo "ERROR: a measure failed"
  quit 1
end
if abs(dvin) < 1m
  echo "ERROR: the column step did not reach VIN ($&dvin V)"
  quit 1
end
let g = -(vamp3 - vamp2)/dvin
let x1 = 0
let x2 = 0
let r1 = 0
let r2 = 0
meas tran x1 find v(xcmp.x) at=6.0u
meas tran x2 find v(xcmp.x) at=11.0u
meas tran r1 find v(ramp) at=6.0u
meas tran r2 find v(ramp) at=11.0u
if (x1 = 0) | (x2 = 0) | (r1 = 0) | (r2 = 0) | (abs(r2 - r1) < 0.1)
  echo "ERROR: a measure at the comparator failed"
  quit 1
end
let dx_mv = (x2 - x1) * 1000
let gc = ((r2 - r1) - (x2 - x1) * 2.13) / dvin
let step_mv = (vamp2 - vamp0)*1000
let drift = (vamp3 - vamp4)/0.5*1e6
echo "op: vamp before AZ1 opens = $&vamp0 V, vin = $&vin1 V, step at vin = $&dvin V"
echo "az1_step_mv = $&step_mv"
echo "amp_gain = $&g"
echo "x_residual_mv = $&dx_mv"
echo "drift_uv_per_us = $&drift"
if abs(gk/64 - 1) < 1e-4
  echo "gain = $&gc"
else
  echo "ERROR: the reads give $&gk on a gain of exactly 64"
end
.endc
.end
