* Column amplifier loop gain: phase margins by Tian's method

.param vdd=1.8 dvdd=1.8
* Include
.include inc/supplies.inc
.include inc/bias.inc
.include inc/amp_vref.inc
.include ../spice/cap_array.sp
.include ../spice/comparator.sp
.include ../spice/bias_gen.sp

* DUT: gain 1, loop broken at the OTA's output
XOTA vref inn oa vbp vbpc vbn vbnc avdd agnd ota
Vprb vamp oa dc 0 ac 1
Iprb 0 oa dc 0 ac 0
XCAP vin inn vamp vref az1 g64 avdd agnd cap_array

* Comparator auto-zeroing: VAMP's load after AZ1
XCMP vamp ramp az2 cmp vbp vbn avdd agnd dvdd dgnd comparator
.param ramp_az=1.0
Vramp_src ramp_src 0 dc {ramp_az}
Rramp_drv ramp_src ramp 1k
Vaz2_src az2_src 0 dc {vdd}
Raz2_drv az2_src az2 2k

* Column line estimate: 1/gm_SF and 2 pF
.param vcol=1.3
Vcol_src col_src 0 dc {vcol}
Rcol col_src vin 100k
Ccol vin agnd 2p

* Controls, 2 kohm
* AZ1 at the hold level (R5)
.param az1_hold=0.75
Vg64_src g64_src 0 dc 0
Rg64_drv g64_src g64 2k
Vaz1_src az1_src 0 dc {az1_hold}
Raz1_drv az1_src az1 2k

* Gain-64 copy
XOTA64 vref inn64 oa64 vbp vbpc vbn vbnc avdd agnd ota
Vprb64 vamp64 oa64 dc 0 ac 1
Iprb64 0 oa64 dc 0 ac 0
XCAP64 vin64 inn64 vamp64 vref az1 g64h avdd agnd cap_array
XCMP64 vamp64 ramp az2 cmp64 vbp vbn avdd agnd dvdd dgnd comparator
Rcol64 col_src vin64 100k
Ccol64 vin64 agnd 2p
Vg64h_src g64h_src 0 dc {vdd}
Rg64h_drv g64h_src g64h 2k

* Auto-zero loop copies, gain 64 and 1 (V1)
XOTAZ vref innz oaz vbp vbpc vbn vbnc avdd agnd ota
Vprbz vampz oaz dc 0 ac 1
Iprbz 0 oaz dc 0 ac 0
XCAPZ vinz innz vampz vref az1on g64h avdd agnd cap_array
XCMPZ vampz ramp az2 cmpz vbp vbn avdd agnd dvdd dgnd comparator
Rcolz col_src vinz 100k
Ccolz vinz agnd 2p
XOTAZ1 vref innz1 oaz1 vbp vbpc vbn vbnc avdd agnd ota
Vprbz1 vampz1 oaz1 dc 0 ac 1
Iprbz1 0 oaz1 dc 0 ac 0
XCAPZ1 vinz1 innz1 vampz1 vref az1on g64 avdd agnd cap_array
XCMPZ1 vampz1 ramp az2 cmpz1 vbp vbn avdd agnd dvdd dgnd comparator
Rcolz1 col_src vinz1 100k
Ccolz1 vinz1 agnd 2p
Vaz1on_src az1on_src 0 dc {vdd}
Raz1on_drv az1on_src az1on 2k

* Derived controls as with AZ1 open
* AZ1 held near a logic threshold
Vaz1b64 xcap64.az1b 0 dc {vdd}
Vlb64 xcap64.lb 0 dc 0
Vln64 xcap64.ln 0 dc {vdd}

* Known loop for the formula: PM 51.90 deg at 125.12 MHz
Gref2 rc 0 rb 0 1m
Rrefc rc 0 100k
Crefc rc 0 10p
Gref1 0 ra rc 0 1m
Rrefa ra 0 12k
Crefa ra 0 0.05p
Rrefb rb 0 60k
Crefb rb 0 0.05p
Vrprb rb ra dc 0 ac 1
Irprb 0 ra dc 0 ac 0

* Replica of the AZ1 switch
* extracted devices have no schematic names
Erep_d rep_d 0 vamp 0 1
Erep_g rep_g 0 az1 0 1
Erep_s rep_s 0 inn 0 1
Xrep_az rep_d rep_g rep_s agnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Options
* gmin 1 fS: the default leaks pA from INN through the hold
.option gmin=1e-15
.control
set num_threads=1
* INN held near 30 Gohm: bisection of the gate level
let vlo = 0.3
let vhi = 1.3
let k = 0
let err = 10
while k < 16
  let vg = (vlo + vhi)/2
  alter vaz1_src dc = vg
  op
  let gsw = @m.xrep_az.msky130_fd_pr__nfet_01v8[gds]
  let err = log10(gsw*30e9)
  if abs(err) < 0.15
    break
  end
  if err > 0
    let vhi = vg
  else
    let vlo = vg
  end
  let k = k + 1
end
let hold = 1e-9/gsw
echo "hold_gohm = $&hold"
if abs(err) > 0.5
  echo "ERROR: INN hold not found (hold $&hold Gohm)"
  quit 1
end
let vsd_tail = v(avdd) - v(xota.tail)
echo "tail_vsd_v = $&vsd_tail"
let inn_off_mv = (v(inn) - v(vref))*1000
echo "op: vamp = $&v(vamp) V, inn - vref = $&inn_off_mv mV, az1 gate = $&vg V"

* run 1: voltage injection
* keep its plot's name: ngspice renumbers plots
ac dec 40 10 10g
set pv = $curplot
* run 2: current injection
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
alter @vprb64[acmag] = 0
alter @iprb64[acmag] = 1
alter @vrprb[acmag] = 0
alter @irprb[acmag] = 1
alter @vprbz[acmag] = 0
alter @iprbz[acmag] = 1
alter @vprbz1[acmag] = 0
alter @iprbz1[acmag] = 1
ac dec 40 10 10g
let tv = -{$pv}.oa/{$pv}.vamp
let ti = -(1 + i(vprb))/i(vprb)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(t)
let tph = 180 + cph(t)*180/pi
let rv = -{$pv}.ra/{$pv}.rb
let ri = -(1 + i(vrprb))/i(vrprb)
let r = (rv*ri - 1)/(rv + ri + 2)
let rmag = abs(r)
let rph = 180 + cph(r)*180/pi
let aota = abs({$pv}.oa/({$pv}.inn - {$pv}.vref))
let t64v = -{$pv}.oa64/{$pv}.vamp64
let t64i = -(1 + i(vprb64))/i(vprb64)
let t64 = (t64v*t64i - 1)/(t64v + t64i + 2)
let t64mag = abs(t64)
let t64ph = 180 + cph(t64)*180/pi
let tzv = -{$pv}.oaz/{$pv}.vampz
let tzi = -(1 + i(vprbz))/i(vprbz)
let tz = (tzv*tzi - 1)/(tzv + tzi + 2)
let tzmag = abs(tz)
let tzph = 180 + cph(tz)*180/pi
let tz1v = -{$pv}.oaz1/{$pv}.vampz1
let tz1i = -(1 + i(vprbz1))/i(vprbz1)
let tz1 = (tz1v*tz1i - 1)/(tz1v + tz1i + 2)
let tz1mag = abs(tz1)
let tz1ph = 180 + cph(tz1)*180/pi
let ugf = 0
let pm = 0
let a0lin = 0
let rugf = 0
let rpm = 0
meas ac ugf when tmag=1 fall=1
meas ac pm find tph when tmag=1 fall=1
meas ac a0lin find aota at=10
let ugf64 = 0
let pm64 = 0
meas ac ugf64 when t64mag=1 fall=1
meas ac pm64 find t64ph when t64mag=1 fall=1
meas ac rugf when rmag=1 fall=1
let ugfz = 0
let pmz = 0
let ugfz1 = 0
let pmz1 = 0
meas ac ugfz when tzmag=1 fall=1
meas ac pmz find tzph when tzmag=1 fall=1
meas ac ugfz1 when tz1mag=1 fall=1
meas ac pmz1 find tz1ph when tz1mag=1 fall=1
meas ac rpm find rph when rmag=1 fall=1
if (ugf < 1) | (rugf < 1) | (a0lin < 1) | (ugf64 < 1) | (ugfz < 1) | (ugfz1 < 1)
  echo "ERROR: a measure failed (ugf $&ugf, reference ugf $&rugf, a0 $&a0lin, gain-64 ugf $&ugf64, az ugf $&ugfz $&ugfz1)"
  quit 1
end
let ugfz_mhz = ugfz/1e6
let ugfz1_mhz = ugfz1/1e6
echo "ugf_az_g64_mhz = $&ugfz_mhz"
echo "pm_az_g64_deg = $&pmz"
echo "ugf_az_g1_mhz = $&ugfz1_mhz"
echo "pm_az_g1_deg = $&pmz1"
let pm_az = pmz
if pmz1 < pmz
  let pm_az = pmz1
end
let ugf_mhz = ugf/1e6
let a0 = 20*log10(a0lin)
echo "tian_check_pm_deg = $&rpm"
echo "a0_db = $&a0"
echo "ugf_gain1_mhz = $&ugf_mhz"
let ugf64_mhz = ugf64/1e6
echo "ugf_gain64_mhz = $&ugf64_mhz"
echo "pm_gain64_deg = $&pm64"
if (abs(rpm - 51.90) < 0.5) & (abs(rugf/125.12e6 - 1) < 0.01)
  echo "pm_deg = $&pm"
  echo "pm_az_deg = $&pm_az"
else
  echo "ERROR: Tian formula check failed: $&rpm deg at $&rugf Hz, expected 51.90 deg at 125.12 MHz"
end

.endc
.end
