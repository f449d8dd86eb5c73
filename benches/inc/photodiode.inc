* photodiode: the bench's charge model of a fully depleted pinned photodiode behind TX.
* Bench-side, not IP: its ideal elements stand for the silicon's potential barrier, which no
* kit device models.
*
* How it works:
*  - During its packet window (t_on to t_off, inside TX's high time, after the channel has
*    formed and before TX starts to fall) a current source pulls exactly n_e electrons' worth of
*    charge out of PD. PD's own capacitance is 10 aF (0.3% of FD's) and nothing else holds it
*    in the window, so the charge can only come through TX's channel from FD: FD receives n_e
*    electrons, less 10 aF x (FD's 8 mV move at 200 e-), under 0.5 e-. The trapezoid's area
*    is exact: I = n_e q / (t_off - t_on - t_edge).
*  - Outside the window PD is held at FD's own potential through a 100 kohm hold (FD is sensed
*    through the port FD). An empty pinned diode can neither give nor take the channel's charge:
*    what TX's channel draws at its rising edge and returns at its falling edge, and what its
*    source-side overlap couples, is FD's, as in a pixel built for complete transfer. PD thus
*    sits at FD's level, at or above FD's reset level until a packet arrives (design review R9),
*    and the off transfer gate has no V_DS across it. What this model leaves out: charge that a
*    real pinned diode takes back from the channel at turn-off, and TX's own off-leakage.
*  - After the window nothing more is delivered: the source is zero.
* Ports: PD (TX's source), FD (the sense node, for the hold), AGND.
* Parameters: n_e (electrons), t_on, t_off (packet window, s), t_edge (its edges, s).
.subckt photodiode PD FD AGND n_e=0 t_on=5.65u t_off=5.80u t_edge=5n
.param i_pkt={n_e*1.602176634e-19/(t_off-t_on-t_edge)}
Ipkt PD AGND pwl(0 0 {t_on} 0 {t_on+t_edge} {i_pkt} {t_off-t_edge} {i_pkt} {t_off} 0)
Cpd PD AGND 10a
Shold PD FD hold AGND pd_hold
Vhold hold AGND pwl(0 1 {t_on-t_edge} 1 {t_on} 0 {t_off} 0 {t_off+t_edge} 1)
.model pd_hold sw vt=0.5 vh=0.1 ron=100k roff=1e16
.ends photodiode
