# Crossings

Each block's shortest bench, run once outside CI at the crossings of the specification's ranges
(1.7-1.9 V, -20..85 C, the kit's transistor and passive corners) that the locked corners (tt,
ss_cold, ff_hot) do not cover. `records/crossings.toml` is `signoff/adc.toml` with six more corners:

| Corner | Transistors | VDD (V) | Temp (C) | res, cap | What it crosses |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.9 | -20 | typical | slow and cold at the high supply |
| ff_hot_lv | ff | 1.7 | 85 | typical | fast and hot at the low supply |
| ss_rclow | ss | 1.8 | 27 | low | slow transistors against fast passives |
| ff_rchigh | ff | 1.8 | 27 | high | fast transistors against slow passives |
| ff_cold_hv | ff | 1.9 | -20 | low | the fastest gates (the phase gaps' worst case) |
| ss_hot_lv | ss | 1.7 | 85 | high | the slowest gates and the slowest RC |

Every corner has the same references and bias (VREFP 1.4 V, VREFN 0.4 V, VCM 0.9 V, IBIAS 10 uA).
Figures are from the schematic (transistor netlists with junction areas and estimated wire loads),
except ota1 and capbank1, which are simulated from their extracted layouts (Magic, capacitance only;
`make gds` builds their GDS from layout/*.py first): ota1_loop, int1_noise, capbank and loop_delays
carry the extracted ota1 and/or capbank1 with the other cells as schematics. signoff's line for each
row says "met on the schematic" whenever any cell of the bench is a schematic.

## clk_gaps at ff_cold_hv and ss_hot_lv (design review RV-16)

| Bench | Corner | Figure | Command |
|---|---|---|---|
| clk_gaps | ff_cold_hv | phase_gap_ns = 1.938 with the delay line's long-channel inverters at L = 2 um (design review RV-16, under the project's 2 ns row); 2.191 at L = 2.2 um (phase_min_ns 191.78, clkd_clkh_ns 2.72) | `signoff sim records/crossings.toml clk_gaps --corner ff_cold_hv` |
| clk_gaps | ss_hot_lv | L = 2.2 um: phase_gap_ns = 4.123, phase_min_ns = 189.51, clkd_clkh_ns = 4.684 | `signoff sim records/crossings.toml clk_gaps --corner ss_hot_lv` |
| clk_gaps | tt, ss_cold, ff_hot (for comparison) | L = 2.2 um: phase_gap_ns 3.067 / 3.552 / 2.713, phase_min_ns 190.72 / 189.54 / 191.46 | `signoff sim records/crossings.toml clk_gaps --corner tt,ss_cold,ff_hot` |

## Each block's shortest bench at the six crossings

One run per bench and corner, every one of them run as its command says, at most two at once, one
ngspice thread each (`-j 1`; mismatch samples in turn), on the shared 8-core machine with other
work beside them. Time: the command's wall-clock time in seconds (netlisting, Magic's extraction of
ota1 and capbank1, every sample and the post commands included). Samples: capbank draws 20
mismatch samples (rows capbank_dnl_mismatch, capbank_monotonic_mismatch) and comp_offset 30 (row
comparator_offset_sigma, statistic sigma) at the corner named, with signoff's fixed seeds; capbank
also runs its nominal (row capbank_dnl). clk_gaps at ff_cold_hv and ss_hot_lv is the section above.
Rows are those of signoff/adc.limits.toml and signoff/adc.toml; "printed" figures have no row.

| Bench | Corner | Figures that rows judge (row and limit) | Verdict | Printed, no row | Time (s) | Command |
|---|---|---|---|---|---|---|
| ota1_loop | ss_cold_hv | gain_db 68.09 dB (ota1_dc_gain >= 60); pm_deg 75.84 deg (ota1_phase_margin >= 60); cm_pm_deg 124.6 deg (ota1_cm_phase_margin >= 45) | met | - | 26 | `signoff sim records/crossings.toml ota1_loop --corner ss_cold_hv -j 1 --out build/cross/ota1_loop_ss_cold_hv` |
| ota1_loop | ff_hot_lv | gain_db 66.09 dB (ota1_dc_gain >= 60); pm_deg 70.11 deg (ota1_phase_margin >= 60); cm_pm_deg 125.4 deg (ota1_cm_phase_margin >= 45) | met | - | 25 | `signoff sim records/crossings.toml ota1_loop --corner ff_hot_lv -j 1 --out build/cross/ota1_loop_ff_hot_lv` |
| ota1_loop | ss_rclow | gain_db 66.72 dB (ota1_dc_gain >= 60); pm_deg 69.16 deg (ota1_phase_margin >= 60); cm_pm_deg 119.5 deg (ota1_cm_phase_margin >= 45) | met | - | 25 | `signoff sim records/crossings.toml ota1_loop --corner ss_rclow -j 1 --out build/cross/ota1_loop_ss_rclow` |
| ota1_loop | ff_rchigh | gain_db 68.2 dB (ota1_dc_gain >= 60); pm_deg 75.59 deg (ota1_phase_margin >= 60); cm_pm_deg 130.2 deg (ota1_cm_phase_margin >= 45) | met | - | 27 | `signoff sim records/crossings.toml ota1_loop --corner ff_rchigh -j 1 --out build/cross/ota1_loop_ff_rchigh` |
| ota1_loop | ff_cold_hv | gain_db 67.63 dB (ota1_dc_gain >= 60); pm_deg 71.69 deg (ota1_phase_margin >= 60); cm_pm_deg 124.8 deg (ota1_cm_phase_margin >= 45) | met | - | 29 | `signoff sim records/crossings.toml ota1_loop --corner ff_cold_hv -j 1 --out build/cross/ota1_loop_ff_cold_hv` |
| ota1_loop | ss_hot_lv | gain_db 67.61 dB (ota1_dc_gain >= 60); pm_deg 74.2 deg (ota1_phase_margin >= 60); cm_pm_deg 124.7 deg (ota1_cm_phase_margin >= 45) | met | - | 23 | `signoff sim records/crossings.toml ota1_loop --corner ss_hot_lv -j 1 --out build/cross/ota1_loop_ss_hot_lv` |
| int1_noise | ss_cold_hv | vn_uv 17.66 uV (int1_noise <= 30) | met | - | 17 | `signoff sim records/crossings.toml int1_noise --corner ss_cold_hv -j 1 --out build/cross/int1_noise_ss_cold_hv` |
| int1_noise | ff_hot_lv | vn_uv 21.34 uV (int1_noise <= 30) | met | - | 17 | `signoff sim records/crossings.toml int1_noise --corner ff_hot_lv -j 1 --out build/cross/int1_noise_ff_hot_lv` |
| int1_noise | ss_rclow | vn_uv 18.46 uV (int1_noise <= 30) | met | - | 17 | `signoff sim records/crossings.toml int1_noise --corner ss_rclow -j 1 --out build/cross/int1_noise_ss_rclow` |
| int1_noise | ff_rchigh | vn_uv 20.02 uV (int1_noise <= 30) | met | - | 18 | `signoff sim records/crossings.toml int1_noise --corner ff_rchigh -j 1 --out build/cross/int1_noise_ff_rchigh` |
| int1_noise | ff_cold_hv | vn_uv 16.59 uV (int1_noise <= 30) | met | - | 19 | `signoff sim records/crossings.toml int1_noise --corner ff_cold_hv -j 1 --out build/cross/int1_noise_ff_cold_hv` |
| int1_noise | ss_hot_lv | vn_uv 22.47 uV (int1_noise <= 30) | met | - | 19 | `signoff sim records/crossings.toml int1_noise --corner ss_hot_lv -j 1 --out build/cross/int1_noise_ss_hot_lv` |
| ota2_loop | ss_cold_hv | pm_deg 77.83 deg (ota2_phase_margin >= 60); cm_pm_deg 128.8 deg (ota2_cm_phase_margin >= 45) | met | gain_db 56.36 dB | 13 | `signoff sim records/crossings.toml ota2_loop --corner ss_cold_hv -j 1 --out build/cross/ota2_loop_ss_cold_hv` |
| ota2_loop | ff_hot_lv | pm_deg 72.44 deg (ota2_phase_margin >= 60); cm_pm_deg 130.4 deg (ota2_cm_phase_margin >= 45) | met | gain_db 54.17 dB | 14 | `signoff sim records/crossings.toml ota2_loop --corner ff_hot_lv -j 1 --out build/cross/ota2_loop_ff_hot_lv` |
| ota2_loop | ss_rclow | pm_deg 72.95 deg (ota2_phase_margin >= 60); cm_pm_deg 126.1 deg (ota2_cm_phase_margin >= 45) | met | gain_db 53.83 dB | 13 | `signoff sim records/crossings.toml ota2_loop --corner ss_rclow -j 1 --out build/cross/ota2_loop_ss_rclow` |
| ota2_loop | ff_rchigh | pm_deg 76.41 deg (ota2_phase_margin >= 60); cm_pm_deg 133.8 deg (ota2_cm_phase_margin >= 45) | met | gain_db 56.96 dB | 13 | `signoff sim records/crossings.toml ota2_loop --corner ff_rchigh -j 1 --out build/cross/ota2_loop_ff_rchigh` |
| ota2_loop | ff_cold_hv | pm_deg 75.35 deg (ota2_phase_margin >= 60); cm_pm_deg 129.1 deg (ota2_cm_phase_margin >= 45) | met | gain_db 55.84 dB | 14 | `signoff sim records/crossings.toml ota2_loop --corner ff_cold_hv -j 1 --out build/cross/ota2_loop_ff_cold_hv` |
| ota2_loop | ss_hot_lv | pm_deg 74.69 deg (ota2_phase_margin >= 60); cm_pm_deg 129.7 deg (ota2_cm_phase_margin >= 45) | met | gain_db 55.24 dB | 13 | `signoff sim records/crossings.toml ota2_loop --corner ss_hot_lv -j 1 --out build/cross/ota2_loop_ss_hot_lv` |
| capbank | ss_cold_hv | dnl_lsb, nominal 0.01618 LSB (capbank_dnl <= 0.5); dnl_lsb, 20 samples, worst 0.02097 LSB (capbank_dnl_mismatch <= 0.5); monotonic, 20 samples, least 1 (capbank_monotonic_mismatch >= 1) | met | - | 107 | `signoff sim records/crossings.toml capbank --corner ss_cold_hv -j 1 --out build/cross/capbank_ss_cold_hv` |
| capbank | ff_hot_lv | dnl_lsb, nominal 0.01618 LSB (capbank_dnl <= 0.5); dnl_lsb, 20 samples, worst 0.02097 LSB (capbank_dnl_mismatch <= 0.5); monotonic, 20 samples, least 1 (capbank_monotonic_mismatch >= 1) | met | - | 108 | `signoff sim records/crossings.toml capbank --corner ff_hot_lv -j 1 --out build/cross/capbank_ff_hot_lv` |
| capbank | ss_rclow | dnl_lsb, nominal 0.01777 LSB (capbank_dnl <= 0.5); dnl_lsb, 20 samples, worst 0.02323 LSB (capbank_dnl_mismatch <= 0.5); monotonic, 20 samples, least 1 (capbank_monotonic_mismatch >= 1) | met | - | 113 | `signoff sim records/crossings.toml capbank --corner ss_rclow -j 1 --out build/cross/capbank_ss_rclow` |
| capbank | ff_rchigh | dnl_lsb, nominal 0.01383 LSB (capbank_dnl <= 0.5); dnl_lsb, 20 samples, worst 0.01866 LSB (capbank_dnl_mismatch <= 0.5); monotonic, 20 samples, least 1 (capbank_monotonic_mismatch >= 1) | met | - | 127 | `signoff sim records/crossings.toml capbank --corner ff_rchigh -j 1 --out build/cross/capbank_ff_rchigh` |
| capbank | ff_cold_hv | dnl_lsb, nominal 0.01777 LSB (capbank_dnl <= 0.5); dnl_lsb, 20 samples, worst 0.02323 LSB (capbank_dnl_mismatch <= 0.5); monotonic, 20 samples, least 1 (capbank_monotonic_mismatch >= 1) | met | - | 119 | `signoff sim records/crossings.toml capbank --corner ff_cold_hv -j 1 --out build/cross/capbank_ff_cold_hv` |
| capbank | ss_hot_lv | dnl_lsb, nominal 0.01382 LSB (capbank_dnl <= 0.5); dnl_lsb, 20 samples, worst 0.01866 LSB (capbank_dnl_mismatch <= 0.5); monotonic, 20 samples, least 1 (capbank_monotonic_mismatch >= 1) | met | - | 111 | `signoff sim records/crossings.toml capbank --corner ss_hot_lv -j 1 --out build/cross/capbank_ss_hot_lv` |
| comp_offset | ss_cold_hv | offset_mv sigma (mV), 30 samples 3.43 (comparator_offset_sigma <= 10) | met | - | 1093 | `signoff sim records/crossings.toml comp_offset --corner ss_cold_hv -j 1 --out build/cross/comp_offset_ss_cold_hv` |
| comp_offset | ff_hot_lv | offset_mv sigma (mV), 30 samples 3.69 (comparator_offset_sigma <= 10) | met | - | 955 | `signoff sim records/crossings.toml comp_offset --corner ff_hot_lv -j 1 --out build/cross/comp_offset_ff_hot_lv` |
| comp_offset | ss_rclow | offset_mv sigma (mV), 30 samples 3.35 (comparator_offset_sigma <= 10) | met | - | 1106 | `signoff sim records/crossings.toml comp_offset --corner ss_rclow -j 1 --out build/cross/comp_offset_ss_rclow` |
| comp_offset | ff_rchigh | offset_mv sigma (mV), 30 samples 3.47 (comparator_offset_sigma <= 10) | met | - | 1074 | `signoff sim records/crossings.toml comp_offset --corner ff_rchigh -j 1 --out build/cross/comp_offset_ff_rchigh` |
| comp_offset | ff_cold_hv | offset_mv sigma (mV), 30 samples 3.46 (comparator_offset_sigma <= 10) | met | - | 1135 | `signoff sim records/crossings.toml comp_offset --corner ff_cold_hv -j 1 --out build/cross/comp_offset_ff_cold_hv` |
| comp_offset | ss_hot_lv | offset_mv sigma (mV), 30 samples 3.22 (comparator_offset_sigma <= 10) | met | - | 984 | `signoff sim records/crossings.toml comp_offset --corner ss_hot_lv -j 1 --out build/cross/comp_offset_ss_hot_lv` |
| comp_decisions | ss_cold_hv | decision_errors 0 (comparator_decisions <= 0) | met | errors_sub_mv 0; kick_mv 0.03172 mV | 61 | `signoff sim records/crossings.toml comp_decisions --corner ss_cold_hv -j 1 --out build/cross/comp_decisions_ss_cold_hv` |
| comp_decisions | ff_hot_lv | decision_errors 0 (comparator_decisions <= 0) | met | errors_sub_mv 0; kick_mv 0.04353 mV | 59 | `signoff sim records/crossings.toml comp_decisions --corner ff_hot_lv -j 1 --out build/cross/comp_decisions_ff_hot_lv` |
| comp_decisions | ss_rclow | decision_errors 0 (comparator_decisions <= 0) | met | errors_sub_mv 0; kick_mv 0.0353 mV | 70 | `signoff sim records/crossings.toml comp_decisions --corner ss_rclow -j 1 --out build/cross/comp_decisions_ss_rclow` |
| comp_decisions | ff_rchigh | decision_errors 0 (comparator_decisions <= 0) | met | errors_sub_mv 0; kick_mv 0.08064 mV | 62 | `signoff sim records/crossings.toml comp_decisions --corner ff_rchigh -j 1 --out build/cross/comp_decisions_ff_rchigh` |
| comp_decisions | ff_cold_hv | decision_errors 0 (comparator_decisions <= 0) | met | errors_sub_mv 0; kick_mv 0.01174 mV | 69 | `signoff sim records/crossings.toml comp_decisions --corner ff_cold_hv -j 1 --out build/cross/comp_decisions_ff_cold_hv` |
| comp_decisions | ss_hot_lv | decision_errors 0 (comparator_decisions <= 0) | met | errors_sub_mv 0; kick_mv 0.08035 mV | 56 | `signoff sim records/crossings.toml comp_decisions --corner ss_hot_lv -j 1 --out build/cross/comp_decisions_ss_hot_lv` |
| clk_gaps | ss_cold_hv | phase_gap_ns 2.706 ns (phase_gap >= 2) | met | phase_min_ns 191.1 ns; clkd_clkh_ns 3.326 ns | 50 | `signoff sim records/crossings.toml clk_gaps --corner ss_cold_hv --out build/cross/clk_gaps_ss_cold_hv` |
| clk_gaps | ff_hot_lv | phase_gap_ns 3.304 ns (phase_gap >= 2) | met | phase_min_ns 190.5 ns; clkd_clkh_ns 3.83 ns | 52 | `signoff sim records/crossings.toml clk_gaps --corner ff_hot_lv -j 1 --out build/cross/clk_gaps_ff_hot_lv` |
| clk_gaps | ss_rclow | phase_gap_ns 3.352 ns (phase_gap >= 2) | met | phase_min_ns 190.3 ns; clkd_clkh_ns 3.997 ns | 52 | `signoff sim records/crossings.toml clk_gaps --corner ss_rclow -j 1 --out build/cross/clk_gaps_ss_rclow` |
| clk_gaps | ff_rchigh | phase_gap_ns 2.698 ns (phase_gap >= 2) | met | phase_min_ns 191.2 ns; clkd_clkh_ns 3.263 ns | 51 | `signoff sim records/crossings.toml clk_gaps --corner ff_rchigh -j 1 --out build/cross/clk_gaps_ff_rchigh` |
| retime_captures | ss_cold_hv | flips 0 (retime_captures <= 0) | met | missing_phases 0 | 128 | `signoff sim records/crossings.toml retime_captures --corner ss_cold_hv -j 1 --out build/cross/retime_captures_ss_cold_hv` |
| retime_captures | ff_hot_lv | flips 0 (retime_captures <= 0) | met | missing_phases 0 | 122 | `signoff sim records/crossings.toml retime_captures --corner ff_hot_lv -j 1 --out build/cross/retime_captures_ff_hot_lv` |
| retime_captures | ss_rclow | flips 0 (retime_captures <= 0) | met | missing_phases 0 | 142 | `signoff sim records/crossings.toml retime_captures --corner ss_rclow -j 1 --out build/cross/retime_captures_ss_rclow` |
| retime_captures | ff_rchigh | flips 0 (retime_captures <= 0) | met | missing_phases 0 | 143 | `signoff sim records/crossings.toml retime_captures --corner ff_rchigh -j 1 --out build/cross/retime_captures_ff_rchigh` |
| retime_captures | ff_cold_hv | flips 0 (retime_captures <= 0) | met | missing_phases 0 | 159 | `signoff sim records/crossings.toml retime_captures --corner ff_cold_hv -j 1 --out build/cross/retime_captures_ff_cold_hv` |
| retime_captures | ss_hot_lv | flips 0 (retime_captures <= 0) | met | missing_phases 0 | 129 | `signoff sim records/crossings.toml retime_captures --corner ss_hot_lv -j 1 --out build/cross/retime_captures_ss_hot_lv` |
| dlat_edges | ss_cold_hv | - | none judged | t_rise 0.7049 ns; t_fall 0.7456 ns; skew_ns -0.04065 | 5 | `signoff sim records/crossings.toml dlat_edges --corner ss_cold_hv -j 1 --out build/cross/dlat_edges_ss_cold_hv` |
| dlat_edges | ff_hot_lv | - | none judged | t_rise 0.6051 ns; t_fall 0.6168 ns; skew_ns -0.01165 | 5 | `signoff sim records/crossings.toml dlat_edges --corner ff_hot_lv -j 1 --out build/cross/dlat_edges_ff_hot_lv` |
| dlat_edges | ss_rclow | - | none judged | t_rise 0.7165 ns; t_fall 0.7943 ns; skew_ns -0.07775 | 5 | `signoff sim records/crossings.toml dlat_edges --corner ss_rclow -j 1 --out build/cross/dlat_edges_ss_rclow` |
| dlat_edges | ff_rchigh | - | none judged | t_rise 0.5953 ns; t_fall 0.5968 ns; skew_ns -0.00155 | 6 | `signoff sim records/crossings.toml dlat_edges --corner ff_rchigh -j 1 --out build/cross/dlat_edges_ff_rchigh` |
| dlat_edges | ff_cold_hv | - | none judged | t_rise 0.4869 ns; t_fall 0.4784 ns; skew_ns 0.0085 | 6 | `signoff sim records/crossings.toml dlat_edges --corner ff_cold_hv -j 1 --out build/cross/dlat_edges_ff_cold_hv` |
| dlat_edges | ss_hot_lv | - | none judged | t_rise 0.8907 ns; t_fall 1.046 ns; skew_ns -0.1557 | 6 | `signoff sim records/crossings.toml dlat_edges --corner ss_hot_lv -j 1 --out build/cross/dlat_edges_ss_hot_lv` |
| loop_delays | ss_cold_hv | - | none judged | tau_in_ns 21.35; tau_dac1_ns 66.92; tau_k1_ns 27.59; tau_r2_ns 18.36; tau_dac2_ns 40.25; tau_x2_ns 23.11; tau_eld_ns 57.26 | 154 | `signoff sim records/crossings.toml loop_delays --corner ss_cold_hv -j 1 --out build/cross/loop_delays_ss_cold_hv` |
| loop_delays | ff_hot_lv | - | none judged | tau_in_ns 25.23; tau_dac1_ns 73.57; tau_k1_ns 31.88; tau_r2_ns 22.83; tau_dac2_ns 47.25; tau_x2_ns 25.65; tau_eld_ns 62.42 | 163 | `signoff sim records/crossings.toml loop_delays --corner ff_hot_lv -j 1 --out build/cross/loop_delays_ff_hot_lv` |
| loop_delays | ss_rclow | - | none judged | tau_in_ns 19.67; tau_dac1_ns 54.45; tau_k1_ns 24.52; tau_r2_ns 15.84; tau_dac2_ns 34.2; tau_x2_ns 18.59; tau_eld_ns 50.5 | 163 | `signoff sim records/crossings.toml loop_delays --corner ss_rclow -j 1 --out build/cross/loop_delays_ss_rclow` |
| loop_delays | ff_rchigh | - | none judged | tau_in_ns 26.32; tau_dac1_ns 86.1; tau_k1_ns 34.46; tau_r2_ns 24.1; tau_dac2_ns 51.96; tau_x2_ns 30.49; tau_eld_ns 70.19 | 156 | `signoff sim records/crossings.toml loop_delays --corner ff_rchigh -j 1 --out build/cross/loop_delays_ff_rchigh` |
| loop_delays | ff_cold_hv | - | none judged | tau_in_ns 17.71; tau_dac1_ns 51.79; tau_k1_ns 22.28; tau_r2_ns 14.66; tau_dac2_ns 33.66; tau_x2_ns 19.17; tau_eld_ns 49.61 | 174 | `signoff sim records/crossings.toml loop_delays --corner ff_cold_hv -j 1 --out build/cross/loop_delays_ff_cold_hv` |
| loop_delays | ss_hot_lv | - | none judged | tau_in_ns 29.22; tau_dac1_ns 90.9; tau_k1_ns 37.78; tau_r2_ns 26.75; tau_dac2_ns 54.09; tau_x2_ns 30.01; tau_eld_ns 69.83 | 168 | `signoff sim records/crossings.toml loop_delays --corner ss_hot_lv -j 1 --out build/cross/loop_delays_ss_hot_lv` |

## The same benches at the locked corners, for comparison (no row at a crossing depends on them)

| Bench | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| loop_delays: tau_in / tau_dac1 / tau_k1 / tau_r2 / tau_dac2 / tau_x2 / tau_eld (ns) | 23.10 / 69.74 / 29.48 / 20.29 / 43.26 / 24.11 / 59.63 | 24.06 / 82.39 / 32.10 / 21.08 / 46.99 / 28.55 / 65.96 | 21.26 / 57.30 / 26.15 / 18.17 / 38.27 / 20.40 / 53.77 | `signoff sim records/crossings.toml loop_delays --corner C -j 1 --out build/cross/loop_delays_C` (156, 153, 159 s) |
| ota1_loop (extracted): gain_db / pm_deg / cm_pm_deg | 67.67 / 72.60 / 125.49 | 68.19 / 81.36 / 127.23 | 65.64 / 66.97 / 121.62 | `signoff sim records/crossings.toml ota1_loop --corner C -j 1 --out build/cross/ota1_loop_C` (25-29 s) |
| int1_noise (extracted): vn_uv | 19.28 | 18.43 | 20.27 | `signoff sim records/crossings.toml int1_noise --corner C -j 1 --out build/cross/int1_noise_C` (16-18 s) |
| ota2_loop: gain_db (dB, no row) / pm_deg / cm_pm_deg | 55.64 / 74.57 / 130.04 | 56.71 / 80.90 / 130.78 | 53.28 / 71.36 / 127.81 | `signoff sim records/crossings.toml ota2_loop --corner C -j 1 --out build/cross/ota2_loop_C` (13-14 s) |

Each of these is one run at each corner C, at the same commit and machine as the crossings above.

## What the crossings show

No block stops working and no row is missed at any of the six crossings: 58 runs, every judged
figure within its limit. The smallest margins:

- ota1 (extracted) phase margin 69.16 deg at ss_rclow (row 60 deg), the fastest RC against the
  slowest OTA, above ff_hot's 66.97 deg; OTA1 DC gain 66.09 dB at ff_hot_lv (row 60 dB; ff_hot
  65.64 dB). The locked ff_hot stays the OTA's worst case.
- int1 noise 22.47 uV at ss_hot_lv (row 30 uV), 2.2 uV above the locked corners' highest (ff_hot
  20.27 uV): hot, with the resistors high (their thermal noise goes with kT R).
- phase_gap 2.191 ns at ff_cold_hv (row 2 ns; the RV-16 run above, not run again); the four new
  corners read 2.70-3.35 ns.
- comparator offset sigma 3.22-3.69 mV over 30 samples at each crossing (row 10 mV); the samples'
  mean is +0.09 to +1.21 mV.
- capbank1 (extracted) step DNL at most 0.0232 LSB over 20 samples (ss_rclow, ff_cold_hv: the same
  draw, res and cap low), monotonic in every sample (row 0.5 LSB).

Found at the crossings, not held by any row (open, not misses):

- The loop's lags span more at the crossings than at the locked corners. loop_delays at ss_hot_lv
  (ss, 85 C, 1.7 V, res and cap high) reads every path longer than at ss_cold, the longest locked
  corner: tau_in 29.22 against 24.06 ns (+21 %), tau_dac1 90.90 against 82.39 (+10 %), tau_k1
  37.78 against 32.10 (+18 %), tau_r2 26.75 against 21.08 (+27 %), tau_dac2 54.09 against 46.99
  (+15 %), tau_x2 30.01 against 28.55 (+5 %), tau_eld 69.83 against 65.96 (+6 %). ff_rchigh (27 C,
  res and cap high) reads every path beyond ss_cold too, and the longest summer lags of all: tau_x2
  30.49 and tau_eld 70.19 ns. At the other end ff_cold_hv reads them shorter than
  ff_hot (tau_in 17.71 against 21.26, tau_r2 14.66 against 18.17 ns). ss_hot_lv differs from
  ss_cold in temperature alone (85 against -20 C), as ff_cold_hv from ff_hot: hot, the res_high_po
  resistors are some 5 % higher (the RC factor's 514 ppm/K in design/design.py) and the OTAs are
  slower (tau_r2, nearly all OTA2's own lag behind a short R2 ladder, +27 %), so the RC and the OTA
  parts of each lag grow together; the locked corners pair slow with cold and fast with hot, where
  the two parts partly cancel. The delayed loop model of design/ takes the lags of tt, ss_cold
  and ff_hot only (design/design.py, MEASURED_PATHS_NS), and no transistor loop record has run at
  these two crossings. A behavioural check (scratch script on design/loop.py, not committed): the
  nominal with ss_cold's lags scaled by 29.22/24.06 (tau_in at ss_hot_lv over ss_cold) and the RC
  factor of ss_hot_lv (1.305) reads 84-87 dB from code 8 to 29 (32,768 clocks, -3 dBFS, test DACs
  idle; 67 dB at code 0), and the cancellation code there is about 9 (C = Cnom / 1.305); its
  overload cliff lies at g = 1.10-1.125 of the nominal, so about 10 % of margin at that code, half
  the typical corner's 20 %.
- retime's latch (dlat_edges) at ss_hot_lv switches its element 0.891 / 1.046 ns after CLK falls
  for rising / falling data (skew -0.156 ns), against 1.01 ns (rising) and a skew of +0.01 ns at
  ss_cold (the README's run, not run again here); the loop model's DAC edge (design/design.py,
  EDGES_NS) takes 0.47-1.01 ns.
- OTA2's loaded DC gain (no row) reads 53.83-56.96 dB at the crossings, within the locked corners'
  53.28-56.71 dB.

The runs above were made at commit 8584c67, with the first iteration of the delayed loop's cell
values (design notes, "Loop delays and the nominal", design failure 2); the committed cells' loop
resistors differ from them by up to 6 % (Rk1, R2, Ru2) and by under 1 % elsewhere.
