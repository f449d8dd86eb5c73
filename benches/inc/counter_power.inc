* Counter cells alone on the line's timing, CMP replayed
* Appended by the power bench to its run's model header; @ROOT@ and @PDK_ROOT@ are filled in.
* reltol 1e-2: the cells' DVDD current over the line reads 1.6 % below 1e-3's (5.53 against 5.62 uA,
* tt), in 60 % of the steps and half the time
.option reltol=1e-2
* DVDD through the package's and the grid's resistance and the chip's decoupling (inc/supplies.inc),
* without the bond wires' 2 nH: their ring at 0.5 GHz set a step a tenth of a ns all line long; the
* current with them was 5.56 uA at 1e-3, 1.1 % below
Vdvdd_brd dvdd_brd 0 dc {dvdd}
Rdvdd dvdd_brd dvdd 1.3
Cdvdd_chip dvdd dvdd_dc 50p
Rdvdd_dc dvdd_dc dgnd 2
Rdgnd dgnd 0 1.3
.include @ROOT@/benches/inc/line_timing.inc
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @ROOT@/build/counter/col_counter_cells.spice
* CMP as the column's comparator gave it, through its output gate's resistance
acmp %v([cmpw]) cmpwave
.model cmpwave filesource (file="cmp_edges.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
Rcmp cmpw cmp 1k
Xcnt clk rst_n cmp up en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 dvdd dgnd col_counter_cells
* next stage's inputs, one kit inverter a bit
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
.end
