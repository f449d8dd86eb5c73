* Bias generator against its contract

.param vdd=1.8 dvdd=1.8
* Include
.include inc/supplies.inc
.include inc/bias.inc
* Loads: one unit on each line
* sink under a cascode into 1 V; source from 0.6 V
XNS nsd vbn agnd agnd sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC nout vbnc nsd agnd sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vnout nout 0 1.0
XPS psd vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC pout vbpc psd avdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Vpout pout 0 0.6
.control
op
let unit_n_ua = -i(vnout)*1e6
let unit_p_ua = i(vpout)*1e6
let sink_vds_mv = v(nsd)*1000
let source_vsd_mv = (v(avdd)-v(psd))*1000
let vbp_below_avdd_mv = (v(avdd)-v(vbp))*1000
let bias_current_ua = -i(vavdd_brd)*1e6 - unit_p_ua
print unit_n_ua unit_p_ua sink_vds_mv source_vsd_mv vbp_below_avdd_mv v(vbn) v(vbnc) v(vbpc) bias_current_ua
.endc
.end
