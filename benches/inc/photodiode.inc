* Photodiode: the bench's charge model of a pinned photodiode behind TX (not IP)
* Its ideal elements stand for the silicon's potential barrier, which no kit device models.
*  - Packet: in its window (t_line + t_on to t_line + t_off, inside TX's high time) a current
*    source pulls exactly n_e electrons out of PD, whose own capacitance is 10 aF and which nothing
*    else holds then, so the charge comes through TX's channel from FD: I = n_e q / (t_off - t_on - t_edge).
*  - From 0.1 us before TX rises to 1.5 us after it falls, outside the packet window: PD sits on
*    FD itself through 100 kohm. What TX's channel draws at its rising edge and returns at its
*    falling edge is FD's, as in a pixel built for complete transfer, and PD moves with FD while
*    the column settles after the transfer (switched earlier, PD's charge left FD's node while FD
*    still moved, a 4 mV dark pedestal at COL).
*  - The rest of each line: PD sits on an ideal copy of FD's potential through 100 kohm. TX then has no V_DS, PD stays at or above FD's
*    reset level (design review R9), and PD's own junction and TX's source-side coupling draw nothing
*    from FD: a pinned diode keeps its dark current until the transfer, and the drawn transfer
*    gate's source diffusion stands for the diode here. Left out: charge that a real pinned diode
*    takes back from the channel at turn-off, and its dark current.
* Ports: PD (TX's source), FD (the sense node), AGND.
* Parameters: n_e, t_line (start of the packet's line), t_on, t_off, t_edge (packet window within
* the line), tx_on, tx_off (TX high within each line), period (the line).
.subckt photodiode PD FD AGND n_e=0 t_line=0 t_on=5.22u t_off=5.28u t_edge=5n tx_on=5.2u tx_off=5.3u period=12u
.param i_pkt={n_e*1.602176634e-19/(t_off-t_on-t_edge)}
Ipkt PD AGND pwl(0 0 {t_line+t_on} 0 {t_line+t_on+t_edge} {i_pkt} {t_line+t_off-t_edge} {i_pkt} {t_line+t_off} 0)
Cpd PD AGND 10a
* TX high: on FD, open in the packet window
Sfd PD FD tie_fd AGND pd_hold
Vtie_fd tie_fd AGND pwl(0 0 {tx_on-0.1u} 0 {tx_on-0.1u+1n} 1 {t_on-t_edge} 1 {t_on} 0 {t_off} 0 {t_off+t_edge} 1
+ {tx_off+1.5u} 1 {tx_off+1.5u+1n} 0 {period} 0) r=0
* TX low: on a copy of FD
Ecopy fdc AGND FD AGND 1
Scopy PD fdc tie_copy AGND pd_hold
Vtie_copy tie_copy AGND pwl(0 1 {tx_on-0.1u} 1 {tx_on-0.1u+1n} 0 {tx_off+1.5u} 0 {tx_off+1.5u+1n} 1 {period} 1) r=0
.model pd_hold sw vt=0.5 vh=0.1 ron=100k roff=1e16
.ends photodiode
