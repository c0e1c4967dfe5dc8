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
     - ss_cold_typical: vgsmin 0.92362..0.94289, dzero -3.6965e-05..4.5734e-05, dpull 0.0088921..0.0094265, vgs_ratio 0.92362, ron_ohm 45.623, ron_var_pct 5.0583
     - bootswitch_vgs met: 0.923616 V/V (at least 0.9) at ss_cold_typical; bootswitch_ron met: 45.623 ohm (at most 60) at ss_cold_typical; bootswitch_ron_var missed: 5.0583 % (at most 5) at ss_cold_typical
     - missed
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - clkgen
     - ss_cold_typical
     - ss_cold_typical: result 7.9147e-11..1.3965e-09, nonoverlap_min_ns 1.3032, nonoverlap_max_ns 1.3965, ph1e_lead_ns 0.47188, ph1e_lead_max_ns 0.47338, edge_ns 0.1599
     - clkgen_nonoverlap_min met on the schematic: 1.30324 ns (at least 0.5) at ss_cold_typical; clkgen_nonoverlap_max met on the schematic: 1.39649 ns (at most 1.5) at ss_cold_typical; clkgen_ph1e_lead_min met on the schematic: 0.471879 ns (at least 0.3) at ss_cold_typical; clkgen_ph1e_lead_max met on the schematic: 0.473384 ns (at most 0.6) at ss_cold_typical; clkgen_edge met on the schematic: 0.159899 ns (at most 0.2) at ss_cold_typical
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - ota_gain
     - ss_cold_typical
     - ss_cold_typical: gain_zero 3644.5, gain_up 2886.9, gain_down 2886.9, gain0_db 71.233, gain_swing_db 69.209, cout_pf 0.37669
     - ota_gain0 met on the schematic: 71.2328 dB (at least 66) at ss_cold_typical; ota_gain_swing met on the schematic: 69.2087 dB (at least 60) at ss_cold_typical
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - ota_loop
     - ss_cold_typical
     - ss_cold_typical: ugf 5.1878e+07, ph_d -97.388, ugf_cm 1.1183e+07, ph_c -88.227, pm_diff_deg 82.612, ugf_mhz 51.878, pm_cm_deg 91.773
     - ota_pm_diff met on the schematic: 82.6117 deg (at least 60) at ss_cold_typical; ota_pm_cm met on the schematic: 91.7732 deg (at least 45) at ss_cold_typical
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - ota_settle
     - ss_cold_typical
     - ss_cold_typical: v0 -2.1987e-09, vs -0.39977, vf -0.39979, settle_error_uv 21.1
     - ota_settle met on the schematic: 21.1 uV (at most 100) at ss_cold_typical
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - cmfb_settle
     - ss_cold_typical
     - ss_cold_typical: e -9.1805e-05..0.21106, cm_cycles 16, cm_error_mv 0.091805
     - cmfb_error met on the schematic: 0.0918049 mV (at most 1) at ss_cold_typical
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - stress
     - ss_cold_typical
     - ss_cold_typical vdd=1.32: vmax_lv_v 1.3946, worst_case 3, devices_checked 190, fingers_checked 775, fingers_schematic 772, devices_schematic 143
     - stress met on the schematic: 1.39459 V (at most 1.45) at ss_cold_typical vdd=1.32
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - bootswitch
     - ff_hot_low
     - ff_hot_low: vgsmin 0.9288..0.94678, dzero -3.9876e-05..4.3247e-05, dpull 0.0088145..0.0091208, vgs_ratio 0.9288, ron_ohm 44.739, ron_var_pct 2.5202
     - bootswitch_vgs met: 0.928796 V/V (at least 0.9) at ff_hot_low; bootswitch_ron met: 44.7387 ohm (at most 60) at ff_hot_low; bootswitch_ron_var met: 2.5202 % (at most 5) at ff_hot_low
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - clkgen
     - ff_hot_low
     - ff_hot_low: result 6.2716e-11..8.8312e-10, nonoverlap_min_ns 0.83918, nonoverlap_max_ns 0.88312, ph1e_lead_ns 0.41204, ph1e_lead_max_ns 0.41273, edge_ns 0.1257
     - clkgen_nonoverlap_min met on the schematic: 0.839179 ns (at least 0.5) at ff_hot_low; clkgen_nonoverlap_max met on the schematic: 0.883116 ns (at most 1.5) at ff_hot_low; clkgen_ph1e_lead_min met on the schematic: 0.412044 ns (at least 0.3) at ff_hot_low; clkgen_ph1e_lead_max met on the schematic: 0.412732 ns (at most 0.6) at ff_hot_low; clkgen_edge met on the schematic: 0.125698 ns (at most 0.2) at ff_hot_low
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - ota_gain
     - ff_hot_low
     - ff_hot_low: gain_zero 3125.6, gain_up 1314.8, gain_down 1314.8, gain0_db 69.899, gain_swing_db 62.377, cout_pf 0.38531
     - ota_gain0 met on the schematic: 69.8986 dB (at least 66) at ff_hot_low; ota_gain_swing met on the schematic: 62.377 dB (at least 60) at ff_hot_low
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - ota_loop
     - ff_hot_low
     - ff_hot_low: ugf 4.0682e+07, ph_d -97.452, ugf_cm 8.4067e+06, ph_c -86.163, pm_diff_deg 82.548, ugf_mhz 40.682, pm_cm_deg 93.837
     - ota_pm_diff met on the schematic: 82.5482 deg (at least 60) at ff_hot_low; ota_pm_cm met on the schematic: 93.8374 deg (at least 45) at ff_hot_low
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - ota_settle
     - ff_hot_low
     - ff_hot_low: v0 5.9501e-07, vs -0.39973, vf -0.39974, settle_error_uv 9.5
     - ota_settle met on the schematic: 9.5 uV (at most 100) at ff_hot_low
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - cmfb_settle
     - ff_hot_low
     - ff_hot_low: e -0.00032682..0.22033, cm_cycles 15, cm_error_mv 0.32682
     - cmfb_error met on the schematic: 0.32682 mV (at most 1) at ff_hot_low
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - stress
     - ff_hot_low
     - ff_hot_low vdd=1.32: vmax_lv_v 1.3815, worst_case 3, devices_checked 190, fingers_checked 775, fingers_schematic 772, devices_schematic 143
     - stress met on the schematic: 1.38145 V (at most 1.45) at ff_hot_low vdd=1.32
     - met
     - 2026-12-21 05:31 UTC, 9203491b17a9
   * - bootswitch
     - ff_cold
     - ff_cold: vgsmin 0.94393..0.95754, dzero -2.2907e-05..2.6314e-05, dpull 0.0054839..0.0056185, vgs_ratio 0.94393, ron_ohm 27.714, ron_var_pct 1.5506
     - bootswitch_vgs met: 0.943933 V/V (at least 0.9) at ff_cold; bootswitch_ron met: 27.7141 ohm (at most 60) at ff_cold; bootswitch_ron_var met: 1.55058 % (at most 5) at ff_cold
     - met
     - 2026-12-21 05:32 UTC, 9203491b17a9
   * - clkgen
     - ff_cold
     - ff_cold: result 4.0631e-11..6.9351e-10, nonoverlap_min_ns 0.66625, nonoverlap_max_ns 0.69351, ph1e_lead_ns 0.38352, ph1e_lead_max_ns 0.38385, edge_ns 0.084718
     - clkgen_nonoverlap_min met on the schematic: 0.66625 ns (at least 0.5) at ff_cold; clkgen_nonoverlap_max met on the schematic: 0.693515 ns (at most 1.5) at ff_cold; clkgen_ph1e_lead_min met on the schematic: 0.383517 ns (at least 0.3) at ff_cold; clkgen_ph1e_lead_max met on the schematic: 0.383849 ns (at most 0.6) at ff_cold; clkgen_edge met on the schematic: 0.0847176 ns (at most 0.2) at ff_cold
     - met
     - 2026-12-21 05:32 UTC, 9203491b17a9
   * - ota_gain
     - ff_cold
     - ff_cold: gain_zero 4340.7, gain_up 3831, gain_down 3831, gain0_db 72.751, gain_swing_db 71.666, cout_pf 0.36848
     - ota_gain0 met on the schematic: 72.7512 dB (at least 66) at ff_cold; ota_gain_swing met on the schematic: 71.6663 dB (at least 60) at ff_cold
     - met
     - 2026-12-21 05:35 UTC, 9203491b17a9
   * - ota_loop
     - ff_cold
     - ff_cold: ugf 5.418e+07, ph_d -97.281, ugf_cm 1.3181e+07, ph_c -86.952, pm_diff_deg 82.719, ugf_mhz 54.181, pm_cm_deg 93.048
     - ota_pm_diff met on the schematic: 82.7189 deg (at least 60) at ff_cold; ota_pm_cm met on the schematic: 93.0484 deg (at least 45) at ff_cold
     - met
     - 2026-12-21 05:35 UTC, 9203491b17a9
   * - ota_settle
     - ff_cold
     - ff_cold: v0 2.8989e-09, vs -0.39982, vf -0.39982, settle_error_uv 1.4
     - ota_settle met on the schematic: 1.4 uV (at most 100) at ff_cold
     - met
     - 2026-12-21 05:35 UTC, 9203491b17a9
   * - cmfb_settle
     - ff_cold
     - ff_cold: e 0.00035044..0.20786, cm_cycles 16, cm_error_mv 0.35044
     - cmfb_error met on the schematic: 0.350437 mV (at most 1) at ff_cold
     - met
     - 2026-12-21 05:35 UTC, 9203491b17a9
   * - stress
     - ff_cold
     - ff_cold vdd=1.32: vmax_lv_v 1.3838, worst_case 2, devices_checked 190, fingers_checked 775, fingers_schematic 772, devices_schematic 143
     - stress met on the schematic: 1.38381 V (at most 1.45) at ff_cold vdd=1.32
     - met
     - 2026-12-21 05:36 UTC, 9203491b17a9
   * - bootswitch
     - ss_hot_bcs
     - ss_hot_bcs: vgsmin 0.9171..0.93749, dzero -4.3343e-05..4.5262e-05, dpull 0.01031..0.010847, vgs_ratio 0.9171, ron_ohm 52.726, ron_var_pct 4.3347
     - bootswitch_vgs met: 0.917099 V/V (at least 0.9) at ss_hot_bcs; bootswitch_ron met: 52.7262 ohm (at most 60) at ss_hot_bcs; bootswitch_ron_var met: 4.33468 % (at most 5) at ss_hot_bcs
     - met
     - 2026-12-21 05:36 UTC, 9203491b17a9
   * - clkgen
     - ss_hot_bcs
     - ss_hot_bcs: result 8.5034e-11..1.1848e-09, nonoverlap_min_ns 1.1122, nonoverlap_max_ns 1.1848, ph1e_lead_ns 0.37844, ph1e_lead_max_ns 0.37966, edge_ns 0.17744
     - clkgen_nonoverlap_min met on the schematic: 1.11221 ns (at least 0.5) at ss_hot_bcs; clkgen_nonoverlap_max met on the schematic: 1.18482 ns (at most 1.5) at ss_hot_bcs; clkgen_ph1e_lead_min met on the schematic: 0.378435 ns (at least 0.3) at ss_hot_bcs; clkgen_ph1e_lead_max met on the schematic: 0.379664 ns (at most 0.6) at ss_hot_bcs; clkgen_edge met on the schematic: 0.177445 ns (at most 0.2) at ss_hot_bcs
     - met
     - 2026-12-21 05:36 UTC, 9203491b17a9
   * - ota_gain
     - ss_hot_bcs
     - ss_hot_bcs: gain_zero 3096.6, gain_up 1229.8, gain_down 1229.8, gain0_db 69.818, gain_swing_db 61.797, cout_pf 0.38383
     - ota_gain0 met on the schematic: 69.8177 dB (at least 66) at ss_hot_bcs; ota_gain_swing met on the schematic: 61.797 dB (at least 60) at ss_hot_bcs
     - met
     - 2026-12-21 05:36 UTC, 9203491b17a9
   * - ota_loop
     - ss_hot_bcs
     - ss_hot_bcs: ugf 3.9882e+07, ph_d -97.206, ugf_cm 7.5987e+06, ph_c -86.599, pm_diff_deg 82.794, ugf_mhz 39.882, pm_cm_deg 93.4
     - ota_pm_diff met on the schematic: 82.7943 deg (at least 60) at ss_hot_bcs; ota_pm_cm met on the schematic: 93.4005 deg (at least 45) at ss_hot_bcs
     - met
     - 2026-12-21 05:36 UTC, 9203491b17a9
   * - ota_settle
     - ss_hot_bcs
     - ss_hot_bcs: v0 8.1377e-08, vs -0.3997, vf -0.39973, settle_error_uv 34.4
     - ota_settle met on the schematic: 34.4 uV (at most 100) at ss_hot_bcs
     - met
     - 2026-12-21 05:37 UTC, 9203491b17a9
   * - cmfb_settle
     - ss_hot_bcs
     - ss_hot_bcs: e -0.000367..0.22054, cm_cycles 15, cm_error_mv 0.367
     - cmfb_error met on the schematic: 0.367002 mV (at most 1) at ss_hot_bcs
     - met
     - 2026-12-21 05:37 UTC, 9203491b17a9
   * - stress
     - ss_hot_bcs
     - ss_hot_bcs vdd=1.32: vmax_lv_v 1.3805, worst_case 4, devices_checked 190, fingers_checked 775, fingers_schematic 772, devices_schematic 143
     - stress met on the schematic: 1.38046 V (at most 1.45) at ss_hot_bcs vdd=1.32
     - met
     - 2026-12-21 05:37 UTC, 9203491b17a9
   * - bootswitch
     - ff_hot_wcs
     - ff_hot_wcs: vgsmin 0.94322..0.95626, dzero -3.3313e-05..3.7555e-05, dpull 0.0068914..0.0070476, vgs_ratio 0.94322, ron_ohm 34.798, ron_var_pct 1.2322
     - bootswitch_vgs met: 0.943221 V/V (at least 0.9) at ff_hot_wcs; bootswitch_ron met: 34.7983 ohm (at most 60) at ff_hot_wcs; bootswitch_ron_var met: 1.23219 % (at most 5) at ff_hot_wcs
     - met
     - 2026-12-21 05:38 UTC, 9203491b17a9
   * - clkgen
     - ff_hot_wcs
     - ff_hot_wcs: result 4.8284e-11..7.3805e-10, nonoverlap_min_ns 0.70882, nonoverlap_max_ns 0.73804, ph1e_lead_ns 0.43001, ph1e_lead_max_ns 0.43031, edge_ns 0.098981
     - clkgen_nonoverlap_min met on the schematic: 0.708824 ns (at least 0.5) at ff_hot_wcs; clkgen_nonoverlap_max met on the schematic: 0.738045 ns (at most 1.5) at ff_hot_wcs; clkgen_ph1e_lead_min met on the schematic: 0.430013 ns (at least 0.3) at ff_hot_wcs; clkgen_ph1e_lead_max met on the schematic: 0.430313 ns (at most 0.6) at ff_hot_wcs; clkgen_edge met on the schematic: 0.0989813 ns (at most 0.2) at ff_hot_wcs
     - met
     - 2026-12-21 05:38 UTC, 9203491b17a9
   * - ota_gain
     - ff_hot_wcs
     - ff_hot_wcs: gain_zero 4139.3, gain_up 3548.8, gain_down 3548.8, gain0_db 72.339, gain_swing_db 71.002, cout_pf 0.36763
     - ota_gain0 met on the schematic: 72.3386 dB (at least 66) at ff_hot_wcs; ota_gain_swing met on the schematic: 71.0017 dB (at least 60) at ff_hot_wcs
     - met
     - 2026-12-21 05:41 UTC, 9203491b17a9
   * - ota_loop
     - ff_hot_wcs
     - ff_hot_wcs: ugf 4.1441e+07, ph_d -97.027, ugf_cm 9.3201e+06, ph_c -86.877, pm_diff_deg 82.973, ugf_mhz 41.441, pm_cm_deg 93.124
     - ota_pm_diff met on the schematic: 82.9731 deg (at least 60) at ff_hot_wcs; ota_pm_cm met on the schematic: 93.1235 deg (at least 45) at ff_hot_wcs
     - met
     - 2026-12-21 05:41 UTC, 9203491b17a9
   * - ota_settle
     - ff_hot_wcs
     - ff_hot_wcs: v0 6.6338e-09, vs -0.3998, vf -0.39981, settle_error_uv 3.4
     - ota_settle met on the schematic: 3.4 uV (at most 100) at ff_hot_wcs
     - met
     - 2026-12-21 05:41 UTC, 9203491b17a9
   * - cmfb_settle
     - ff_hot_wcs
     - ff_hot_wcs: e -0.00010078..0.21369, cm_cycles 16, cm_error_mv 0.10078
     - cmfb_error met on the schematic: 0.100781 mV (at most 1) at ff_hot_wcs
     - met
     - 2026-12-21 05:41 UTC, 9203491b17a9
   * - stress
     - ff_hot_wcs
     - ff_hot_wcs vdd=1.32: vmax_lv_v 1.3814, worst_case 2, devices_checked 190, fingers_checked 775, fingers_schematic 772, devices_schematic 143
     - stress met on the schematic: 1.38142 V (at most 1.45) at ff_hot_wcs vdd=1.32
     - met
     - 2026-12-21 05:41 UTC, 9203491b17a9
