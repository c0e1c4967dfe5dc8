Accuracy of the dynamic benches
===============================

``make reltol`` (``python3 -m gelhold.accuracy``) reruns each dynamic bench once at tt, on the
extracted sampling network, with the configuration's numerics and with tighter ones, and compares
every figure it prints. The whole-SHA records bound their internal step at 0.5 ns and keep a
0.1 ns output step. The tighter runs use reltol 1e-5 instead of 1e-4 and no step bound of their
own, so the 0.1 ns output step bounds the internal step (method gear in both). A figure must
move less than 1 dB (figures in dB) or 10 %. This runs outside CI. The table below is the run of
2026-12-21 from 04:08 to 04:49 UTC on commit 00de941, copied from build/reltol.md. The phase
generator changed after it (commit bf46f18), and the run was not repeated.

The make target exits with a failure, because three figures are marked as moved:

- ``sfdr_db`` went from 102.88 dB to 101.86 dB and ``sndr_db`` from 100.77 dB to 101.79 dB.
  At tt both sit near 101 dB, where the 64-point record's floor is set by the simulator's own
  error, 36 dB above the 66 dB that the SFDR row asks.
- ``settle_vcm_m50_uv`` went from 1.50 uV to 1.32 uV, 12 %, at about 1/260 of the 390 uV that the
  settle row allows.

Every other figure moved by less than 1 %, the function row's ``held_error_uv`` by 0.3 %.

::

   | bench | figure | reltol 1e-4, step at most 0.5 ns | reltol 1e-5, step at most 0.1 ns | moved |
   |---|---|---|---|---|
   | function | held_error_uv | 1550.4 | 1545.3 | no |
   | function | cm_drift_mv | 0.0053061 | 0.005244 | no |
   | sfdr | sfdr_db | 102.88 | 101.86 | yes |
   | sfdr | sndr_db | 100.77 | 101.79 | yes |
   | sfdr | spur_bin | 23 | 23 | no |
   | sfdr | x_min_mv | 67.594 | 67.616 | no |
   | sfdr | cm_drift_mv | 0.018958 | 0.018779 | no |
   | settle | settle_vcm_uv | 2.1125 | 1.9014 | no |
   | settle | settle_vcm50_uv | 2.689 | 2.4541 | no |
   | settle | settle_vcm_m50_uv | 1.5018 | 1.3167 | yes |
   | settle | settle_error_uv | 2.689 | 2.4541 | no |
   | settle | cm_drift_mv | 0.048122 | 0.048561 | no |
   | startup | cmfb_end_v | 0.44435 | 0.44435 | no |
   | startup | boost_top | 1.8772 | 1.8772 | no |
   | startup | boost_in | 0.75 | 0.75 | no |
   | startup | supply_end | 1.2 | 1.2 | no |
   | startup | boost_ratio | 0.93929 | 0.9393 | no |
   | startup | startup_cycles | 15 | 15 | no |
   | startup | final_error_mv | 0.099599 | 0.099562 | no |
   | startup | final_cm_error_mv | 1.4123 | 1.4053 | no |
   | offset | offset_mv | 0.0001117 | 0.00011179 | no |
   | offset | cm_offset_mv | 1.2008 | 1.1941 | no |
   | offset | cm_drift_mv | 0.058222 | 0.05822 | no |
   | power | power_mw | 0.59374 | 0.59373 | no |

Record lengths
--------------

The records of the whole SHA start in track from the levels of the startup bench and run a
lead-in before their counted holds. After the OTA, CMFB and switches were scaled by 1.375, the
lead-ins and record lengths were cut to what the runs below show is enough ("Record starts and
lead-in after the 1.375 scaling" in the design notes). The own rows ``*_cm_drift`` must stay at
1 mV or less, so the runs were made at ss_hot and ss_cold, where the drift is largest.

Every run is ``signoff sim signoff/gelhold.toml BENCH --corner CORNER --samples 0`` (the offset
runs with ``--samples 2``), on 2026-12-21, with the drawn sampling network of this branch, whose
drawing predates the 1.375 scaling of the schematics. The runs before the cuts used commit
aea8b0c, and those after used the changed decks. The machine was shared, so the wall times of
identical decks differed by up to 70 %. The number of time steps in each run's log is therefore
given instead. The CI saving is the bench's simulation minutes in the clean-clone CI run of
2026-12-21 at 08:37 UTC, scaled by the share of simulated time removed. Each run also has a
fixed cost (reading the netlist, the operating point) that the cuts do not touch. The offset
runs' processor time fell by 12 % where their time steps fell by 24 % (256 s against 225 s for
three records), so the offset saving is scaled by the processor time instead. The power run's
fell by 34 % against 38 % (193 s against 127 s). The savings are estimates, since no clean-clone
CI run was made after the cuts.

.. list-table::
   :header-rows: 1

   * - Cut
     - Run, corner (UTC before, after)
     - Before
     - After
     - Time steps
     - CI saving
   * - sfdr lead-in 16 to 8 cycles (7.2 us)
     - sfdr, ss_hot (12:56, 13:20)
     - 84.174 dB, drift 0.027 mV
     - 84.307 dB, drift 0.039 mV
     - 41310, 37140
     - 9.0 min, and 3.0 min in the model bench
   * -
     - sfdr, ss_cold (12:56, 13:23)
     - 88.836 dB, drift 0.023 mV
     - 89.384 dB, drift 0.140 mV
     - 43363, 38972
     -
   * - function lead-in 16 to 4 cycles (2.0 us)
     - function, ss_hot (13:15, 13:40)
     - 2987.5 uV, drift 0.009 mV
     - 2987.9 uV, drift 0.148 mV
     - 16140, 10036
     - 4.5 min
   * -
     - function, ss_cold (13:29, 13:40)
     - 2943.2 uV, drift 0.001 mV
     - 2943.0 uV, drift 0.064 mV
     - 16911, 10510
     -
   * - settle lead-in 16 to 6 cycles (1.9 us a case)
     - settle, ss_hot (13:15, 13:40)
     - 37.420 uV, drift 0.050 mV
     - 37.410 uV, drift 0.215 mV
     - 44208, 27780
     - 10.7 min
   * -
     - settle, ss_cold (13:15, 13:42)
     - 18.732 uV, drift 0.097 mV
     - 18.731 uV, drift 0.169 mV
     - 46257, 29051
     -
   * - power lead-in 16 to 4 cycles (2.0 us)
     - power, tt (13:32, 13:33)
     - 0.7794 mW
     - 0.7794 mW
     - 17034, 10559
     - 1.1 min
   * - offset lead-in 14 to 10 cycles (1.3 us)
     - offset, tt and samples 1 and 2 (13:36, 14:00)
     - offset -1.0318 and -0.0553 mV, cm_offset 0.643, 4.636 and 4.468 mV, drift 0.076 mV at most
     - offset -1.0318 and -0.0552 mV, cm_offset 0.746, 4.500 and 4.556 mV, drift 0.035 mV at most
     - 8661, 6595 (tt)
     - 6.4 min
   * - startup record 4.1 to 3.6 us
     - startup, tt / ss_cold / ss_hot / ff_hot (12:56 to 13:05, 13:42 to 13:48)
     - 16 / 16 / 20 / 16 cycles
     - 16 / 16 / 20 / 16 cycles
     - 20800, 18157 (tt)
     - 1.6 min
   * - lv_turnoff_cascode fault on the bootswitch bench at 1.32 V
     - bootswitch with ``--at vdd=1.32`` on a copy with the slip made by hand, tt / ss_cold /
       ss_hot / ff_hot (14:03 to 14:06)
     - the whole stress bench at four corners
     - 2.203 / 2.212 / 2.208 / 2.193 V, so the row fails, in 44 to 48 s of processor time a corner
     -
     - about 33 min, and about 8 min of wall time
   * - new row bootswitch_stress
     - bootswitch, tt / ss_cold / ss_hot / ff_hot at 1.32 V (13:04, 13:51 to 13:53)
     -
     - 1.3392 / 1.3444 / 1.3407 / 1.3347 V
     - 20827 (tt)
     - 3.0 min more

The fault's patch no longer applies on this branch, because the 1.375 scaling changed the lines
that it edits, so ``signoff run --only faults`` stops at the patch (14:02 UTC). The fault run above
makes the same change to the layout script and the bootswitch schematic in a copy, builds the
layout and runs the bench with the row's 1.32 V.

The sfdr record is the sensitive one. From the fitted start its SNDR reaches its final level from
about the sixth cycle at both slow corners, and with the counted holds starting at cycle 6 instead
of 8 the same run at ss_cold reads 90.01 dB instead of 89.38 dB. Both moves stay below the 1 dB
that the reltol comparison above allows. The other figures moved by 0.1 % or less. The drift rows
keep a margin of at least 4.6 times at both slow corners. After the cuts the drift also reads 0.045
and 0.143 mV (function), 0.130 and 0.180 mV (settle) and 0.089 and 0.078 mV (sfdr) at tt and
ff_hot, with sfdr figures of 99.87 dB and 106.76 dB (runs from 14:10 to 14:17 UTC). The model
bench's sfdr record is the same deck and follows it. Together the cuts remove about 33 minutes of
simulation from the rows and about 33 minutes from the faults. At the CI run's 8 cores that is
about 4 minutes of the rows and about 8 minutes of the fault's wall time, which would bring the
43 min 56 s of that run to about 32 minutes.
