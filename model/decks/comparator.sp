* Model block: comparator's first stage, transfer and noise
* Include
.option gmin=1e-15
.param vamp_dc=0.55
.include $ROOT/benches/inc/supplies.inc
.include $ROOT/benches/inc/bias.inc

* DUT
.include $ROOT/model/decks/cmp_held.inc

* the amplifier's output
Vvamp vamp 0 dc {vamp_dc} ac 1

.control
set num_threads=1
set filetype=ascii
op
echo "cmp.x_op_v = $&v(xcmp.x)"
ac dec 20 1 1g
let h = v(xcmp.o1) - v(xcmp.d1)
write cmp_ac.raw h
noise v(xcmp.o1, xcmp.d1) vvamp dec 20 1 1g 1
setplot previous
write cmp_noise.raw
* the ramp's weight against VAMP's
ac lin 1 30k 30k
let hv = v(xcmp.o1) - v(xcmp.d1)
set p_v = $curplot
alter vvamp acmag=0
alter vramp_src acmag=1
ac lin 1 30k 30k
let k = real({$p_v}.hv / (v(xcmp.o1) - v(xcmp.d1)))
echo "cmp.k_vamp_ramp = $&k"
quit 0
.endc
.end
