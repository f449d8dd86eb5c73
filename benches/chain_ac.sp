* chain_ac: the column chain as it stands during the signal ramp: read noise (.noise) and supply rejection (.ac)
*
* One deck for the benches read_noise and psrr. The column at gain 64 with AZ1, AZ2 and RST open:
* pixel A selected (pixel_pair), col_bias, the column load (wire and 239 unselected pairs, their
* row selects on the chip's filtered off rail derived from the rippling AVDD), col_amp, the
* comparator, bias_gen on the bench's reference current, supplies through package impedance,
* VREF through its buffer's impedance. Everything here is schematic.
*
* Holding (design review R5). The nodes that the open switches leave floating are held by those
* same switches biased into weak conduction: FD by the reset nfet (RST at rst_hold), INN by cap_array's
* AZ1 switch (AZ1 at az1_hold), X and Y by the comparator's auto-zero switches (their gate node AZI
* at az2_hold, stage 2 released with AZS at 0 V), col_bias's held gates by its sampling switch (SMP
* at smp_hold). Each level is found by bisection over operating points so that the switch's
* resistance is FD 300 Gohm, X 100 Gohm, INN 30 Gohm, col_bias's gates 10 Gohm. Their poles: FD
* 140 Hz, X 26 Hz, INN 0.27 kHz (across the feedback unit: 1 / (2 pi R Cu)), col_bias's gates 5 Hz;
* the CDS weighting there is at most 3.5e-5. (X at 300 Gohm let its leakage at 85 C offset the
* comparator's first stage by some 30 mV, which moved the rejection by 2.6 % against 30 Gohm.) The second pass changes each resistance tenfold, each in the
* direction its node can bear: FD's up (its 0.3 pA of junction leakage at 85 C then sets it about
* 0.1 V below VRST, which the follower stays linear over), INN's, X's and the gates' down (at 85 C
* their leakage, about 3 pA on INN, would pull INN or X off their levels at ten times the
* resistance and rail the chain); the deck prints both passes and the change. A drawn block's devices have no schematic names, so
* the resistance of the reset and AZ1 switches is read on replicas: the same kit device with its
* terminals copied from the circuit's nodes by ideal sensing sources (bench-side, loading nothing).
* Read noise. .noise from an AC current into FD to the comparator's first-stage output (O1 - D1),
* the decision point, 1 Hz to 1 GHz, 20 points a decade, with each device's contribution;
* benches/cds_noise.py weights the output's noise power by the CDS transfer 4 sin^2(pi f T_cds),
* T_cds = 3.5 us, integrates it, and refers it to FD by the chain's own gain in V/e- (from the same
* plot at 10 kHz), and prints noise_e and each block's share. It is an estimate from .noise:
* ngspice's devices are silent in transient, and it has no periodic noise analysis, so the sampling
* of the clocked parts (kTC on the capacitors, which CDS cancels where it is sampled once a line)
* is not in it. ngspice's default sparse solver (KLU breaks .noise).
* Noise gain at gain 64 (design review R6): VAMP / VREF at 10 kHz with AC on VREF alone.
*
* Supply rejection at 1 MHz, referred to the sense node: 1 V of AC on the board's AVDD (through the
* package) against 1 A of AC into FD, each alone:
*   psrr_db = 20 log10( |VAMP / V(FD)| / |VAMP / AVDD| )
* and apart (design review R10): the path through COL, psrr_col_db = 20 log10(|COL/V(FD)| / |COL/AVDD|),
* and the rest, psrr_amp_db, from VAMP/AVDD less COL/AVDD times VAMP/COL. The comparator's own
* rejection is left out: its decision is against the ramp, which the ramp generator refers.

.param vdd=1.8 dvdd=1.8
.option gmin=1e-15
.param vrst=0.12 tx_lo=-0.3 rst_lo=-0.3 rs_on=-0.3 ramp_az=1.0
* holding levels; the deck's bisection sets them
.param az1_hold=0.8 rst_hold=0.15 az2_hold=0.8 smp_hold=0.8
.include inc/supplies.inc
.include inc/bias.inc
.include inc/amp_vref.inc
.include inc/photodiode.inc
.include inc/column_load.inc
.include ../spice/col_amp.sp

* ---- the IP
Xpix col pda pdb txa txb rsta rstb rsa_n rsb_n vrst agnd pixel_pair
Xcb col vbp vbpc smp cut avdd agnd col_bias
Xamp col vamp vref az1 g64 vbp vbpc vbn vbnc avdd agnd col_amp
Xcmp vamp ramp az2 cmp vbp vbn avdd agnd dvdd dgnd comparator
* the comparator's output drives the counter's synchroniser input, one kit flip-flop's D (about 2 fF)
Ccmp_load cmp dgnd 2f
* ---- bench: column load, the row-select off rail, photodiodes
Xload col vrsoff vtxoff vrstoff vrst vpd agnd column_load
Xrsoff avdd vrsoff agnd rsoff_filter
Xpda pda xpix.fda agnd photodiode n_e=0
Rpdb vpd pdb 1meg
* AC current into FD
Ifd 0 xpix.fda dc 0 ac 0
* ---- bench levels, each through a source impedance
Vvrst_src vrst_src 0 dc {vrst}
Rvrst vrst_src vrst 1k
Vvpd_src vpd_src 0 dc {vrst}
Rvpd vpd_src vpd 1k
Vtxoff_src vtxoff_src 0 dc {tx_lo}
Rtxoff vtxoff_src vtxoff 1k
Vrstoff_src vrstoff_src 0 dc {rst_lo}
Rrstoff vrstoff_src vrstoff 1k
Vrsa_src rsa_src 0 dc {rs_on}
Rrsa rsa_src rsa_n 5k
Rrsb vrsoff rsb_n 5k
Rrstb vrstoff rstb 5k
Rtxa vtxoff txa 5k
Rtxb vtxoff txb 5k
Vg64_src g64_src 0 dc {vdd}
Rg64 g64_src g64 2k
Vramp_src ramp_src 0 dc {ramp_az}
Rramp ramp_src ramp 1k
* ---- the open switches, biased into weak conduction
Vrst_src rst_src 0 dc {rst_hold}
Rrst rst_src rsta 5k
Vaz1_src az1_src 0 dc {az1_hold}
Raz1 az1_src az1 2k
Vsmp_src smp_src 0 dc {smp_hold}
Rsmp smp_src smp 2k
Vcut_src cut 0 dc 0
* A gate level that holds a node weakly sits near a logic threshold, so the controls that the
* blocks derive from these pins would hang between their rails and carry supply ripple with
* gain. They are set here as they stand during the ramps: cap_array's AZ1B (its dummy switch's
* gate) at AVDD, its load select LB at 0 V and LN at AVDD; the comparator's AZ2 pin at 0 V, AZI's
* inverted copy AZIB at AVDD (at the holding level its inverter would conduct from AVDD and carry
* the ripple, 4 dB of rejection at tt) and stage 2 released (AZS at 0 V); its switch gate AZI, the
* buffered AZ2, takes the holding level.
Vaz1b xamp.xcap.az1b avdd dc 0
Vlb xamp.xcap.lb 0 dc 0
Vln xamp.xcap.ln avdd dc 0
Vaz2_pin az2 0 dc 0
Vaz2_hold xcmp.azi 0 dc {az2_hold}
Vazib xcmp.azib avdd dc 0
Vaz2_release xcmp.azs 0 dc 0
* replicas of the reset switch (FD) and the AZ1 switch (INN), for their resistance
Erd_d rd_d 0 xpix.fda 0 1
Erd_g rd_g 0 rsta 0 1
Erd_s rd_s 0 vrst 0 1
Xrep_rst rd_d rd_g rd_s agnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0756 as=0.1218 pd=0.78 ps=1.42
Eaz_d az_d 0 vamp 0 1
Eaz_g az_g 0 az1 0 1
Eaz_s az_s 0 xamp.inn 0 1
Xrep_az az_d az_g az_s agnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set num_threads=1
* Values are carried between analyses in shell variables (set), since each analysis makes a new plot.
* Pass 1 holds at the target resistances, pass 2 with each changed tenfold.
foreach mult 1 2
  * pass 2: FD ten times higher; INN, X and col_bias's gates ten times lower
  if $mult = 1
    set up = 1
    set down = 1
  else
    set up = 10
    set down = 0.1
  end
  * ---- bisection of the three gate levels: a higher gate, a lower resistance
  set lo_rst = -0.4
  set hi_rst = 1.0
  set lo_az1 = 0.2
  set hi_az1 = 1.6
  set lo_az2 = 0.2
  set hi_az2 = 1.6
  set lo_smp = 0.0
  set hi_smp = 2.0
  repeat 14
    let m = ($lo_rst + $hi_rst) / 2
    set m_rst = "$&m"
    let m = ($lo_az1 + $hi_az1) / 2
    set m_az1 = "$&m"
    let m = ($lo_az2 + $hi_az2) / 2
    set m_az2 = "$&m"
    let m = ($lo_smp + $hi_smp) / 2
    set m_smp = "$&m"
    alterparam smp_hold = $m_smp
    alterparam rst_hold = $m_rst
    alterparam az1_hold = $m_az1
    alterparam az2_hold = $m_az2
    reset
    op
    if 1 / @m.xrep_rst.msky130_fd_pr__nfet_01v8[gds] > 300e9 * $up
      set lo_rst = $m_rst
    else
      set hi_rst = $m_rst
    end
    if 1 / @m.xrep_az.msky130_fd_pr__nfet_01v8[gds] > 30e9 * $down
      set lo_az1 = $m_az1
    else
      set hi_az1 = $m_az1
    end
    if 1 / @m.xcmp.xsx.msky130_fd_pr__nfet_01v8[gds] > 100e9 * $down
      set lo_az2 = $m_az2
    else
      set hi_az2 = $m_az2
    end
    if 1 / @m.xcb.xsw.msky130_fd_pr__nfet_01v8[gds] > 10e9 * $down
      set lo_smp = $m_smp
    else
      set hi_smp = $m_smp
    end
  end
  * ---- the operating point at the levels found (the last bisection step)
  let r_fd_gohm = 1e-9 / @m.xrep_rst.msky130_fd_pr__nfet_01v8[gds]
  let r_inn_gohm = 1e-9 / @m.xrep_az.msky130_fd_pr__nfet_01v8[gds]
  let r_x_gohm = 1e-9 / @m.xcmp.xsx.msky130_fd_pr__nfet_01v8[gds]
  let r_smp_gohm = 1e-9 / @m.xcb.xsw.msky130_fd_pr__nfet_01v8[gds]
  let i_sf_ua = abs(@m.xcb.xmb1.msky130_fd_pr__pfet_01v8[id] + @m.xcb.xmb2.msky130_fd_pr__pfet_01v8[id]) * 1e6
  let vamp_op_v = v(vamp)
  let inn_minus_vref_mv = (v(xamp.inn) - v(vref)) * 1000
  let col_op_v = v(col)
  let x_op_v = v(xcmp.x)
  if $mult = 1
    print r_fd_gohm r_inn_gohm r_x_gohm r_smp_gohm i_sf_ua vamp_op_v inn_minus_vref_mv col_op_v x_op_v
  else
    let vamp_op_hold2_v = vamp_op_v
    print vamp_op_hold2_v
    let r_fd_hold2_gohm = r_fd_gohm
    let r_inn_hold2_gohm = r_inn_gohm
    let r_x_hold2_gohm = r_x_gohm
    let r_smp_hold2_gohm = r_smp_gohm
    print r_fd_hold2_gohm r_inn_hold2_gohm r_x_hold2_gohm r_smp_hold2_gohm
  end
  * ---- rejection: AVDD alone, then FD alone
  alter vavdd_brd acmag=1
  alter ifd acmag=0
  alter vvref_src acmag=0
  ac lin 1 1meg 1meg
  set p_av = $curplot
  alter vavdd_brd acmag=0
  alter ifd acmag=1
  ac lin 1 1meg 1meg
  let h_fv = v(vamp) / v(xpix.fda)
  let h_fc = v(col) / v(xpix.fda)
  let h_cv = v(vamp) / v(col)
  let h_av = {$p_av}.v(vamp)
  let h_ac = {$p_av}.v(col)
  let psrr = db(h_fv) - db(h_av)
  let psrr_c = db(h_fc) - db(h_ac)
  let psrr_a = db(h_fv) - db(h_av - h_ac * h_cv)
  if $mult = 1
    let psrr_db = psrr
    let psrr_col_db = psrr_c
    let psrr_amp_db = psrr_a
    print psrr_db psrr_col_db psrr_amp_db
    set psrr1 = "$&psrr"
  else
    let psrr_hold2_db = psrr
    let psrr_hold_change_pct = abs(psrr - $psrr1) / $psrr1 * 100
    print psrr_hold2_db psrr_hold_change_pct
  end
  * ---- noise gain: VREF alone
  alter ifd acmag=0
  alter vvref_src acmag=1
  ac lin 1 10k 10k
  if $mult = 1
    let noise_gain = mag(v(vamp) / v(vref))
    print noise_gain
  end
  alter vvref_src acmag=0
  alter ifd acmag=1
  * ---- noise, its spectra written for cds_noise.py
  noise v(xcmp.o1, xcmp.d1) ifd dec 20 1 1g 1
  setplot previous
  set filetype=ascii
  if $mult = 1
    write noise_hold.raw
  else
    write noise_hold2.raw
  end
end
.endc
.end
