Crossings
=========

Each block's shortest bench was run once at the corners that the four sign-off corners pass
by: slow and cold with typical passives, fast and hot at 1.08 V, fast and cold at 1.32 V, and
the transistor corners crossed with the opposite passives (ss with bcs, ff with wcs at 85 C).
The corners are in crossings/crossings.toml, which includes the sign-off configuration, so every
bench and row is the same. A row with its own conditions keeps them (the stress row runs at
1.32 V). ``make crossings`` reruns them all and rewrites this table; the verdicts are those
that ``signoff sim`` printed for the rows of each bench.

.. list-table::
   :header-rows: 1
   :widths: 10 12 38 26 6 8

   * - Bench
     - Crossing
     - Figures
     - Rows
     - Result
     - Run
   * - bootswitch
     - ss_cold_typical
     - ss_cold_typical: vgsmin 0.9368..0.94957, dzero 2.846e-09..3.0946e-09, dpull 0.0087671..0.0090703, vgs_ratio 0.9368, ron_ohm 44.516, ron_var_pct 3.4574
     - bootswitch_vgs met: 0.936802 V/V (at least 0.9) at ss_cold_typical; bootswitch_ron met: 44.5159 ohm (at most 60) at ss_cold_typical; bootswitch_ron_var met: 3.45744 % (at most 5) at ss_cold_typical
     - met
     - 2026-12-21 03:15 UTC, 20ff7f6b6a0a
   * - clkgen
     - ss_cold_typical
     - ss_cold_typical: result 6.9668e-11..1.215e-09, isupply -1.1037e-05, nonoverlap_min_ns 1.0897, nonoverlap_max_ns 1.215, ph1e_lead_ns 0.48621, ph1e_lead_max_ns 0.48671, edge_ns 0.16062, vmax_lv_v 1.274, idd_ua 11.037
     - clkgen_nonoverlap_min met on the schematic: 1.08965 ns (at least 0.5) at ss_cold_typical; clkgen_nonoverlap_max met on the schematic: 1.21501 ns (at most 1.5) at ss_cold_typical; clkgen_ph1e_lead_min met on the schematic: 0.486213 ns (at least 0.3) at ss_cold_typical; clkgen_ph1e_lead_max met on the schematic: 0.486711 ns (at most 0.6) at ss_cold_typical; clkgen_edge met on the schematic: 0.16062 ns (at most 0.2) at ss_cold_typical
     - met
     - 2026-12-21 03:15 UTC, 20ff7f6b6a0a
   * - ota_gain
     - ss_cold_typical
     - ss_cold_typical: gain_zero 3644.7, gain_up 2887.1, gain_down 2887.1, gain0_db 71.233, gain_swing_db 69.209, cout_pf 0.37669
     - ota_gain0 met on the schematic: 71.2331 dB (at least 66) at ss_cold_typical; ota_gain_swing met on the schematic: 69.2091 dB (at least 60) at ss_cold_typical
     - met
     - 2026-12-21 03:15 UTC, 20ff7f6b6a0a
   * - ota_loop
     - ss_cold_typical
     - ss_cold_typical: ugf 5.1878e+07, ph_d -97.388, ugf_cm 1.1282e+07, ph_c -87.789, pm_diff_deg 82.612, ugf_mhz 51.878, pm_cm_deg 92.211
     - ota_pm_diff met on the schematic: 82.6115 deg (at least 60) at ss_cold_typical; ota_pm_cm met on the schematic: 92.2106 deg (at least 45) at ss_cold_typical
     - met
     - 2026-12-21 03:15 UTC, 20ff7f6b6a0a
   * - ota_settle
     - ss_cold_typical
     - ss_cold_typical: v0 1.0181e-07, vs -0.39977, vf -0.39979, settle_error_uv 21.3
     - ota_settle met on the schematic: 21.3 uV (at most 100) at ss_cold_typical
     - met
     - 2026-12-21 03:15 UTC, 20ff7f6b6a0a
   * - cmfb_settle
     - ss_cold_typical
     - ss_cold_typical: e -8.2884e-05..0.21212, cm_cycles 16, cm_error_mv 0.082884
     - cmfb_error met on the schematic: 0.0828838 mV (at most 1) at ss_cold_typical
     - met
     - 2026-12-21 03:15 UTC, 20ff7f6b6a0a
   * - stress
     - ss_cold_typical
     - ss_cold_typical vdd=1.32: vmax_lv_v 1.4462, devices_checked 144
     - stress met on the schematic: 1.44619 V (at most 1.45) at ss_cold_typical vdd=1.32
     - met
     - 2026-12-21 03:17 UTC, 20ff7f6b6a0a
   * - bootswitch
     - ff_hot_low
     - ff_hot_low: vgsmin 0.93872..0.9511, dzero -2.3162e-08..-2.1165e-08, dpull 0.008799..0.0089592, vgs_ratio 0.93871, ron_ohm 44.336, ron_var_pct 1.8206
     - bootswitch_vgs met: 0.938715 V/V (at least 0.9) at ff_hot_low; bootswitch_ron met: 44.3356 ohm (at most 60) at ff_hot_low; bootswitch_ron_var met: 1.82062 % (at most 5) at ff_hot_low
     - met
     - 2026-12-21 03:20 UTC, 20ff7f6b6a0a
   * - clkgen
     - ff_hot_low
     - ff_hot_low: result 5.4644e-11..7.9318e-10, isupply -1.2145e-05, nonoverlap_min_ns 0.72879, nonoverlap_max_ns 0.79318, ph1e_lead_ns 0.4084, ph1e_lead_max_ns 0.40862, edge_ns 0.12805, vmax_lv_v 1.1773, idd_ua 12.145
     - clkgen_nonoverlap_min met on the schematic: 0.728793 ns (at least 0.5) at ff_hot_low; clkgen_nonoverlap_max met on the schematic: 0.793181 ns (at most 1.5) at ff_hot_low; clkgen_ph1e_lead_min met on the schematic: 0.408403 ns (at least 0.3) at ff_hot_low; clkgen_ph1e_lead_max met on the schematic: 0.408621 ns (at most 0.6) at ff_hot_low; clkgen_edge met on the schematic: 0.128046 ns (at most 0.2) at ff_hot_low
     - met
     - 2026-12-21 03:21 UTC, 20ff7f6b6a0a
   * - ota_gain
     - ff_hot_low
     - ff_hot_low: gain_zero 3122.6, gain_up 1318.1, gain_down 1318.1, gain0_db 69.89, gain_swing_db 62.399, cout_pf 0.38527
     - ota_gain0 met on the schematic: 69.8904 dB (at least 66) at ff_hot_low; ota_gain_swing met on the schematic: 62.3988 dB (at least 60) at ff_hot_low
     - met
     - 2026-12-21 03:22 UTC, 20ff7f6b6a0a
   * - ota_loop
     - ff_hot_low
     - ff_hot_low: ugf 4.0668e+07, ph_d -97.456, ugf_cm 8.4849e+06, ph_c -85.631, pm_diff_deg 82.544, ugf_mhz 40.668, pm_cm_deg 94.369
     - ota_pm_diff met on the schematic: 82.5439 deg (at least 60) at ff_hot_low; ota_pm_cm met on the schematic: 94.369 deg (at least 45) at ff_hot_low
     - met
     - 2026-12-21 03:22 UTC, 20ff7f6b6a0a
   * - ota_settle
     - ff_hot_low
     - ff_hot_low: v0 4.3299e-09, vs -0.39973, vf -0.39974, settle_error_uv 9.7
     - ota_settle met on the schematic: 9.7 uV (at most 100) at ff_hot_low
     - met
     - 2026-12-21 03:22 UTC, 20ff7f6b6a0a
   * - cmfb_settle
     - ff_hot_low
     - ff_hot_low: e -0.00031762..0.22162, cm_cycles 15, cm_error_mv 0.31762
     - cmfb_error met on the schematic: 0.31762 mV (at most 1) at ff_hot_low
     - met
     - 2026-12-21 03:23 UTC, 20ff7f6b6a0a
   * - stress
     - ff_hot_low
     - ff_hot_low vdd=1.32: vmax_lv_v 1.4347, devices_checked 144
     - stress met on the schematic: 1.43472 V (at most 1.45) at ff_hot_low vdd=1.32
     - met
     - 2026-12-21 03:23 UTC, 20ff7f6b6a0a
   * - bootswitch
     - ff_cold
     - ff_cold: vgsmin 0.95025..0.9597, dzero -2.975e-08..-2.813e-08, dpull 0.005492..0.0055551, vgs_ratio 0.95025, ron_ohm 27.603, ron_var_pct 1.149
     - bootswitch_vgs met: 0.950255 V/V (at least 0.9) at ff_cold; bootswitch_ron met: 27.603 ohm (at most 60) at ff_cold; bootswitch_ron_var met: 1.14896 % (at most 5) at ff_cold
     - met
     - 2026-12-21 03:26 UTC, 20ff7f6b6a0a
   * - clkgen
     - ff_cold
     - ff_cold: result 3.5494e-11..6.2873e-10, isupply -1.5074e-05, nonoverlap_min_ns 0.59037, nonoverlap_max_ns 0.62873, ph1e_lead_ns 0.3746, ph1e_lead_max_ns 0.3747, edge_ns 0.088583, vmax_lv_v 1.4543, idd_ua 15.074
     - clkgen_nonoverlap_min met on the schematic: 0.590367 ns (at least 0.5) at ff_cold; clkgen_nonoverlap_max met on the schematic: 0.62873 ns (at most 1.5) at ff_cold; clkgen_ph1e_lead_min met on the schematic: 0.374597 ns (at least 0.3) at ff_cold; clkgen_ph1e_lead_max met on the schematic: 0.3747 ns (at most 0.6) at ff_cold; clkgen_edge met on the schematic: 0.0885835 ns (at most 0.2) at ff_cold
     - met
     - 2026-12-21 03:27 UTC, 20ff7f6b6a0a
   * - ota_gain
     - ff_cold
     - ff_cold: gain_zero 4341.4, gain_up 3831.6, gain_down 3831.7, gain0_db 72.753, gain_swing_db 71.668, cout_pf 0.36847
     - ota_gain0 met on the schematic: 72.7526 dB (at least 66) at ff_cold; ota_gain_swing met on the schematic: 71.6677 dB (at least 60) at ff_cold
     - met
     - 2026-12-21 03:27 UTC, 20ff7f6b6a0a
   * - ota_loop
     - ff_cold
     - ff_cold: ugf 5.4178e+07, ph_d -97.282, ugf_cm 1.3279e+07, ph_c -86.628, pm_diff_deg 82.719, ugf_mhz 54.178, pm_cm_deg 93.372
     - ota_pm_diff met on the schematic: 82.7185 deg (at least 60) at ff_cold; ota_pm_cm met on the schematic: 93.3717 deg (at least 45) at ff_cold
     - met
     - 2026-12-21 03:28 UTC, 20ff7f6b6a0a
   * - ota_settle
     - ff_cold
     - ff_cold: v0 4.7736e-10, vs -0.39982, vf -0.39982, settle_error_uv 1.3
     - ota_settle met on the schematic: 1.3 uV (at most 100) at ff_cold
     - met
     - 2026-12-21 03:28 UTC, 20ff7f6b6a0a
   * - cmfb_settle
     - ff_cold
     - ff_cold: e 0.00037078..0.20901, cm_cycles 16, cm_error_mv 0.37078
     - cmfb_error met on the schematic: 0.370782 mV (at most 1) at ff_cold
     - met
     - 2026-12-21 03:28 UTC, 20ff7f6b6a0a
   * - stress
     - ff_cold
     - ff_cold vdd=1.32: vmax_lv_v 1.4048, devices_checked 144
     - stress met on the schematic: 1.40483 V (at most 1.45) at ff_cold vdd=1.32
     - met
     - 2026-12-21 03:29 UTC, 20ff7f6b6a0a
   * - bootswitch
     - ss_hot_bcs
     - ss_hot_bcs: vgsmin 0.93152..0.94516, dzero 4.7742e-09..5.2161e-09, dpull 0.010187..0.010487, vgs_ratio 0.93152, ron_ohm 51.588, ron_var_pct 2.9485
     - bootswitch_vgs met: 0.931517 V/V (at least 0.9) at ss_hot_bcs; bootswitch_ron met: 51.5878 ohm (at most 60) at ss_hot_bcs; bootswitch_ron_var met: 2.94854 % (at most 5) at ss_hot_bcs
     - met
     - 2026-12-21 03:32 UTC, 20ff7f6b6a0a
   * - clkgen
     - ss_hot_bcs
     - ss_hot_bcs: result 7.4248e-11..1.0256e-09, isupply -1.0852e-05, nonoverlap_min_ns 0.91365, nonoverlap_max_ns 1.0256, ph1e_lead_ns 0.38779, ph1e_lead_max_ns 0.38815, edge_ns 0.17762, vmax_lv_v 1.2167, idd_ua 10.852
     - clkgen_nonoverlap_min met on the schematic: 0.913646 ns (at least 0.5) at ss_hot_bcs; clkgen_nonoverlap_max met on the schematic: 1.02564 ns (at most 1.5) at ss_hot_bcs; clkgen_ph1e_lead_min met on the schematic: 0.387787 ns (at least 0.3) at ss_hot_bcs; clkgen_ph1e_lead_max met on the schematic: 0.388151 ns (at most 0.6) at ss_hot_bcs; clkgen_edge met on the schematic: 0.177621 ns (at most 0.2) at ss_hot_bcs
     - met
     - 2026-12-21 03:32 UTC, 20ff7f6b6a0a
   * - ota_gain
     - ss_hot_bcs
     - ss_hot_bcs: gain_zero 3096.4, gain_up 1230.3, gain_down 1230.3, gain0_db 69.817, gain_swing_db 61.8, cout_pf 0.38382
     - ota_gain0 met on the schematic: 69.8171 dB (at least 66) at ss_hot_bcs; ota_gain_swing met on the schematic: 61.7999 dB (at least 60) at ss_hot_bcs
     - met
     - 2026-12-21 03:32 UTC, 20ff7f6b6a0a
   * - ota_loop
     - ss_hot_bcs
     - ss_hot_bcs: ugf 3.988e+07, ph_d -97.206, ugf_cm 7.6838e+06, ph_c -85.976, pm_diff_deg 82.794, ugf_mhz 39.88, pm_cm_deg 94.024
     - ota_pm_diff met on the schematic: 82.7938 deg (at least 60) at ss_hot_bcs; ota_pm_cm met on the schematic: 94.0244 deg (at least 45) at ss_hot_bcs
     - met
     - 2026-12-21 03:33 UTC, 20ff7f6b6a0a
   * - ota_settle
     - ss_hot_bcs
     - ss_hot_bcs: v0 -5.4799e-05, vs -0.39975, vf -0.39979, settle_error_uv 34.6
     - ota_settle met on the schematic: 34.6 uV (at most 100) at ss_hot_bcs
     - met
     - 2026-12-21 03:33 UTC, 20ff7f6b6a0a
   * - cmfb_settle
     - ss_hot_bcs
     - ss_hot_bcs: e -0.00035943..0.22181, cm_cycles 16, cm_error_mv 0.35943
     - cmfb_error met on the schematic: 0.359429 mV (at most 1) at ss_hot_bcs
     - met
     - 2026-12-21 03:33 UTC, 20ff7f6b6a0a
   * - stress
     - ss_hot_bcs
     - ss_hot_bcs vdd=1.32: vmax_lv_v 1.3977, devices_checked 144
     - stress met on the schematic: 1.39772 V (at most 1.45) at ss_hot_bcs vdd=1.32
     - met
     - 2026-12-21 03:34 UTC, 20ff7f6b6a0a
   * - bootswitch
     - ff_hot_wcs
     - ff_hot_wcs: vgsmin 0.94995..0.9589, dzero -8.2339e-08..-7.7872e-08, dpull 0.0069054..0.0069694, vgs_ratio 0.94995, ron_ohm 34.667, ron_var_pct 0.92624
     - bootswitch_vgs met: 0.949945 V/V (at least 0.9) at ff_hot_wcs; bootswitch_ron met: 34.6674 ohm (at most 60) at ff_hot_wcs; bootswitch_ron_var met: 0.926244 % (at most 5) at ff_hot_wcs
     - met
     - 2026-12-21 03:37 UTC, 20ff7f6b6a0a
   * - clkgen
     - ff_hot_wcs
     - ff_hot_wcs: result 4.1961e-11..6.7305e-10, isupply -1.6195e-05, nonoverlap_min_ns 0.63142, nonoverlap_max_ns 0.67305, ph1e_lead_ns 0.42415, ph1e_lead_max_ns 0.42423, edge_ns 0.10273, vmax_lv_v 1.4267, idd_ua 16.195
     - clkgen_nonoverlap_min met on the schematic: 0.631417 ns (at least 0.5) at ff_hot_wcs; clkgen_nonoverlap_max met on the schematic: 0.673048 ns (at most 1.5) at ff_hot_wcs; clkgen_ph1e_lead_min met on the schematic: 0.424152 ns (at least 0.3) at ff_hot_wcs; clkgen_ph1e_lead_max met on the schematic: 0.424233 ns (at most 0.6) at ff_hot_wcs; clkgen_edge met on the schematic: 0.102729 ns (at most 0.2) at ff_hot_wcs
     - met
     - 2026-12-21 03:37 UTC, 20ff7f6b6a0a
   * - ota_gain
     - ff_hot_wcs
     - ff_hot_wcs: gain_zero 4134, gain_up 3544.7, gain_down 3544.7, gain0_db 72.328, gain_swing_db 70.992, cout_pf 0.36758
     - ota_gain0 met on the schematic: 72.3275 dB (at least 66) at ff_hot_wcs; ota_gain_swing met on the schematic: 70.9915 dB (at least 60) at ff_hot_wcs
     - met
     - 2026-12-21 03:38 UTC, 20ff7f6b6a0a
   * - ota_loop
     - ff_hot_wcs
     - ff_hot_wcs: ugf 4.1425e+07, ph_d -97.03, ugf_cm 9.3953e+06, ph_c -86.447, pm_diff_deg 82.97, ugf_mhz 41.425, pm_cm_deg 93.553
     - ota_pm_diff met on the schematic: 82.97 deg (at least 60) at ff_hot_wcs; ota_pm_cm met on the schematic: 93.5526 deg (at least 45) at ff_hot_wcs
     - met
     - 2026-12-21 03:38 UTC, 20ff7f6b6a0a
   * - ota_settle
     - ff_hot_wcs
     - ff_hot_wcs: v0 8.2034e-07, vs -0.3998, vf -0.3998, settle_error_uv 3.6
     - ota_settle met on the schematic: 3.6 uV (at most 100) at ff_hot_wcs
     - met
     - 2026-12-21 03:38 UTC, 20ff7f6b6a0a
   * - cmfb_settle
     - ff_hot_wcs
     - ff_hot_wcs: e -8.8756e-05..0.21461, cm_cycles 16, cm_error_mv 0.088756
     - cmfb_error met on the schematic: 0.0887564 mV (at most 1) at ff_hot_wcs
     - met
     - 2026-12-21 03:38 UTC, 20ff7f6b6a0a
   * - stress
     - ff_hot_wcs
     - ff_hot_wcs vdd=1.32: vmax_lv_v 1.4268, devices_checked 144
     - stress met on the schematic: 1.42684 V (at most 1.45) at ff_hot_wcs vdd=1.32
     - met
     - 2026-12-21 03:39 UTC, 20ff7f6b6a0a
