IF sampling
===========

A receiver often samples its IF above the first Nyquist zone. The IF row asks an SFDR of at least
66 dB for 0.8 Vppd at 137/64 of the sample rate (21.40625 MHz at 10 MS/s, the fifth Nyquist zone),
in a 64-point coherent record, at every corner, on the extracted sampling network. It is not yet
a row of signoff/gelhold.toml (see "Status" below).

The bench
---------

benches/sfdr_if.sp is the sfdr record with its tone moved to 137/64 of the sample rate. Both decks
take the whole SHA, the sine and the saved nodes from benches/include/tone.sp and keep their own
tran line. The record has 16 lead-in and 64 measured samples and is written to sfdr_if.raw.
``python3 -m gelhold.benchpost sfdr_if`` reads it at the alias in bin 9 (137 modulo 64). Every
harmonic folds with the alias, so harmonic k lands in bin 9k modulo 64, folded below 32: the
second in bin 18, the third in bin 27 and the fifth in bin 19. The track bandwidth attenuates the
tone (the first cut holds 0.387 V of the 0.4 V peak at ss and 0.398 V at ff_hot), and SFDR is taken
against the tone as held, so that loss does not count as distortion.

The post prints the same figures as the sfdr record's: sfdr_db, sndr_db, spur_bin, x_min_mv (the
lowest X level after the lead-in) and cm_drift_mv. Moving the sfdr deck's sine into the include
left its figures as they were: 85.048 dB at ss_hot and 105.58 dB at ff_hot, the worst and best of
the CI run of commit c84c3e3 (runs of 2026-12-21 at 20:27 UTC on commit 14ed273 and at 21:37 UTC
on commit f78dc24).

Cost
----

One run of ``signoff sim signoff/gelhold.toml sfdr_if --corner C --samples 0`` on the first cut,
three runs at once on an 8-CPU Intel Xeon Processor under KVM (lscpu), 2026-12-21 from 20:26 to
20:28 UTC (commit 14ed273):

.. list-table::
   :header-rows: 1

   * - Corner
     - Minutes
   * - tt
     - 0.71
   * - ss_cold
     - 0.73
   * - ss_hot
     - 0.70
   * - ff_hot
     - 0.93

The ff_hot run shared the machine with two sfdr runs. The attempts' runs took 0.64 to 1.00
minutes a corner, and the last four (21:30 to 21:33 UTC) 0.85 to 0.98 minutes, the machine being
shared with other work.

First cut
---------

The first cut (4 um X reset switches) misses the row at the slow corners. The worst spur is the
third harmonic at tt, ss_cold and ss_hot and the fifth at ff_hot. The cause is X's track swing
across the reset switch, whose Ron moves with X (doc/notes.rst, "IF record third harmonic from the
X reset switch"). Runs of 2026-12-21 from 20:26 to 20:28 UTC on commit 14ed273, whose circuits are
those of d18f2ca:

.. list-table::
   :header-rows: 1

   * - Corner
     - SFDR (dB)
     - Worst bin
     - Lowest X (mV)
     - Common-mode drift (mV)
   * - tt
     - 88.99
     - 27
     - 60.2
     - 0.012
   * - ss_cold
     - 62.99
     - 27
     - 43.6
     - 0.039
   * - ss_hot
     - 65.70
     - 27
     - 61.6
     - 0.015
   * - ff_hot
     - 106.43
     - 19
     - 46.9
     - 0.011

Attempts
--------

Each attempt widens the X reset switches in the schematic and in the drawing, and resizes the
PH1E driver and both RC delays of the phase generator so that the PH1E lead stays centred in its
window (design review, finding 19). Only sizes changed. After each one the drawn sampler passed
``make ringcheck`` and ``signoff run signoff/sampler.toml`` (DRC, LVS, area and the switch row),
and the rows that the change can move ran at the four corners, one ``signoff sim`` each. The
X reset figure is the model bench's reset_ohm, from the xreset deck.

Attempt 1: 16 um
~~~~~~~~~~~~~~~~

Commit 4504cd7. X reset switches 16/0.13 um in two fingers. PH1E driver twice the first cut
(XNED 4 um and XPED 8 um), its pre-driver 1.5 times (XNEC 1.5 um and XPEC 3 um), and both RC
delays 21 um of rppd (10.9 kohm). With the delays left at 19 um the shortest lead read 0.312 ns
at ff_hot (clkgen, 20:34 UTC), so they were lengthened. The drawn sampler is 56697 um2. Runs of
2026-12-21 from 20:35:49 to 20:52:02 UTC:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - IF record SFDR (dB), at least 66
     - 100.79
     - 93.16
     - 90.79
     - 107.71
   * - IF record worst bin
     - 19
     - 27
     - 27
     - 27
   * - IF record lowest X (mV)
     - 66.7
     - 72.9
     - 85.7
     - 50.5
   * - SFDR at 4.53 MHz (dB), at least 66
     - 106.75
     - 107.58
     - 88.69
     - 103.85
   * - sfdr record lowest X (mV), at least 0
     - 67.6
     - 79.2
     - 91.4
     - 50.8
   * - sfdr record common-mode drift (mV), at most 1
     - 0.017
     - 0.021
     - 0.002
     - 0.005
   * - non-overlap, shortest (ns), at least 0.5
     - 0.872
     - 1.363
     - 1.251
     - 0.640
   * - non-overlap, longest (ns), at most 1.5
     - 0.909
     - 1.442
     - 1.317
     - 0.665
   * - PH1E lead, shortest (ns), at least 0.3
     - 0.422
     - 0.557
     - 0.513
     - 0.342
   * - PH1E lead, longest (ns), at most 0.6
     - 0.423
     - 0.559
     - 0.514
     - 0.343
   * - slowest edge (ns), at most 0.2
     - 0.121
     - 0.158
     - 0.177
     - 0.097
   * - settle error (uV), at most 390
     - 2.77
     - 25.36
     - 50.92
     - 2.16
   * - settle common-mode drift (mV), at most 1
     - 0.048
     - 0.068
     - 0.033
     - 0.058
   * - stress at 1.32 V (V), at most 1.45
     - 1.3821
     - 1.3953
     - 1.3808
     - 1.3815
   * - start-up (cycles), at most 32
     - 15
     - 15
     - 17
     - 14
   * - model bench, transistor record (dB)
     - 105.51
     - 103.94
     - 88.05
     - 103.45
   * - model bench, model (dB)
     - 106.02
     - 94.83
     - 88.69
     - 108.18
   * - model_agreement gap (dB), at most 3
     - 0.51
     - 9.11
     - 0.64
     - 4.73
   * - X reset switch, small signal (ohm)
     - 64.5
     - 120.3
     - 123.0
     - 51.9

The IF row is met at every corner, 90.79 dB at worst (ss_hot), and so is every other row but the
model's agreement, which misses at ss_cold (9.11 dB) and ff_hot (4.73 dB).

Attempt 2: 6 um
~~~~~~~~~~~~~~~

Commit d9c0fd3. X reset switches 6/0.13 um in one finger. PH1E driver 1.5 times the first cut
(XNED 3 um and XPED 6 um), pre-driver as in the first cut, both RC delays 20 um (10.4 kohm). The
drawn sampler is 56081 um2. Runs of 2026-12-21 from 20:54:28 to 21:08:15 UTC:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - IF record SFDR (dB), at least 66
     - 103.94
     - 74.15
     - 76.50
     - 102.19
   * - IF record worst bin
     - 5
     - 27
     - 27
     - 27
   * - IF record lowest X (mV)
     - 62.7
     - 56.9
     - 71.9
     - 48.1
   * - SFDR at 4.53 MHz (dB), at least 66
     - 103.66
     - 100.38
     - 86.96
     - 105.82
   * - sfdr record lowest X (mV), at least 0
     - 66.0
     - 77.1
     - 89.3
     - 49.3
   * - sfdr record common-mode drift (mV), at most 1
     - 0.022
     - 0.025
     - 0.010
     - 0.008
   * - non-overlap, shortest (ns), at least 0.5
     - 0.856
     - 1.340
     - 1.230
     - 0.627
   * - non-overlap, longest (ns), at most 1.5
     - 0.894
     - 1.421
     - 1.299
     - 0.653
   * - PH1E lead, shortest (ns), at least 0.3
     - 0.419
     - 0.555
     - 0.514
     - 0.339
   * - PH1E lead, longest (ns), at most 0.6
     - 0.420
     - 0.557
     - 0.515
     - 0.339
   * - slowest edge (ns), at most 0.2
     - 0.120
     - 0.158
     - 0.177
     - 0.096
   * - settle error (uV), at most 390
     - 2.64
     - 24.72
     - 49.40
     - 2.07
   * - settle common-mode drift (mV), at most 1
     - 0.049
     - 0.069
     - 0.032
     - 0.058
   * - stress at 1.32 V (V), at most 1.45
     - 1.3826
     - 1.3950
     - 1.3807
     - 1.3815
   * - start-up (cycles), at most 32
     - 15
     - 15
     - 17
     - 14
   * - model bench, transistor record (dB)
     - 104.11
     - 104.03
     - 86.95
     - 105.15
   * - model bench, model (dB)
     - 104.59
     - 90.90
     - 88.09
     - 108.14
   * - model_agreement gap (dB), at most 3
     - 0.48
     - 13.13
     - 1.14
     - 2.99
   * - X reset switch, small signal (ohm)
     - 175.8
     - 333.8
     - 338.4
     - 140.1

The IF row is met at every corner, 74.15 dB at worst (ss_cold). The model's agreement misses at
ss_cold (13.13 dB) and meets the 3 dB row at ff_hot by 0.01 dB. ``python3 -m gelhold.ifcheck`` on
the ss_cold IF run (21:08 to 21:10 UTC, its Ron bins from the code of commit 16c0120) confirms the
mechanism: X swings 38.8 mV rms against
59.6 mV with 4 um, Ron moves from about 315 to 360 ohm over the swing, and X's third harmonic
falls from 718 to 214 ppm of the tone.

Attempt 3: 5 um
~~~~~~~~~~~~~~~

Commit ed7aa4b. X reset switches 5/0.13 um in one finger. PH1E driver 1.25 times the first cut
(XNED 2.5 um and XPED 5 um), pre-driver as in the first cut, both RC delays 19.5 um (10.2 kohm).
The drawn sampler is 55773 um2. Runs of 2026-12-21 from 21:10:08 to 21:28:50 UTC:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - IF record SFDR (dB), at least 66
     - 97.79
     - 68.92
     - 72.15
     - 106.26
   * - IF record worst bin
     - 27
     - 27
     - 27
     - 27
   * - IF record lowest X (mV)
     - 61.6
     - 51.4
     - 67.6
     - 47.6
   * - SFDR at 4.53 MHz (dB), at least 66
     - 102.72
     - 98.14
     - 85.98
     - 105.07
   * - sfdr record lowest X (mV), at least 0
     - 65.8
     - 76.6
     - 88.8
     - 49.2
   * - sfdr record common-mode drift (mV), at most 1
     - 0.023
     - 0.027
     - 0.014
     - 0.010
   * - non-overlap, shortest (ns), at least 0.5
     - 0.847
     - 1.328
     - 1.220
     - 0.620
   * - non-overlap, longest (ns), at most 1.5
     - 0.887
     - 1.410
     - 1.289
     - 0.646
   * - PH1E lead, shortest (ns), at least 0.3
     - 0.413
     - 0.547
     - 0.507
     - 0.335
   * - PH1E lead, longest (ns), at most 0.6
     - 0.414
     - 0.549
     - 0.508
     - 0.335
   * - slowest edge (ns), at most 0.2
     - 0.120
     - 0.158
     - 0.176
     - 0.096
   * - settle error (uV), at most 390
     - 2.62
     - 24.53
     - 49.04
     - 2.06
   * - settle common-mode drift (mV), at most 1
     - 0.049
     - 0.069
     - 0.031
     - 0.058
   * - stress at 1.32 V (V), at most 1.45
     - 1.3824
     - 1.3950
     - 1.3810
     - 1.3815
   * - start-up (cycles), at most 32
     - 15
     - 14
     - 17
     - 14
   * - model bench, transistor record (dB)
     - 103.52
     - 98.88
     - 86.26
     - 105.26
   * - model bench, model (dB)
     - 103.99
     - 89.91
     - 87.63
     - 108.12
   * - model_agreement gap (dB), at most 3
     - 0.47
     - 8.96
     - 1.37
     - 2.85
   * - X reset switch, small signal (ohm)
     - 214.9
     - 413.4
     - 416.8
     - 170.0

The IF row is met at every corner, 68.92 dB at worst (ss_cold). The model's agreement misses at
ss_cold (8.96 dB).

Why the model misses
~~~~~~~~~~~~~~~~~~~~

The same track term, at a fifth of the slope, sets the first cut's sfdr record at ss_cold:
91.90 dB against 100.93 dB for its frozen-input copy (doc/model.rst, "Frozen-input check").
Widening the reset switch lifts the transistors' record there to 98.88, 104.03 and 103.94 dB at
5, 6 and 16 um, where the hold sets it.
The model does not follow for two reasons:

- Its hold alone reads 96.39 to 96.49 dB at ss_cold in every attempt (the model binary run on
  each attempt's model_parameters.txt with the reset switch's cubic term set to zero), against
  the transistors' 98.88 to 104.03 dB. The frozen-input check of the first cut had already put
  the model's hold 4.43 dB below the transistors' there.
- Its reset switch term is fitted from one drive of the xreset deck and keeps a cubic term of
  -5.1e9, -4.3e9 and -1.7e9 V/A^3 at 5, 6 and 16 um, which pulls the model down to 89.91, 90.90 and
  94.83 dB. That term grows with the drive, which no cubic I-V does (doc/notes.rst, "X reset switch
  cubic from one drive").

With the cubic term set to zero, the 5 um attempt's model reads 96.49 dB, 2.39 dB from its
transistors. This is a check of the parameter and not a figure of the row: the model bench
measures the term, and a two-drive xreset fit would have to land first.

Status
------

None of the three attempts met every row, so the circuits and the drawing are back at the
first cut (commit 2094e89) and gelhold.toml holds no row on the IF record's SFDR. The row belongs
on the pending list with the figures above: 62.99 dB at ss_cold on the first cut, and 68.92 dB
with 5 um reset switches, with which the model's agreement reads 8.96 dB at ss_cold against its
3 dB.

The sfdr_if bench runs with every sign-off and prints its figures. Two own rows hold at every
corner, as for the sfdr record: the common-mode drift across the record at most 1 mV, and the
lowest X level at or above VSS. On the first cut they read 0.010 to 0.039 mV and 43.6 to 61.6 mV
(runs of 2026-12-21 from 21:30 to 21:33 UTC on commit 3c124cf, which added them, with the same SFDR
figures as above to the last digit).
