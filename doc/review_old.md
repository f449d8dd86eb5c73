# Design review findings R1 to R11: the runs that show each handled

The design review of the architecture found eleven faults in the plan (R1 to R11). Each row names
the bench and figure that shows the finding handled, its value at tt, and its status over the four
corners (tt; ss_cold: ss, 1.62 V, -20 C; ss_hot: ss, 1.62 V, 85 C; ff_hot: ff, 1.98 V, 85 C).
Every figure is from the schematic (no block is drawn yet), from the signoff run named at the end.
A finding whose run misses at some corner stays open, and says where.

| ID | Finding | Run and figure | Value at tt | Status |
|---|---|---|---|---|
| R1 | Follower headroom: COL must leave col_bias at least 0.2 V at ss_cold | pixel_cg: colbias_vsd_v, i_sf_ua (row colbias_headroom, min 0.2 V) | 0.67 V, 2.00 uA | closed: 0.40 V and 1.92 uA at ss_cold, 0.40 to 0.97 V over the corners |
| R2 | OTA input headroom: the tail source needs room above INP = VREF | ota_stb: tail_vsd_v | 0.70 V | closed: 0.36 V at ss_cold (V_DSAT about 0.15 V) |
| R3 | COL settling: drift between AZ1 opening and the reset crossing under 1 count | channel: col_drift_counts | 0.78 | open at 85 C: 0.61 at ss_cold, 1.13 at ss_hot, 1.68 at ff_hot. COL has settled from the reset (SMP ends 0.5 us before AZ1); what moves it at 85 C is FD's junction leakage (about 0.3 pA, 1.7 e- a us), which also makes the dark code |
| R4 | AZ2 too soon after AZ1; AZ1 step at the output at most 20 mV | channel: az1_step_mv, code_dark; gain_mismatch: az1_step_mv | -0.26 mV, -1 count | closed: AZ1 step -1.3 to 6.1 mV, dark code -1 to 4 counts |
| R5 | .noise and .ac need held nodes: FD, INN, X, Y held by their own switches in weak conduction (at least 10 Gohm, pole where the CDS weighting is at most 1e-4), operating point printed, figure moves under 2% for a tenfold change | read_noise and psrr: r_*_gohm, vamp_op_v, inn_minus_vref_mv, noise_hold_change_pct, psrr_hold_change_pct (rows noise_hold, psrr_hold, max 2%) | FD 300, X 300, INN 10 Gohm; VAMP 0.550 V; changes 0.13% (noise), 0.43% (psrr) | open at 85 C: at ss_hot and ff_hot the second pass (INN at 100 Gohm) cannot hold INN against its junction leakage (about 3 pA) and the noise moves 41% and 34%; rejection moves 1.3% and 1.1%. Also: INN's switch lies across the feedback unit, so its pole is 1 / (2 pi R Cu), 0.8 kHz at 10 Gohm, where the CDS weighting is 3e-4, above the 1e-4 asked |
| R6 | The 63 unused feedback units must not load INN: noise gain at most 70 | read_noise: noise_gain (row noise_gain, max 70), and each block's share noise_<block>_e | 65.0; shares: pixel_pair 1.88, col_bias 1.37, ota 0.94, comparator 0.41, bias_gen 0.15 e- | closed: 64.8 to 65.0. The shares against the architecture's budgets: col_bias 1.2 to 1.6 e- (budget 0.6) and the comparator at ff_hot 0.78 e- (budget 0.3) are over; the total (2.3 to 3.0 e-) is within the 6 e- limit and the 3 e- stretch but at ff_hot |
| R7 | Counter clocked all line long costs 56 uW; clock only in the ramps; print AVDD and DVDD apart | power: avdd_power_uw, dvdd_power_uw, column_power_uw | AVDD 58.5 uW, DVDD 10.3 uW, column 68.8 uW (limit 120) | closed at tt (the row's only corner) |
| R8 | Output swing at 85 C and 1.62 V: VAMP window 0.50 to 1.25 V at ss_hot | channel: vamp_max_200_v (row vamp_window, max 1.25 V); ota_stb: vamp_top_v, vamp_bottom_v | 1.097 V | closed: VAMP reaches at most 1.116 V (ff_hot) on the 200 e- line; the amplifier's own top at ss_hot is 1.253 V (ota_stb) |
| R9 | Leakage on FD at ff_hot; gates on FD 0.15 V below both terminals; dark pedestal at most 10 counts | channel: code_dark (row dark_code); pixel_cg: dark_pedestal_counts (row dark_pedestal) | -1 count; 3.6 counts | closed: dark code -1 to 4 counts, pedestal 3.6 to 4.1 counts; TX and RST low at -0.3 V |
| R10 | Rejection through col_bias: g_o + gm_cs x (VBP tracking error) at most gm_SF / 100 | psrr: psrr_col_db, psrr_amp_db | 50.3 dB (COL), 58.8 dB (amplifier) | closed: psrr 42.1 to 48.8 dB at the four corners (limit 34, stretch 40); the COL path is the larger, 43.8 dB at ss_cold |
| R11 | TX's channel charge shifts FD in the dark: judge the code above a dark line with the same timing | channel: code_dark; conversion row on code_200 - code_dark | -1 count | closed: the conversion row uses the code above the dark line; dark code -1 to 4 counts |

Run: `signoff run signoff/aldlume.toml` RUN-DATE, schematic (kind models), every bench at the four
corners (power at tt, gain_mismatch over 30 samples at tt).
