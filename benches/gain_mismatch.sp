* gain_mismatch: the column's gain at gain 64, from a small settled step (transient)
*
* The amplifier auto-zeroes (AZ1 high) and AZ1 opens at 2.4 us, as in a line. VAMP and VIN are read
* at 6.0 us, when AZ1's step has settled on VAMP and on the column (the charge it leaves on the column
* line returns through the column's RC, about 0.45 us, and comes back amplified 64 times); the column
* source then steps down 2 mV at 6.1 us, and VAMP and VIN are read again at 11.0 us, about 11 time
* constants of the column's RC (the slower pole) later. The gain is
*   gain = -(VAMP(11.0 us) - VAMP(6.0 us)) / (VIN(11.0 us) - VIN(6.0 us))
* with VIN taken at the amplifier's pin, so the column's source impedance does not enter; about 64.
* That is amp_gain. The conversion weighs VAMP against the ramp through the comparator's two input
* capacitors, so their ratio is part of the column's gain too: at the comparator's summing node X,
*   dX = (Cs_v dVAMP + Cs_r dRAMP) / C_X,
* and a conversion ends where dX = 0, after dRAMP = -(Cs_v / Cs_r) dVAMP. So the ramp steps too, at
* the same moment as the column, by about the opposite of VAMP's step (-0.126 V), which leaves X
* within a few tenths of a mV of its auto-zero level (the comparator's first stage stays linear),
* and the ramp step that would have returned X exactly is dRAMP - dX C_X / Cs_r, with C_X / Cs_r
* at its nominal 2.13 (an error of a few % on a correction of about 0.2%). The column's gain is
*   gain = (dRAMP - dX 2.13) / dVIN     (ramp volts per column volt, about 64)
* The row takes 30 fixed-seed samples at tt with MOS and MIM mismatch (signoff draws them) and
* judges sigma/mean of gain. Also printed: az1_step_mv (VAMP at 6.0 us minus VAMP just before AZ1 opens,
* signed; budget 20 mV, design review R4), gain_check (the same reads on an ideal inverting gain of
* exactly 64 behind the same column RC, bench-side: gain is printed only if that reads 64 within
* 0.01%) and drift_uv_per_us (VAMP's slope over the last 0.5 us,
* mostly junction leakage on INN; times 5 us it bounds that error in the difference above).
* The 2 mV step is read to 1e-4 of itself only with reltol = 1e-6: at signoff's 1e-4, the 1.3 V
* column node carries errors of about 10 uV that move from sample to sample (0.3% of gain sigma).
.param vdd=1.8 dvdd=1.8
.include inc/supplies.inc
.include inc/bias.inc
.include inc/amp_vref.inc
.include ../spice/col_amp.sp
.include ../spice/ota.sp
.include ../spice/comparator.sp
.include ../spice/bias_gen.sp

XAMP vin vamp vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp

* The comparator on VAMP, auto-zeroed until 3.4 us as in a line, RAMP through the ramp buffer's
* 1 kohm, at its auto-zero level until it steps with the column (above).
XCMP vamp ramp az2 cmp vbp vbn avdd agnd dvdd dgnd comparator
.param ramp_az=1.0
Vramp_src ramp_src 0 pwl(0 {ramp_az} 6.1u {ramp_az} 6.105u {ramp_az-0.126})
Rramp_drv ramp_src ramp 1k

* Column line (bench-side estimate): about 100 kohm (1/gm_SF) and 2 pF (239 n-wells and wire),
* COL at 1.3 V, stepping down 2 mV in 5 ns at 6.1 us (the follower's response to a packet).
Vcol_src col_src 0 pwl(0 1.3 6.1u 1.3 6.105u 1.298)
Rcol col_src vin 100k
Ccol vin agnd 2p

* Known answer for the reads below: the same column step into an ideal gain of -64 about 0.55 V.
Rcolk col_src vink 100k
Ccolk vink agnd 3.3p
Vcolk_dc colk_dc 0 dc 1.3
Vampk_dc ampk_dc 0 dc 0.55
Eampk ampk ampk_dc vink colk_dc -64

* Controls through a 2 kohm driver with 5 ns edges: G64 high; AZ1 high until 2.4 us, AZ2 until 3.4 us.
Vg64_src g64_src 0 dc {vdd}
Rg64_drv g64_src g64 2k
Vaz1_src az1_src 0 pwl(0 {vdd} 2.4u {vdd} 2.405u 0)
Raz1_drv az1_src az1 2k
Vaz2_src az2_src 0 pwl(0 {vdd} 3.4u {vdd} 3.405u 0)
Raz2_drv az2_src az2 2k

* ngspice puts gmin (1e-12 S by default) across every junction: on INN that is pA of false leakage,
* hundreds of uV a us at VAMP. The kit's own junction currents remain.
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
