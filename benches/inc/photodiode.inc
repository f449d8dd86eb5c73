* Photodiode charge model, bench-side
* ideal parts stand for the pinned diode's barrier
.subckt photodiode PD FD AGND n_e=0 t_line=0 t_on=5.22u t_off=5.28u t_edge=5n tx_on=5.2u tx_off=5.3u period=12u
* packet: n_e electrons from FD through TX
.param i_pkt={n_e*1.602176634e-19/(t_off-t_on-t_edge)}
Ipkt PD AGND pwl(0 0 {t_line+t_on} 0 {t_line+t_on+t_edge} {i_pkt} {t_line+t_off-t_edge} {i_pkt} {t_line+t_off} 0)
Cpd PD AGND 10a
* around TX: PD on FD, open in the packet window
* TX's channel charge then is FD's
Sfd PD FD tie_fd AGND pd_hold
Vtie_fd tie_fd AGND pwl(0 0 {tx_on-0.1u} 0 {tx_on-0.1u+1n} 1 {t_on-t_edge} 1 {t_on} 0 {t_off} 0 {t_off+t_edge} 1
+ {tx_off+1.5u} 1 {tx_off+1.5u+1n} 0 {period} 0) r=0
* TX low: PD on a copy of FD, draws nothing (R9)
Ecopy fdc AGND FD AGND 1
Scopy PD fdc tie_copy AGND pd_hold
Vtie_copy tie_copy AGND pwl(0 1 {tx_on-0.1u} 1 {tx_on-0.1u+1n} 0 {tx_off+1.5u} 0 {tx_off+1.5u+1n} 1 {period} 1) r=0
.model pd_hold sw vt=0.5 vh=0.1 ron=100k roff=1e16
.ends photodiode
