* Model block: column amplifier's gain at gain 64, one mismatch sample
* Include
.option gmin=1e-15
.param col_dc=0.94
.include $ROOT/benches/inc/supplies.inc
.include $ROOT/benches/inc/bias.inc
.include $ROOT/benches/inc/amp_vref.inc
.include $ROOT/spice/col_amp.sp

* DUT
.include $ROOT/model/decks/amp_held.inc
.include $ROOT/model/decks/cmp_held.inc
Vcol col 0 dc {col_dc} ac 1

.control
set num_threads=1
op
ac lin 1 30k 30k
let g = mag(v(vamp))
echo "mm.gain64 = $&g"
quit 0
.endc
.end
