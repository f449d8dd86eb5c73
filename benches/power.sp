* Column power over one line, AVDD and DVDD apart, every block on transistors
* Two circuits in one deck. First the column (inc/column.inc) converts a 200 e- line, its
* comparator driving the counter's input (one flip-flop's D, 2 fF): AVDD's and DVDD's currents are
* averaged over the line and CMP's waveform is kept. Then the counter as kit cells (make
* counter-cells) runs the same line alone, on the same supplies and timing, its CMP input replaying
* that waveform (inc/counter_power.inc). Apart, the cells' 1,900 devices no longer sit at every time
* step of the analog line, nor the analog line at every step of the cells (design notes).
* Figures: avdd_power_uw, dvdd_power_uw (comparator's output gate, counter, its loads),
* column_power_uw, code_cells (the code the cells hold at the end: a check that they converted).
* Averages are of supply current times the board's voltage over 0 to 12 us; bias_gen and its 1 uA
* reference count here, the bench's own references and row drivers do not.

.param vdd=1.8 dvdd=1.8
.option gmin=1e-15

* Include
.include inc/column.inc

* Photodiode and the counter's input
Xpd pda xpix.fda agnd photodiode n_e=200
Ccmp cmp dgnd 2f

.control
set num_threads=1
set ok = 1
* ---- the column
save i(vavdd_brd) i(vdvdd_brd) v(avdd_brd) v(dvdd_brd) v(cmp)
tran 2n 12u
meas tran iavdd avg i(vavdd_brd) from=0 to=12u
meas tran idvdd_col avg i(vdvdd_brd) from=0 to=12u
meas tran vavdd avg v(avdd_brd) from=0 to=12u
meas tran vdvdd avg v(dvdd_brd) from=0 to=12u
if length(iavdd) = 0 or length(idvdd_col) = 0 or length(vavdd) = 0 or length(vdvdd) = 0
  set ok = 0
end
let p_avdd = -iavdd * vavdd * 1e6
let p_dvdd_col = -idvdd_col * vdvdd * 1e6
set p_avdd = "$&p_avdd"
set p_dvdd_col = "$&p_dvdd_col"
set vdv = "$&vdvdd"
set wr_singlescale
wrdata cmp_wave.txt v(cmp)
* ---- the counter cells, alone, on CMP's waveform
shell sh $ROOT/benches/inc/counter_power.sh $ROOT
source counter_power.sp
save i(vdvdd_brd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
tran 10n 12u
meas tran idvdd_cnt avg i(vdvdd_brd) from=0 to=12u
if length(idvdd_cnt) = 0
  set ok = 0
end
* the code that the cells hold at the end of the line (two's complement)
let code_cells = 0
let k = 0
while k < 10
  meas tran bit find v(c$&k) at=11.5u
  let weight = 2^k
  if k = 9
    let weight = -512
  end
  let code_cells = code_cells + weight * floor(bit / $vdv + 0.5)
  let k = k + 1
end
if $ok = 1
  let avdd_power_uw = $p_avdd
  let dvdd_power_uw = $p_dvdd_col - idvdd_cnt * $vdv * 1e6
  let column_power_uw = avdd_power_uw + dvdd_power_uw
  print avdd_power_uw dvdd_power_uw column_power_uw code_cells
else
  echo "Error: power: a measure failed"
end
.endc
.end
