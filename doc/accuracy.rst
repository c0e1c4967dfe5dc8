Accuracy of the dynamic benches
===============================

``make reltol`` (``python3 -m gelhold.accuracy``) runs outside CI, three simulations at once, each
with one ngspice thread, on the extracted sampling network. It does two things:

- the accuracy ladder of the sine record (the sfdr bench, benches/sfdr.sp) at tt, ss_cold, ss_hot
  and ff_hot, below;
- the other dynamic benches (function, settle, startup, offset and power) at tt on the ladder's
  rungs 0 and 1, comparing every figure they print. A figure must move less than 1 dB (figures
  in dB) or 10 %. This is the comparison that ``make reltol`` made before the ladder, folded into
  it: its tighter side was reltol 1e-5 with no step bound of the deck's own, so that the 0.1 ns
  output step bounded the internal step, which is rung 1 with its 0.1 ns bound written out. The
  sfdr record left this comparison for the ladder.

Each rung gets a configuration in build/accuracy/rungN/ with its [spice] options, and copies of
the decks with the rung's step bound on their tran lines (``tran 0.1n STOP 0 BOUND``). Each run
keeps its folder: build/accuracy/CORNER_rungN for the ladder, BENCH_tt_rungN for the others, with
the output of ``signoff sim`` in accuracy.log. The tables go to build/reltol.md. The make target
fails when a run fails, when a corner has no converged rung, or when a figure of the other benches
moved.

The accuracy ladder of the sine record
--------------------------------------

A 64-point record's spurs above 100 dB are microvolts (the tone is 0.4 V, so -110 dBc is 1.3 uV),
and ngspice solves each node only to about vntol, 1 uV by default, whatever reltol is. One tighter
setting against the CI numerics cannot tell whether a figure has settled, so the sfdr record runs
on five rungs, method gear throughout:

===== ========================================================
rung  numerics
===== ========================================================
0     the configuration's: reltol 1e-4, the deck's 0.5 ns step bound
1     reltol 1e-5, step bound 0.1 ns
2     reltol 1e-6, step bound 0.05 ns
3     reltol 1e-6, step bound 0.05 ns, vntol 1e-8
4     reltol 1e-7, step bound 0.02 ns, vntol 1e-9
===== ========================================================

abstol and chgtol keep their defaults: tightening abstol to 1e-14 with chgtol 1e-16 stops the run
(timestep too small on the supply's branch). trtol keeps its default of 7 on every rung: every
corner has a converged rung without it.

A rung counts as converged when it and the next tighter rung give the same SFDR (worst spur)
within 1 dB, and both SFDRs lie at least 10 dB above the spectrum of their difference, the two
64-point records subtracted sample by sample, outside DC and the tone's bin (difference floor, in
dB against the tighter record's tone). The top rung has nothing to compare with and is never
converged. The spectra are those of gelhold/spectrum.py (``analyse``, and
``difference_floor_dbc`` for the difference) on the held samples that gelhold/benchpost.py reads
from each run's sfdr.raw (``sfdr_samples``), and the SFDR from sfdr.raw must agree with the one
that ``signoff sim`` printed to within 0.01 dB.

Run of 2026-12-21 from 18:23 to 19:11 UTC on commit e16ba64, copied from build/reltol.md. That
commit carries the quiet design of commit 5329974, which is held back, so the ladder and the
table of the other benches below describe that design. The ladder was not run on the circuits of
record. The model bench runs its transistor records on rung 2 at every corner, the first rung
that converged at every corner of the quiet design (doc/model.rst). The machine: Intel(R) Xeon(R) Processor (family 6, model 207) under KVM, 8 CPUs, one thread per core,
23 GB (lscpu, free). Other sessions' simulations shared it: the load average stood near 8. Minutes
are the wall time of each ``signoff sim``. The top rungs started first, and the run took 48
minutes in all, the other benches' ten runs included.

tt
~~

==== ======================================= ======= ========= ================ ========= =======
rung settings                                SFDR dB worst bin difference floor converged minutes
                                                               dBc
==== ======================================= ======= ========= ================ ========= =======
0    reltol 1e-4, step 0.5 ns                103.81  23        -115.32          yes       1.7
1    reltol 1e-5, step 0.1 ns                104.20  23        -127.83          yes       5.2
2    reltol 1e-6, step 0.05 ns               104.50  23        -155.03          yes       9.5
3    reltol 1e-6, step 0.05 ns, vntol 1e-8   104.49  23        -147.74          yes       4.6
4    reltol 1e-7, step 0.02 ns, vntol 1e-9   104.50  23        \-               top rung  8.5
==== ======================================= ======= ========= ================ ========= =======

ss_cold
~~~~~~~

==== ======================================= ======= ========= ================ ========= =======
rung settings                                SFDR dB worst bin difference floor converged minutes
                                                               dBc
==== ======================================= ======= ========= ================ ========= =======
0    reltol 1e-4, step 0.5 ns                106.42  5         -108.63          no        1.7
1    reltol 1e-5, step 0.1 ns                107.17  17        -120.97          no        5.4
2    reltol 1e-6, step 0.05 ns               108.95  17        -147.18          yes       10.3
3    reltol 1e-6, step 0.05 ns, vntol 1e-8   108.90  17        -141.93          yes       4.8
4    reltol 1e-7, step 0.02 ns, vntol 1e-9   108.93  17        \-               top rung  8.7
==== ======================================= ======= ========= ================ ========= =======

ss_hot
~~~~~~

==== ======================================= ======= ========= ================ ========= =======
rung settings                                SFDR dB worst bin difference floor converged minutes
                                                               dBc
==== ======================================= ======= ========= ================ ========= =======
0    reltol 1e-4, step 0.5 ns                88.54   23        -106.26          yes       1.9
1    reltol 1e-5, step 0.1 ns                88.68   23        -123.25          yes       3.9
2    reltol 1e-6, step 0.05 ns               88.78   23        -145.42          yes       10.0
3    reltol 1e-6, step 0.05 ns, vntol 1e-8   88.79   23        -147.43          yes       4.4
4    reltol 1e-7, step 0.02 ns, vntol 1e-9   88.79   23        \-               top rung  8.3
==== ======================================= ======= ========= ================ ========= =======

ff_hot
~~~~~~

==== ======================================= ======= ========= ================ ========= =======
rung settings                                SFDR dB worst bin difference floor converged minutes
                                                               dBc
==== ======================================= ======= ========= ================ ========= =======
0    reltol 1e-4, step 0.5 ns                103.90  23        -122.65          yes       2.0
1    reltol 1e-5, step 0.1 ns                103.28  23        -143.73          yes       3.8
2    reltol 1e-6, step 0.05 ns               103.28  23        -164.58          yes       21.5
3    reltol 1e-6, step 0.05 ns, vntol 1e-8   103.28  23        -164.83          yes       4.3
4    reltol 1e-7, step 0.02 ns, vntol 1e-9   103.29  23        \-               top rung  9.0
==== ======================================= ======= ========= ================ ========= =======

The first converged rung is rung 0, the CI numerics, at tt, ss_hot and ff_hot, and rung 2
(reltol 1e-6, 0.05 ns) at ss_cold:

- At ss_cold the CI record reads 106.42 dB with its worst bin at 5, a noise bin, and the
  difference between rungs 0 and 1 sits at -108.63 dBc, only 1.5 to 2.2 dB under their spurs: the CI figure is
  the simulator's error there, 2.5 dB below the 108.90 to 108.95 dB of rungs 2 to 4, on the
  pessimistic side. Rungs 1 and 2 differ by 1.78 dB. From rung 2 on the worst bin is 17 and the
  figure moves by 0.05 dB at most.
- At tt rung 0 passes the rule with 1.1 dB to spare on the floor (-115.32 dBc against a worst
  spur of -104.20 dBc at rung 1), and its 103.81 dB lies 0.69 dB below the upper rungs' 104.50 dB.
- At ss_hot, the lowest SFDR of the four, every rung gives 88.54 to 88.79 dB with the difference
  17 dB or more below the spur; at ff_hot the CI figure is 0.62 dB above the upper rungs' 103.28
  to 103.29 dB, the only corner where it errs on the optimistic side.
- vntol is not what limits these records: adding vntol 1e-8 to rung 2 moves no SFDR by more
  than 0.05 dB, and the difference between rungs 2 and 3 lies 145 to 165 dB below the tone
  (2 to 22 nV). The large steps are those of reltol and the step bound, from rung 0 to 1
  and, at ss_cold, from 1 to 2.

Every SFDR agrees to 0.01 dB with the earlier single runs of the quiet design: at ss_cold 106.42,
107.17, 108.95, 108.90 and 108.93 dB up the ladder, and on rung 2 tt 104.50, ss_hot 88.78 and
ff_hot 103.28 dB.

Rungs 2 and 3 took the same number of time points at each corner (246156 against 246154 at tt),
yet rung 2 took 9.5 to 21.5 minutes of wall time against 4.3 to 4.8. Rung 2 ran while the
machine was most loaded. Rerun side by side at tt after the ladder (19:15 to 19:20 UTC), rung 2
took 4.47 min of wall time and 4.46 min of processor time, rung 3 4.44 and 4.43 min, and the
figures came out the same (104.50 and 104.49 dB). A CI record took 1.7 to 2.0 minutes in the
ladder (47 s alone at tt just before it), a rung 2 or 3 record takes about 4.5 minutes, and a
top-rung record took 8.3 to 9.0.

Cost of the converged records in CI
-----------------------------------

The model bench runs its transistor record on rung 2 (reltol 1e-6, 0.05 ns) at every corner, the
first rung that converged at every corner of the quiet design. In the clean-clone CI run of
2026-12-21 at 19:26 UTC (commit c84c3e3, Intel Xeon Processor under KVM, 8 CPUs, one thread per
core) these records took 248, 252, 247 and 228 s at tt, ss_cold, ss_hot and ff_hot, against 54,
58, 54 and 52 s for the same 8 us record at CI numerics in that run's sfdr bench, so about 4.5
times. They ran side by side with the other benches, and the whole run took 497 s.

The other dynamic benches at tt
-------------------------------

Same run (rung 0: reltol 1e-4 and the decks' 0.5 ns bound; rung 1: reltol 1e-5 and 0.1 ns). No
figure moved: the largest moves are ``settle_vcm_m50_uv`` by 3.9 % (0.66 uV to 0.69 uV, against
the 390 uV that the settle row allows) and ``settle_vcm_uv`` by 1.4 %; ``held_error_uv`` moved by
0.35 %. The ten runs took 9.8 minutes in all. This replaces the table of 2026-12-21 04:08 to 04:49
UTC (commit 00de941), which came before the phase generator's change and the quiet design.

::

   | bench | figure | rung 0: reltol 1e-4, step 0.5 ns | rung 1: reltol 1e-5, step 0.1 ns | moved |
   |---|---|---|---|---|
   | function | held_error_uv | 631.45 | 629.25 | no |
   | function | cm_drift_mv | 0.21943 | 0.22107 | no |
   | settle | settle_vcm_uv | 1.4925 | 1.5139 | no |
   | settle | settle_vcm50_uv | 2.3097 | 2.3277 | no |
   | settle | settle_vcm_m50_uv | 0.6622 | 0.6889 | no |
   | settle | settle_error_uv | 2.3097 | 2.3277 | no |
   | settle | cm_drift_mv | 0.18961 | 0.19088 | no |
   | startup | cmfb_end_v | 0.44377 | 0.44376 | no |
   | startup | boost_top | 1.879 | 1.879 | no |
   | startup | boost_in | 0.75 | 0.75 | no |
   | startup | supply_end | 1.2 | 1.2 | no |
   | startup | boost_ratio | 0.94085 | 0.94085 | no |
   | startup | startup_cycles | 16 | 16 | no |
   | startup | final_error_mv | 0.10043 | 0.10037 | no |
   | startup | final_cm_error_mv | 1.4157 | 1.4152 | no |
   | offset | offset_mv | 0.00016263 | 0.00016308 | no |
   | offset | cm_offset_mv | 1.4466 | 1.4456 | no |
   | offset | cm_drift_mv | 0.012498 | 0.012585 | no |
   | power | power_mw | 0.78945 | 0.78943 | no |

Cuts in the CI run
------------------

The lv_turnoff_cascode fault no longer reruns the stress bench at four corners, which took about
9 minutes of the clean-clone CI run with half the cores idle. It is judged by the bootswitch
bench's terminal-stress row at 1.32 V, under a minute of processor time a corner (design notes,
"Terminal stress of the sampling network in the bootswitch bench"). The startup record is 3.6 us
instead of 4.1 us, about 1.6 minutes of simulation over the four corners, and its figures are the
same. Shorter lead-ins, with a record start fitted over supply and temperature, were measured on
the scaled design and go with it (design notes, "Scaled design held back by the model's
agreement"). The ladder and the comparison above ran after these cuts.
