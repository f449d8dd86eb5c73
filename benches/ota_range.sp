* OTA output range at gain 64

.param vdd=1.8 dvdd=1.8

* Include
.include inc/supplies.inc
.include inc/bias.inc
.include inc/amp_vref.inc

* DUT
Vinsw insw 0 dc 0.55
XOSW vref insw osw vbp vbpc vbn vbnc avdd agnd ota

* Options
.option gmin=1e-15
.control
set num_threads=1
* coarse sweep to 0.9 V, then 5 uV steps 0.6 mV either side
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
* 1 % below the gain at 0.55 V, noise gain 70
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
