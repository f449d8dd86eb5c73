* power: column power over one line, AVDD and DVDD apart, everything at transistor level
*
* The column of the channel bench (inc/column.inc: pixel_pair, col_bias, col_amp, comparator,
* bias_gen, with the column load and the line timing) converts one 200 e- line; the counter is
* the same RTL synthesised by Yosys into sky130_fd_sc_hd cells (make counter-cells writes
* build/counter/col_counter_cells.spice), simulated at transistor level from the kit's cell netlists.
* Its outputs drive the next stage's inputs, stood in for by one kit inverter a bit (the output
* latch of the column logic is not built yet). The column clock runs only in the two count windows
* (design review R7).
* Figures: avdd_power_uw and dvdd_power_uw, each the average of supply current times the board's
* supply voltage over the line (0 to 12 us), and column_power_uw, their sum. AVDD's figure holds
* bias_gen and its 1 uA reference (both per column here); the bench's own references (VRST, VREF's
* buffer, the row drivers) are not counted.
* The code that the cells hold at the end of the line is printed too (code_cells, about 175 for
* 200 e-), as a check that the cells did convert. Everything here is schematic.

.param vdd=1.8 dvdd=1.8
* reltol 1e-3 (the project's 1e-4 elsewhere) and a 10 ns longest step: the 96 cells' 1,900 devices make
* each time point about 25 times dearer than the analog column's, and a 12 us average needs neither;
* at tt the run takes about 29 minutes on one core (63,647 time points).
.option gmin=1e-15 reltol=1e-3
.include inc/column.inc
.include $ROOT/build/counter/col_counter_cells.spice

Xpd pda xpix.fda agnd photodiode n_e=200 t_on=5.25u t_off=5.40u t_edge=5n
Xcnt clk rst_n cmp up en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 dvdd dgnd col_counter_cells
* the next stage's inputs, one kit inverter a bit
Xl0 c0 dgnd dgnd dvdd dvdd l0 sky130_fd_sc_hd__inv_1
Xl1 c1 dgnd dgnd dvdd dvdd l1 sky130_fd_sc_hd__inv_1
Xl2 c2 dgnd dgnd dvdd dvdd l2 sky130_fd_sc_hd__inv_1
Xl3 c3 dgnd dgnd dvdd dvdd l3 sky130_fd_sc_hd__inv_1
Xl4 c4 dgnd dgnd dvdd dvdd l4 sky130_fd_sc_hd__inv_1
Xl5 c5 dgnd dgnd dvdd dvdd l5 sky130_fd_sc_hd__inv_1
Xl6 c6 dgnd dgnd dvdd dvdd l6 sky130_fd_sc_hd__inv_1
Xl7 c7 dgnd dgnd dvdd dvdd l7 sky130_fd_sc_hd__inv_1
Xl8 c8 dgnd dgnd dvdd dvdd l8 sky130_fd_sc_hd__inv_1
Xl9 c9 dgnd dgnd dvdd dvdd l9 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(vavdd_brd) i(vdvdd_brd) v(avdd_brd) v(dvdd_brd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
tran 10n 12u
meas tran iavdd avg i(vavdd_brd) from=0 to=12u
meas tran idvdd avg i(vdvdd_brd) from=0 to=12u
meas tran vavdd avg v(avdd_brd) from=0 to=12u
meas tran vdvdd avg v(dvdd_brd) from=0 to=12u
* the code that the cells hold at the end of the line (two's complement), from the ten bits
let code_cells = 0
let k = 0
while k < 10
  meas tran bit find v(c$&k) at=11.5u
  let weight = 2^k
  if k = 9
    let weight = -512
  end
  let code_cells = code_cells + weight * floor(bit / vdvdd + 0.5)
  let k = k + 1
end
if length(iavdd) = 0 or length(idvdd) = 0
  echo "Error: power: a measure failed"
else
  let avdd_power_uw = -iavdd * vavdd * 1e6
  let dvdd_power_uw = -idvdd * vdvdd * 1e6
  let column_power_uw = avdd_power_uw + dvdd_power_uw
  print avdd_power_uw dvdd_power_uw column_power_uw code_cells
end
.endc
.end
