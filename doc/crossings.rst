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
     - ss_cold_typical: vgsmin 0.92434..0.94336, dzero -3.1258e-05..3.7933e-05, dpull 0.0074909..0.0078917, vgs_ratio 0.92434, ron_ohm 38.333, ron_var_pct 4.4083
     - bootswitch_vgs met: 0.924342 V/V (at least 0.9) at ss_cold_typical; bootswitch_ron met: 38.3325 ohm (at most 60) at ss_cold_typical; bootswitch_ron_var met: 4.4083 % (at most 5) at ss_cold_typical
     - met
     - 2026-12-21 08:10 UTC, cb2cd37fd9bd
   * - clkgen
     - ss_cold_typical
     - ss_cold_typical: result 7.9862e-11..1.3254e-09, nonoverlap_min_ns 1.2459, nonoverlap_max_ns 1.3254, ph1e_lead_ns 0.46877, ph1e_lead_max_ns 0.47031, edge_ns 0.15777
     - clkgen_nonoverlap_min met on the schematic: 1.24595 ns (at least 0.5) at ss_cold_typical; clkgen_nonoverlap_max met on the schematic: 1.32535 ns (at most 1.5) at ss_cold_typical; clkgen_ph1e_lead_min met on the schematic: 0.468773 ns (at least 0.3) at ss_cold_typical; clkgen_ph1e_lead_max met on the schematic: 0.47031 ns (at most 0.6) at ss_cold_typical; clkgen_edge met on the schematic: 0.157772 ns (at most 0.2) at ss_cold_typical
     - met
     - 2026-12-21 08:10 UTC, cb2cd37fd9bd
   * - ota_gain
     - ss_cold_typical
     - ss_cold_typical: gain_zero 3644.5, gain_up 2886.9, gain_down 2886.9, gain0_db 71.233, gain_swing_db 69.209, gain_level 2261.1..3644.5, cout_pf 0.37669
     - ota_gain0 met on the schematic: 71.2328 dB (at least 66) at ss_cold_typical; ota_gain_swing met on the schematic: 69.2087 dB (at least 60) at ss_cold_typical
     - met
     - 2026-12-21 08:10 UTC, cb2cd37fd9bd
   * - ota_loop
     - ss_cold_typical
     - ss_cold_typical: ugf 5.1878e+07, ph_d -97.388, ugf_cm 1.1183e+07, ph_c -88.227, pm_diff_deg 82.612, ugf_mhz 51.878, pm_cm_deg 91.773
     - ota_pm_diff met on the schematic: 82.6117 deg (at least 60) at ss_cold_typical; ota_pm_cm met on the schematic: 91.7732 deg (at least 45) at ss_cold_typical
     - met
     - 2026-12-21 08:11 UTC, cb2cd37fd9bd
   * - ota_settle
     - ss_cold_typical
     - ss_cold_typical: v0 -2.1987e-09, vs -0.39977, vf -0.39979, settle_error_uv 21.1, slew 4.4754e+07, v20 -0.39786, v30 -0.39955, slew_v_per_us 44.754, tau_ns 4.8056
     - ota_settle met on the schematic: 21.1 uV (at most 100) at ss_cold_typical; ota_slew met on the schematic: 44.754 V/us (at least 40) at ss_cold_typical
     - met
     - 2026-12-21 08:11 UTC, cb2cd37fd9bd
   * - cmfb_settle
     - ss_cold_typical
     - ss_cold_typical: e -9.1805e-05..0.21106, cm_cycles 16, cm_error_mv 0.091805
     - cmfb_error met on the schematic: 0.0918049 mV (at most 1) at ss_cold_typical
     - met
     - 2026-12-21 08:11 UTC, cb2cd37fd9bd
   * - stress
     - ss_cold_typical
     - ss_cold_typical vdd=1.32: vmax_lv_v 1.3954, worst_case 3, devices_checked 147, fingers_checked 732, fingers_schematic 732, devices_schematic 143
     - stress met on the schematic: 1.39543 V (at most 1.45) at ss_cold_typical vdd=1.32
     - met
     - 2026-12-21 08:12 UTC, cb2cd37fd9bd
   * - bootswitch
     - ff_hot_low
     - ff_hot_low: vgsmin 0.92937..0.94712, dzero -3.7028e-05..3.8984e-05, dpull 0.0080015..0.0082561, vgs_ratio 0.92937, ron_ohm 40.565, ron_var_pct 2.2212
     - bootswitch_vgs met: 0.929372 V/V (at least 0.9) at ff_hot_low; bootswitch_ron met: 40.5648 ohm (at most 60) at ff_hot_low; bootswitch_ron_var met: 2.22121 % (at most 5) at ff_hot_low
     - met
     - 2026-12-21 08:12 UTC, cb2cd37fd9bd
   * - clkgen
     - ff_hot_low
     - ff_hot_low: result 6.2805e-11..1.8427e-09, nonoverlap_min_ns 0.82902, nonoverlap_max_ns 0.87014, ph1e_lead_ns 0.4102, ph1e_lead_max_ns 0.41094, edge_ns 0.12372, hold_start_ns 1.8248
     - clkgen_nonoverlap_min met on the schematic: 0.829021 ns (at least 0.5) at ff_hot_low; clkgen_nonoverlap_max met on the schematic: 0.87014 ns (at most 1.5) at ff_hot_low; clkgen_ph1e_lead_min met on the schematic: 0.410205 ns (at least 0.3) at ff_hot_low; clkgen_ph1e_lead_max met on the schematic: 0.410942 ns (at most 0.6) at ff_hot_low; clkgen_edge met on the schematic: 0.123718 ns (at most 0.2) at ff_hot_low
     - met
     - 2026-12-21 08:13 UTC, cb2cd37fd9bd
   * - ota_gain
     - ff_hot_low
     - ff_hot_low: gain_zero 3125.6, gain_up 1314.8, gain_down 1314.8, gain0_db 69.899, gain_swing_db 62.377, gain_level 369.68..3125.6, cout_pf 0.38531
     - ota_gain0 met on the schematic: 69.8986 dB (at least 66) at ff_hot_low; ota_gain_swing met on the schematic: 62.377 dB (at least 60) at ff_hot_low
     - met
     - 2026-12-21 08:15 UTC, cb2cd37fd9bd
   * - ota_loop
     - ff_hot_low
     - ff_hot_low: ugf 4.0682e+07, ph_d -97.452, ugf_cm 8.4067e+06, ph_c -86.163, pm_diff_deg 82.548, ugf_mhz 40.682, pm_cm_deg 93.837
     - ota_pm_diff met on the schematic: 82.5482 deg (at least 60) at ff_hot_low; ota_pm_cm met on the schematic: 93.8374 deg (at least 45) at ff_hot_low
     - met
     - 2026-12-21 08:15 UTC, cb2cd37fd9bd
   * - ota_settle
     - ff_hot_low
     - ff_hot_low: v0 5.9501e-07, vs -0.39973, vf -0.39974, settle_error_uv 9.5, slew 4.5063e+07, v20 -0.39653, v30 -0.39948, slew_v_per_us 45.063, tau_ns 3.9816
     - ota_settle met on the schematic: 9.5 uV (at most 100) at ff_hot_low; ota_slew met on the schematic: 45.0633 V/us (at least 40) at ff_hot_low
     - met
     - 2026-12-21 08:15 UTC, cb2cd37fd9bd
   * - cmfb_settle
     - ff_hot_low
     - ff_hot_low: e -0.00032682..0.22033, cm_cycles 15, cm_error_mv 0.32682
     - cmfb_error met on the schematic: 0.32682 mV (at most 1) at ff_hot_low
     - met
     - 2026-12-21 08:16 UTC, cb2cd37fd9bd
   * - stress
     - ff_hot_low
     - ff_hot_low vdd=1.32: vmax_lv_v 1.3815, worst_case 2, devices_checked 147, fingers_checked 732, fingers_schematic 732, devices_schematic 143
     - stress met on the schematic: 1.38145 V (at most 1.45) at ff_hot_low vdd=1.32
     - met
     - 2026-12-21 08:17 UTC, cb2cd37fd9bd
   * - bootswitch
     - ff_cold
     - ff_cold: vgsmin 0.94453..0.95794, dzero -2.0895e-05..2.3965e-05, dpull 0.0050183..0.0051301, vgs_ratio 0.94453, ron_ohm 25.336, ron_var_pct 1.3279
     - bootswitch_vgs met: 0.944527 V/V (at least 0.9) at ff_cold; bootswitch_ron met: 25.3359 ohm (at most 60) at ff_cold; bootswitch_ron_var met: 1.32791 % (at most 5) at ff_cold
     - met
     - 2026-12-21 08:20 UTC, cb2cd37fd9bd
   * - clkgen
     - ff_cold
     - ff_cold: result 3.9879e-11..1.4119e-09, nonoverlap_min_ns 0.65598, nonoverlap_max_ns 0.6814, ph1e_lead_ns 0.38243, ph1e_lead_max_ns 0.3828, edge_ns 0.083311, hold_start_ns 1.4046
     - clkgen_nonoverlap_min met on the schematic: 0.655979 ns (at least 0.5) at ff_cold; clkgen_nonoverlap_max met on the schematic: 0.681396 ns (at most 1.5) at ff_cold; clkgen_ph1e_lead_min met on the schematic: 0.382431 ns (at least 0.3) at ff_cold; clkgen_ph1e_lead_max met on the schematic: 0.382799 ns (at most 0.6) at ff_cold; clkgen_edge met on the schematic: 0.0833113 ns (at most 0.2) at ff_cold
     - met
     - 2026-12-21 08:21 UTC, cb2cd37fd9bd
   * - ota_gain
     - ff_cold
     - ff_cold: gain_zero 4340.7, gain_up 3831, gain_down 3831, gain0_db 72.751, gain_swing_db 71.666, gain_level 3530.2..4340.7, cout_pf 0.36848
     - ota_gain0 met on the schematic: 72.7512 dB (at least 66) at ff_cold; ota_gain_swing met on the schematic: 71.6663 dB (at least 60) at ff_cold
     - met
     - 2026-12-21 08:23 UTC, cb2cd37fd9bd
   * - ota_loop
     - ff_cold
     - ff_cold: ugf 5.418e+07, ph_d -97.281, ugf_cm 1.3181e+07, ph_c -86.952, pm_diff_deg 82.719, ugf_mhz 54.181, pm_cm_deg 93.048
     - ota_pm_diff met on the schematic: 82.7189 deg (at least 60) at ff_cold; ota_pm_cm met on the schematic: 93.0484 deg (at least 45) at ff_cold
     - met
     - 2026-12-21 08:23 UTC, cb2cd37fd9bd
   * - ota_settle
     - ff_cold
     - ff_cold: v0 2.8989e-09, vs -0.39982, vf -0.39982, settle_error_uv 1.4, slew 4.8603e+07, v20 -0.39914, v30 -0.3998, slew_v_per_us 48.603, tau_ns 2.7476
     - ota_settle met on the schematic: 1.4 uV (at most 100) at ff_cold; ota_slew met on the schematic: 48.6028 V/us (at least 40) at ff_cold
     - met
     - 2026-12-21 08:23 UTC, cb2cd37fd9bd
   * - cmfb_settle
     - ff_cold
     - ff_cold: e 0.00035044..0.20786, cm_cycles 16, cm_error_mv 0.35044
     - cmfb_error met on the schematic: 0.350437 mV (at most 1) at ff_cold
     - met
     - 2026-12-21 08:23 UTC, cb2cd37fd9bd
   * - stress
     - ff_cold
     - ff_cold vdd=1.32: vmax_lv_v 1.3844, worst_case 4, devices_checked 147, fingers_checked 732, fingers_schematic 732, devices_schematic 143
     - stress met on the schematic: 1.38436 V (at most 1.45) at ff_cold vdd=1.32
     - met
     - 2026-12-21 08:24 UTC, cb2cd37fd9bd
   * - bootswitch
     - ss_hot_bcs
     - ss_hot_bcs: vgsmin 0.91776..0.93789, dzero -3.5634e-05..3.9013e-05, dpull 0.0089984..0.0094168, vgs_ratio 0.91776, ron_ohm 45.905, ron_var_pct 3.8044
     - bootswitch_vgs met: 0.917758 V/V (at least 0.9) at ss_hot_bcs; bootswitch_ron met: 45.9053 ohm (at most 60) at ss_hot_bcs; bootswitch_ron_var met: 3.80438 % (at most 5) at ss_hot_bcs
     - met
     - 2026-12-21 08:24 UTC, cb2cd37fd9bd
   * - clkgen
     - ss_hot_bcs
     - ss_hot_bcs: result 8.6866e-11..2.4639e-09, nonoverlap_min_ns 1.0886, nonoverlap_max_ns 1.1538, ph1e_lead_ns 0.37565, ph1e_lead_max_ns 0.37689, edge_ns 0.1758, hold_start_ns 2.4261
     - clkgen_nonoverlap_min met on the schematic: 1.08863 ns (at least 0.5) at ss_hot_bcs; clkgen_nonoverlap_max met on the schematic: 1.15379 ns (at most 1.5) at ss_hot_bcs; clkgen_ph1e_lead_min met on the schematic: 0.375653 ns (at least 0.3) at ss_hot_bcs; clkgen_ph1e_lead_max met on the schematic: 0.376887 ns (at most 0.6) at ss_hot_bcs; clkgen_edge met on the schematic: 0.175801 ns (at most 0.2) at ss_hot_bcs
     - met
     - 2026-12-21 08:25 UTC, cb2cd37fd9bd
   * - ota_gain
     - ss_hot_bcs
     - ss_hot_bcs: gain_zero 3096.6, gain_up 1229.8, gain_down 1229.8, gain0_db 69.818, gain_swing_db 61.797, gain_level 327.58..3096.6, cout_pf 0.38383
     - ota_gain0 met on the schematic: 69.8177 dB (at least 66) at ss_hot_bcs; ota_gain_swing met on the schematic: 61.797 dB (at least 60) at ss_hot_bcs
     - met
     - 2026-12-21 08:27 UTC, cb2cd37fd9bd
   * - ota_loop
     - ss_hot_bcs
     - ss_hot_bcs: ugf 3.9882e+07, ph_d -97.206, ugf_cm 7.5987e+06, ph_c -86.599, pm_diff_deg 82.794, ugf_mhz 39.882, pm_cm_deg 93.4
     - ota_pm_diff met on the schematic: 82.7943 deg (at least 60) at ss_hot_bcs; ota_pm_cm met on the schematic: 93.4005 deg (at least 45) at ss_hot_bcs
     - met
     - 2026-12-21 08:27 UTC, cb2cd37fd9bd
   * - ota_settle
     - ss_hot_bcs
     - ss_hot_bcs: v0 8.1377e-08, vs -0.3997, vf -0.39973, settle_error_uv 34.4, slew 4.425e+07, v20 -0.39558, v30 -0.39924, slew_v_per_us 44.25, tau_ns 4.6939
     - ota_settle met on the schematic: 34.4 uV (at most 100) at ss_hot_bcs; ota_slew met on the schematic: 44.2496 V/us (at least 40) at ss_hot_bcs
     - met
     - 2026-12-21 08:27 UTC, cb2cd37fd9bd
   * - cmfb_settle
     - ss_hot_bcs
     - ss_hot_bcs: e -0.000367..0.22054, cm_cycles 15, cm_error_mv 0.367
     - cmfb_error met on the schematic: 0.367002 mV (at most 1) at ss_hot_bcs
     - met
     - 2026-12-21 08:28 UTC, cb2cd37fd9bd
   * - stress
     - ss_hot_bcs
     - ss_hot_bcs vdd=1.32: vmax_lv_v 1.3812, worst_case 4, devices_checked 147, fingers_checked 732, fingers_schematic 732, devices_schematic 143
     - stress met on the schematic: 1.38124 V (at most 1.45) at ss_hot_bcs vdd=1.32
     - met
     - 2026-12-21 08:29 UTC, cb2cd37fd9bd
   * - bootswitch
     - ff_hot_wcs
     - ff_hot_wcs: vgsmin 0.94367..0.95654, dzero -3.1783e-05..3.4775e-05, dpull 0.006407..0.0065436, vgs_ratio 0.94367, ron_ohm 32.336, ron_var_pct 1.0871
     - bootswitch_vgs met: 0.943672 V/V (at least 0.9) at ff_hot_wcs; bootswitch_ron met: 32.336 ohm (at most 60) at ff_hot_wcs; bootswitch_ron_var met: 1.08711 % (at most 5) at ff_hot_wcs
     - met
     - 2026-12-21 08:30 UTC, cb2cd37fd9bd
   * - clkgen
     - ff_hot_wcs
     - ff_hot_wcs: result 4.6713e-11..1.5563e-09, nonoverlap_min_ns 0.70383, nonoverlap_max_ns 0.73192, ph1e_lead_ns 0.42883, ph1e_lead_max_ns 0.42911, edge_ns 0.097467, hold_start_ns 1.5472
     - clkgen_nonoverlap_min met on the schematic: 0.703825 ns (at least 0.5) at ff_hot_wcs; clkgen_nonoverlap_max met on the schematic: 0.731916 ns (at most 1.5) at ff_hot_wcs; clkgen_ph1e_lead_min met on the schematic: 0.428827 ns (at least 0.3) at ff_hot_wcs; clkgen_ph1e_lead_max met on the schematic: 0.429107 ns (at most 0.6) at ff_hot_wcs; clkgen_edge met on the schematic: 0.0974674 ns (at most 0.2) at ff_hot_wcs
     - met
     - 2026-12-21 08:31 UTC, cb2cd37fd9bd
   * - ota_gain
     - ff_hot_wcs
     - ff_hot_wcs: gain_zero 4139.3, gain_up 3548.8, gain_down 3548.8, gain0_db 72.339, gain_swing_db 71.002, gain_level 3021.7..4139.3, cout_pf 0.36763
     - ota_gain0 met on the schematic: 72.3386 dB (at least 66) at ff_hot_wcs; ota_gain_swing met on the schematic: 71.0017 dB (at least 60) at ff_hot_wcs
     - met
     - 2026-12-21 08:33 UTC, cb2cd37fd9bd
   * - ota_loop
     - ff_hot_wcs
     - ff_hot_wcs: ugf 4.1441e+07, ph_d -97.027, ugf_cm 9.3201e+06, ph_c -86.877, pm_diff_deg 82.973, ugf_mhz 41.441, pm_cm_deg 93.124
     - ota_pm_diff met on the schematic: 82.9731 deg (at least 60) at ff_hot_wcs; ota_pm_cm met on the schematic: 93.1235 deg (at least 45) at ff_hot_wcs
     - met
     - 2026-12-21 08:33 UTC, cb2cd37fd9bd
   * - ota_settle
     - ff_hot_wcs
     - ff_hot_wcs: v0 6.6338e-09, vs -0.3998, vf -0.39981, settle_error_uv 3.4, slew 4.6467e+07, v20 -0.39728, v30 -0.39964, slew_v_per_us 46.467, tau_ns 3.6899
     - ota_settle met on the schematic: 3.4 uV (at most 100) at ff_hot_wcs; ota_slew met on the schematic: 46.4673 V/us (at least 40) at ff_hot_wcs
     - met
     - 2026-12-21 08:33 UTC, cb2cd37fd9bd
   * - cmfb_settle
     - ff_hot_wcs
     - ff_hot_wcs: e -0.00010078..0.21369, cm_cycles 16, cm_error_mv 0.10078
     - cmfb_error met on the schematic: 0.100781 mV (at most 1) at ff_hot_wcs
     - met
     - 2026-12-21 08:33 UTC, cb2cd37fd9bd
   * - stress
     - ff_hot_wcs
     - ff_hot_wcs vdd=1.32: vmax_lv_v 1.3814, worst_case 2, devices_checked 147, fingers_checked 732, fingers_schematic 732, devices_schematic 143
     - stress met on the schematic: 1.38142 V (at most 1.45) at ff_hot_wcs vdd=1.32
     - met
     - 2026-12-21 08:34 UTC, cb2cd37fd9bd
