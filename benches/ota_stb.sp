* ota_stb: the column amplifier's loop at gain 1, phase margin by Tian's method
*
* The loop is broken between the OTA's output (node oa) and cap_array's OUT (node vamp): a 0 V source
* Vprb (vamp - oa) and a current source Iprb (into oa) inject in two AC runs, a voltage and then a
* current (M. Tian et al., "Striving for Small-Signal Stability", the two-injection return ratio):
*   Tv = -v(oa)/v(vamp)                  (voltage injection)
*   Ti = -(1 + i(Vprb))/i(Vprb)          (current injection, 1 A into oa)
*   T  = (Tv Ti - 1)/(Tv + Ti + 2)       phase margin = 180 + phase(T) where |T| = 1
* Gain 1 (G64 low), AZ1 open: the row's case, since gain 1 has the largest feedback factor.
* Loads as in the column: VAMP carries the comparator's input, VIN is driven through the column
* line's own impedance, VREF through its buffer's.
* INN would float with AZ1 open (design review R5): the AZ1 switch itself holds it, its gate biased
* into weak conduction at about 30 Gohm (found below by bisection over operating points): with the
* 1.27 pF of feedback at gain 1 a pole near 4 Hz, six decades below the crossover.
*
* Figures: pm_deg (row pm_gain1, min 60), ugf_gain1_mhz, a0_db (the OTA's own gain, loaded, at
* 10 Hz), gm_in_us (input device X2, schematic probe), tail_vsd_v (tail source's V_SD, design
* review R2), vamp_top_v and vamp_bottom_v (R8: OUT's range over which the amplifier's incremental
* gain at gain 64, G/(1 + 70/A), stays within 1% of its value at OUT = 0.55 V; A is the OTA's
* incremental DC gain from a DC sweep of a second, open-loop copy of the OTA),
* hold_gohm, tian_check_pm_deg (the formula on a known loop, below), and from a second copy of the
* amplifier at gain 64: pm_gain64_deg (above 90 deg: the column's RC behind the 64 Cu gives the
* feedback factor a zero), ugf_gain64_mhz and noise_gain_g64 (R6, at most 70).
.param vdd=1.8 dvdd=1.8
.include inc/supplies.inc
.include inc/bias.inc
.include inc/amp_vref.inc

* --- The amplifier at gain 1, loop broken at the OTA's output.
XOTA vref inn oa vbp vbpc vbn vbnc avdd agnd ota
Vprb vamp oa dc 0 ac 1
Iprb 0 oa dc 0 ac 0
XCAP vin inn vamp vref az1 g64 avdd agnd cap_array

* The comparator on VAMP, auto-zeroing (AZ2 high), as while the amplifier settles after AZ1 opens:
* its summing node X is tied to its auto-zero level, so VAMP sees Cs (27 fF) to a low impedance.
* With AZ2 open VAMP sees Cs in series with X's other 30 fF or so, about half the load.
* RAMP at its auto-zero level through the ramp buffer's 1 kohm; AZ2 through a 2 kohm driver.
XCMP vamp ramp az2 cmp vbp vbn avdd agnd dvdd dgnd comparator
.param ramp_az=1.0
Vramp_src ramp_src 0 dc {ramp_az}
Rramp_drv ramp_src ramp 1k
Vaz2_src az2_src 0 dc {vdd}
Raz2_drv az2_src az2 2k

* Column line (bench-side estimate): the follower's output resistance 1/gm_SF, about 100 kohm, and
* the line's other loads (239 n-wells, wire), about 2 pF; COL at its working level, 1.3 V.
.param vcol=1.3
Vcol_src col_src 0 dc {vcol}
Rcol col_src vin 100k
Ccol vin agnd 2p

* Controls through a 2 kohm driver: G64 low (gain 1); AZ1 at the hold level found below.
.param az1_hold=0.75
Vg64_src g64_src 0 dc 0
Rg64_drv g64_src g64 2k
Vaz1_src az1_src 0 dc {az1_hold}
Raz1_drv az1_src az1 2k

* --- The same loop at gain 64 (G64 high), broken the same way: its phase margin, and the noise gain
* NG = |v(vamp64)/v(inn64)| at 10 kHz under voltage injection (design review R6: at most 70).
XOTA64 vref inn64 oa64 vbp vbpc vbn vbnc avdd agnd ota
Vprb64 vamp64 oa64 dc 0 ac 1
Iprb64 0 oa64 dc 0 ac 0
XCAP64 vin64 inn64 vamp64 vref az1 g64h avdd agnd cap_array
XCMP64 vamp64 ramp az2 cmp64 vbp vbn avdd agnd dvdd dgnd comparator
Rcol64 col_src vin64 100k
Ccol64 vin64 agnd 2p
Vg64h_src g64h_src 0 dc {vdd}
Rg64h_drv g64h_src g64h 2k

* --- Output range (R8): a second OTA, open loop, INN swept through its balance (a DC sweep: no load).
Vinsw insw 0 dc 0.55
XOSW vref insw osw vbp vbpc vbn vbnc avdd agnd ota

* --- Known loop for the formula (bench-side, ideal): T = gm^2 Rc/(1 + s Rc Cc) x Rab/(1 + s Rab Cab),
* Rab = 12k || 60k = 10 kohm, Cab = 0.1 pF, gm = 1 mS, Rc = 100 kohm, Cc = 10 pF, and unequal
* impedances on the two sides of its break. By hand (numpy, 2e6 points from 1 kHz to 10 GHz): |T| = 1 at
* 125.12 MHz, phase margin 51.90 deg. The deck gives pm_deg only if it finds that within 0.5 deg.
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

* ngspice's default gmin (1 pS across every junction) would leak pA from INN through the hold and
* move VAMP's operating point by tens of mV; 1 fS leaves the kit's own junction currents.
.option gmin=1e-15
.control
set num_threads=1
* Hold INN: set the AZ1 switch's channel conductance (gds at the operating point) near 1/(30 Gohm)
* by bisection of its gate level between 0.3 V and 1.3 V (gds rises with the gate).
let vlo = 0.3
let vhi = 1.3
let k = 0
let err = 10
while k < 16
  let vg = (vlo + vhi)/2
  alter vaz1_src dc = vg
  op
  let gsw = @m.xcap.xsaz.msky130_fd_pr__nfet_01v8[gds]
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
let gmin_us = @m.xota.x2.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
echo "tail_vsd_v = $&vsd_tail"
echo "gm_in_us = $&gmin_us"
let inn_off_mv = (v(inn) - v(vref))*1000
echo "op: vamp = $&v(vamp) V, inn - vref = $&inn_off_mv mV, az1 gate = $&vg V"

* Run 1: voltage injection (its plot's name is kept: ngspice numbers plots across analyses).
ac dec 40 10 10g
set pv = $curplot
* Run 2: current injection.
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
alter @vprb64[acmag] = 0
alter @iprb64[acmag] = 1
alter @vrprb[acmag] = 0
alter @irprb[acmag] = 1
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
let ngv = abs({$pv}.vamp64/{$pv}.inn64)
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
let ng64 = 0
meas ac ugf64 when t64mag=1 fall=1
meas ac pm64 find t64ph when t64mag=1 fall=1
meas ac ng64 find ngv at=10k
meas ac rugf when rmag=1 fall=1
meas ac rpm find rph when rmag=1 fall=1
if (ugf < 1) | (rugf < 1) | (a0lin < 1) | (ugf64 < 1) | (ng64 < 1)
  echo "ERROR: a measure failed (ugf $&ugf, reference ugf $&rugf, a0 $&a0lin, gain-64 ugf $&ugf64, ng $&ng64)"
  quit 1
end
let ugf_mhz = ugf/1e6
let a0 = 20*log10(a0lin)
echo "tian_check_pm_deg = $&rpm"
echo "a0_db = $&a0"
echo "ugf_gain1_mhz = $&ugf_mhz"
let ugf64_mhz = ugf64/1e6
echo "ugf_gain64_mhz = $&ugf64_mhz"
echo "pm_gain64_deg = $&pm64"
echo "noise_gain_g64 = $&ng64"
if (abs(rpm - 51.90) < 0.5) & (abs(rugf/125.12e6 - 1) < 0.01)
  echo "pm_deg = $&pm"
else
  echo "ERROR: Tian formula check failed: $&rpm deg at $&rugf Hz, expected 51.90 deg at 125.12 MHz"
end

* Output range of the open-loop copy: a coarse sweep finds where OUT crosses 0.9 V, a fine one
* (5 uV steps) covers 0.6 mV either side of it. (At ff_hot each point of these sweeps falls back to
* gmin stepping inside the comparator, about 0.25 s a point: hence the few points.)
dc vinsw 0.52 0.58 1m
let vbal = 0
meas dc vbal when v(osw)=0.9
if vbal = 0
  echo "ERROR: the open-loop copy never crosses 0.9 V"
  quit 1
end
let vsw1 = vbal - 0.6m
let vsw2 = vbal + 0.6m
dc vinsw $&vsw1 $&vsw2 5u
let gn = -deriv(v(osw))
let aref = 0
meas dc aref find gn when v(osw)=0.55
if aref < 1
  echo "ERROR: the open-loop copy's gain at 0.55 V not found"
  quit 1
end
* the incremental gain at gain 64 (noise gain about 70) falls 1% below its value at 0.55 V
* where 1/A = 1/aref + 0.01/70
let thr = 1/(1/aref + 0.01/70)
let vtop = 0
let vbot = 0
meas dc vtop find v(osw) when gn=thr cross=1
meas dc vbot find v(osw) when gn=thr cross=last
if (vtop = 0) | (vbot = 0)
  echo "ERROR: output range not found"
  quit 1
end
echo "vamp_top_v = $&vtop"
echo "vamp_bottom_v = $&vbot"
.endc
.end
