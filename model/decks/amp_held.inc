* Column amplifier held as during the signal ramp
* AZ1 open; INN on a noiseless 30 Gohm to OUT (R5)
.param g64=1 aztr=0
Xamp col vamp vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp
* aztr = 1: closed until 0.5 us of a transient (the line's auto-zero)
Vaz1 az1 0 dc 0 pwl(0 {aztr*vdd} 0.5u {aztr*vdd} 0.505u 0)
Eg64 g64 0 avdd 0 {g64}
Rhold_inn xamp.inn vamp 30g noisy=0
