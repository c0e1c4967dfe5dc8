Real-number model
=================

model/gelhold.sv is a real-valued SystemVerilog model of the sample-and-hold that Verilator
builds. It computes one held sample per clock from a parameter set that the bench measures on
the transistors. The testbench (model/gelhold_tb.sv) reads the parameter file, runs one coherent
record and writes the held samples. ``make model`` builds build/model/gelhold_model, and
gelhold/model.py writes parameter files, runs the binary and reads back the record.

Equations
---------

Each side's input is ``vcm +- (amplitude/2) sin(2 pi k fs t / N)``, and sample n is taken at
``t = n/fs``. For every sample the model goes through four steps.

- Track. The sampling capacitor's current i runs from the source through ``Rs + Ron(vin)`` onto
  the A plate and leaves X through the reset switch, which lifts X by ``f(i) = R0 i + r3 i^3``.
  The voltage c across Cs follows ``dc/dt = i/Cs`` with ``vin - c = (Rs + Ron + R0) i + r3 i^3``
  over the track window that ends at the sampling instant, in ``track_steps`` sub-steps. Each
  sub-step takes the input as a straight line and Ron at its middle, and uses the exact
  exponential solution, so a ramp is tracked without discretisation error. The cubic drop takes
  the current that the input's slope draws through Cs, which the tracked current reaches within
  a few time constants. The track starts from ``vcm +- vout/2`` of the previous hold, and the
  first sample of a record starts from vcm.
- Sample. When PH1E opens, X keeps the charge of Cs and of its own capacitance, so each side
  holds ``c - (1/beta - 1) f(i)``. ``vs`` is the difference of the sides, plus a Gaussian draw of
  ``sampled_noise_vrms`` when noise is on.
- Static hold error. The target vt solves ``vt + G(vt)/beta = vs``, where G(v) is the integral
  of 1/A from 0 to v. G is integrated exactly on the linear pieces of the gain table, and the
  equation is solved by bracketed Newton iteration to 10 fV.
- Slewing and settling. The output starts from 0 and moves towards vt for ``hold_time_s``. With
  ``v_lin = SR tau``, a step up to v_lin settles linearly and leaves ``vt exp(-T/tau)``. A larger
  step slews for ``(|vt| - v_lin)/SR`` first. When that takes the whole hold the error is
  ``|vt| - SR T``, otherwise ``v_lin exp(-(T - t_slew)/tau)``, with the sign of vt. A Gaussian
  draw of ``hold_noise_vrms`` is added to the held output when noise is on.

With ``frozen`` set, each track sees the input's value at its own sampling instant as a still
level, so the track adds nothing that the input's motion causes and the record shows the hold
alone. ``make frozencheck`` compares this record with the transistors' frozen-input record.

Both tables are interpolated linearly and held flat outside their levels. The random draws come
from a 64-bit xorshift generator seeded through splitmix64 and turned into Gaussian values by
Box-Muller, four draws per sample whether or not noise is on. The same seed gives the same record
to the last bit, with Verilator 5.032 and 5.046 alike.

Parameters from the transistors
-------------------------------

The model bench (``python3 -m gelhold.modelbench``, bench ``model`` in signoff/gelhold.toml)
runs at every corner of CI. It writes the block decks and the sfdr deck behind the corner's
header and netlist (the drawn sampling network extracted, the other blocks as schematics), runs
them with one ngspice thread each, the sfdr record beside the block decks, and fills the
parameter file from what they print. Names inside the drawn network are written as its
extraction spells them (``xsamp.xbip.gate`` becomes ``xsamp.xbip_gate``), and a name the
extraction lacks stops the bench.

.. list-table::
   :header-rows: 1

   * - parameter
     - bench
     - how
   * - ``ron_level_v``, ``ron_ohm``
     - bootswitch
     - 200 uA pull on the A node at seven input levels from 0.34 to 0.91 V
   * - ``reset_ohm``, ``reset_cubic_v_per_a3``
     - xreset
     - a 16 uA sine current at 7/16 of fs into XP and out of XN in track, read at 16 instants
       and fitted to ``R0 i + r3 i^3`` with a lag term and a slow drift
   * - ``gain_level_v``, ``gain``
     - ota_gain
     - incremental DC gain at 21 differential output levels from -0.5 to 0.5 V
   * - ``slew_v_per_s``, ``tau_s``
     - ota_settle
     - steepest slope of the 0.4 V step, and the time constant from the error 20 and 30 ns
       after it
   * - ``cs_f``, ``beta``, ``sampled_noise_vrms``, ``hold_noise_vrms``
     - noise
     - Cs and beta from the AC excitations of the hold loop, 2kT/(beta Cs), and the .noise
       estimate of the hold phase, at the corner's temperature
   * - ``hold_time_s``
     - clkgen
     - from the hold start (CLK falling to each flip switch's gate 0.3 V above its output,
       ``hold_start_ns``) to the reading 0.5 ns before CLK rises
   * - ``source_ohm``
     - sfdr
     - the 50 ohm source of each input

The track window is 48 ns before the sampling instant, more than 25 time constants of the
track path (source, switch and reset switch into Cs) at every corner. The 64-point model record
runs with its noise off, because ngspice's devices are silent in a transient, and the 4096-point record runs
with its noise on (seed 4096) for the SNR. The bench prints ``sfdr_gap_db``, the distance between
the model's SFDR and the transistors' on the same 64-point record, ``snr_db``,
``sfdr_if_db_model`` (below, "Undersampled tones"), and every parameter with the bench it came
from, and keeps both parameter files in its run folder.

Parameter file
--------------

The file is plain text with one parameter a line, the name followed by its numbers. A ``#``
starts a comment, and blank lines are ignored. Every name must appear exactly once. Units are SI.

.. list-table::
   :header-rows: 1

   * - name
     - numbers
     - meaning
     - allowed
   * - ``sample_rate_hz``
     - 1
     - sample rate fs
     - above 0
   * - ``record_length``
     - 1
     - samples in the record, N
     - whole, at least 4
   * - ``tone_bin``
     - 1
     - tone bin k
     - whole, at least 1, not folding onto 0 or N/2
   * - ``amplitude_v``
     - 1
     - differential peak of the input
     - at least 0
   * - ``common_mode_v``
     - 1
     - input common mode
     - at least 0
   * - ``track_time_s``
     - 1
     - track window
     - above 0
   * - ``track_steps``
     - 1
     - sub-steps of the track window
     - whole, 1 to 1000000
   * - ``cs_f``
     - 1
     - sampling capacitance per side
     - above 0
   * - ``source_ohm``
     - 1
     - resistance of the driving source, per side
     - at least 0
   * - ``reset_ohm``
     - 1
     - small-signal resistance R0 of the X reset switch
     - at least 0
   * - ``reset_cubic_v_per_a3``
     - 1
     - cubic term r3 of the X reset switch, V/A^3
     - any
   * - ``ron_level_v``
     - 1 to 256
     - switch input levels, single-ended
     - strictly rising
   * - ``ron_ohm``
     - as ``ron_level_v``
     - switch resistance at each level
     - above 0
   * - ``beta``
     - 1
     - feedback factor in hold
     - above 0, at most 1
   * - ``gain_level_v``
     - 1 to 256
     - differential output levels
     - strictly rising
   * - ``gain``
     - as ``gain_level_v``
     - incremental DC gain at each level, V/V
     - above 0
   * - ``slew_v_per_s``
     - 1
     - differential slew rate
     - above 0
   * - ``tau_s``
     - 1
     - linear settling time constant
     - above 0
   * - ``hold_time_s``
     - 1
     - hold window
     - above 0
   * - ``sampled_noise_vrms``
     - 1
     - sampled (kT/C) noise, differential
     - at least 0
   * - ``hold_noise_vrms``
     - 1
     - hold-phase noise at the output, differential
     - at least 0
   * - ``noise``
     - 1
     - noise draws off or on
     - 0 or 1
   * - ``frozen``
     - 1
     - input held at each sampling instant's level
     - 0 or 1
   * - ``seed``
     - 1
     - seed of the random draws
     - whole, 0 to 2^53 - 1

``track_time_s`` and ``hold_time_s`` together must fit in one sample period. A number is an
optional sign, digits with an optional decimal point, and an optional exponent (``2.7e-12``).
model/typical.params holds typical design figures at tt for trying the model out. It is not a
measured set.

A missing file, an unknown or repeated name, a missing name, a wrong count, a string that is not
a number, or a value outside the table above stops the binary with a non-zero exit and a message
that names the file and line. gelhold.model checks the same rules before a run and raises
ValueError.

Running
-------

The binary takes ``+params=FILE`` and ``+out=FILE``, and optionally ``+sampled=FILE`` for the
sampled values. Each output file holds one sample a line in full precision.

.. list-table::
   :header-rows: 1

   * - gelhold.model
     - returns
   * - ``check_parameters(parameters)``
     - checked copy of the dict, tables as tuples
   * - ``write_parameters(parameters, path)``
     - path of the written file
   * - ``read_parameters(path)``
     - checked dict
   * - ``parameter_text(parameters, check=True)``
     - text of a parameter file
   * - ``build()``
     - path of the binary, after ``make model``
   * - ``run(parameters, binary=None, include_sampled=False)``
     - held samples in V (and the sampled values)
   * - ``figures(samples, parameters)``
     - ``gelhold.spectrum.Spectrum`` of the record
   * - ``sfdr_snr(parameters, binary=None)``
     - SFDR and SNR in dB of one run
   * - ``coherent_bin(tone_bin, record_length, length)``
     - tone bin of another record length, in the same Nyquist zone

``run`` raises ModelError when the binary exits non-zero, leaves no record or a record of the
wrong length. From the command line::

   python3 -m gelhold.model model/typical.params --length 4096 --noise

prints ``sfdr_db = X`` and ``snr_db = Y``. With ``--length`` the tone moves to the coherent bin
nearest its frequency (bin 1857 of 4096 for bin 29 of 64) unless ``--tone-bin`` is given.
``--seed`` and ``--no-noise`` override the file, and ``--binary`` skips the build.

A 64-point record of model/typical.params runs in about 10 ms and a 4096-point record in about
0.23 s (a clean clone of commit 7704c14, 2026-12-21 at 09:27 UTC, where ``make model`` took 26 s).

Undersampled tones
------------------

A tone bin may lie above N/2, which puts the tone in a higher Nyquist zone (bin 137 of 64 is
21.41 MHz at 10 MS/s, in the fifth zone). The samples then take the phases of the alias bin, the
bin between 1 and N/2 into which k folds (bin 9 for bin 137), while the track sees the input at
its own frequency. The track's bandwidth and its slope-driven terms therefore act at 21.41 MHz.
gelhold.spectrum reads such a record at the alias bin, and its harmonics fold the same way (the
third harmonic of bin 137 lands in bin 27). A bin that folds onto DC or onto N/2 leaves no tone
that a real record can resolve, so the testbench, gelhold.model and gelhold.spectrum refuse it.

The track's bandwidth lowers the tone, which is not counted as distortion. With a linear track,
SFDR at bin 137 differs from that at the alias bin only by twice the track's loss in dB, because
the hold's third harmonic follows the cube of the sampled amplitude. tests/test_model.py checks
this against the closed form with a 0.87 dB loss.

Each sub-step of the track is exact for a ramp, and the current that the reset switch carries at
the sampling instant is the derivative of the last sub-step's solution, so the error falls with
the square of the step. Against 65536 steps, the bench's 256 steps give the following on the tt
parameters of the model bench run of 2026-12-21 from 20:31 to 20:36 UTC (commit d67198e):

.. list-table::
   :header-rows: 1

   * - Tone
     - Largest error of a sampled value (uV)
     - Below the peak (dB)
     - SFDR shift (dB)
   * - 4.53 MHz (bin 29)
     - 1.06
     - 111.6
     - 0.002
   * - 21.41 MHz (bin 137)
     - 23.5
     - 84.6
     - 0.010
   * - 24.84 MHz (bin 159)
     - 31.6
     - 82.0
     - 0.013
   * - 25.00 MHz (bin 10239 of 4096)
     - 32.0
     - 81.9
     - 0.013

The error sits almost wholly in the tone's own bin, since the spurs of the difference are 113 to
118 dB below the tone at 21.41 and 25 MHz, so it is a gain and phase error of the track rather
than distortion. 25 MHz itself is 5/2 of fs, which folds onto N/2 for any record length, so the
last row is at 24.998 MHz. The SFDR plot (``make plots``) sweeps the odd bins up to 159 and
marks the transistors' figures from the sfdr bench (bin 29) and the sfdr_if bench (bin 137). A run
folder without either bench stops the plot with an error naming the missing folder, before any
model run.

The model bench prints ``sfdr_if_db_model``, the model's SFDR at bin 137 on the corner's own
parameters, from a 64-point record with the noise off. The model bench runs no transistor record at
this frequency (the sfdr_if bench does). The model bench runs at tt (above) and ss_cold read as
follows, where the column with the reset cubic off is the model on the same parameters with r3 set
to zero:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bin 29 (dB)
     - Bin 137 (dB)
     - Bin 137, reset cubic off (dB)
     - r3 (V/A^3)
     - IF current peak (uA)
   * - tt
     - 103.13
     - 66.11
     - 106.32
     - -1.17e9
     - 67.5
   * - ss_cold
     - 89.05
     - 50.82
     - 97.14
     - -5.80e9
     - 74.2

The ss_cold run was made from 20:38 to 20:43 UTC on commit d72d291, whose model and bench are
those of d67198e. At bin 137 the model's third harmonic comes almost wholly from the reset
switch's cubic term, which the slope makes grow with the cube of the frequency. The IF tone draws
four to five times the 16 uA peak at which the xreset deck fits r3, and the one-drive fit was seen
to fall with the drive (doc/notes.rst, "X reset switch cubic from one drive"), so the model's IF
figure rests on an extrapolation of that term.

At ss_cold the transistors' record at bin 137 read 62.95 dB, its worst spur the third harmonic
in bin 27, against the model's 50.82 dB, so the model is 12.13 dB pessimistic there. The record
ran at reltol 1e-6 with a 0.05 ns step bound (2026-12-21 from 20:44 to 20:48 UTC, commit d72d291),
from the deck that ``make modelcheck`` writes for bin 137 on the ss_cold run's header and netlist,
run by hand beside a bin 29 copy that repeated the bench's 91.90 dB. The model meets the
transistors there with r3 at -1.43e9 V/A^3, a quarter of the fitted -5.80e9 V/A^3, as a term that
falls with the drive would. The model does not follow the IF tone until the reset switch is fitted
near the IF current. ss_hot and the other two check bins were not run on this commit.

Model check at other tone bins
------------------------------

``make modelcheck`` runs the model bench at ss_hot and ss_cold with three more tone bins (7, 19 and
the IF tone 137, ``CHECK_BINS`` in the Makefile), each with its own transistor record beside the
CI record, and runs the model on that corner's measured parameters at each bin. A check bin must
be odd and at most 159. The check runs outside CI. With bins 7 and 19 alone it took about 10
minutes on 8 cores. The run of 2026-12-21 from 19:19 to 19:24 UTC on commit e2f45dd, with every
record at reltol 1e-6 and a 0.05 ns step bound, read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone bin
     - Transistors (dB)
     - Model (dB)
     - Gap (dB)
   * - ss_hot
     - 7
     - 88.59
     - 88.99
     - 0.40
   * - ss_hot
     - 19
     - 88.75
     - 88.90
     - 0.16
   * - ss_hot
     - 29
     - 84.95
     - 87.89
     - 2.94
   * - ss_cold
     - 7
     - 98.55
     - 96.50
     - 2.06
   * - ss_cold
     - 19
     - 98.68
     - 95.12
     - 3.56
   * - ss_cold
     - 29
     - 91.90
     - 89.04
     - 2.86

At ss_cold the model spurs 2 to 3.6 dB higher than the transistors at every bin, and the gap at
bin 19 is over the 3 dB that the model_agreement row allows at bin 29. At ss_hot the gap grows
with the tone's frequency, so the model is short of a track-phase term there. Bin 29 is the CI
record. The run of 15:01 to 15:10 UTC on commit 0434694, at CI numerics, had read gaps of 0.44,
0.20, 3.06 and 2.94 dB at bins 7 and 19 of ss_hot and ss_cold.

Transistor records at converged numerics
----------------------------------------

The model is compared with spurs of a few microvolts, near ngspice's default vntol of 1 uV, so
the model bench runs its transistor records (the sfdr record and every check record) at reltol
1e-6 with a 0.05 ns step bound, the first rung of the accuracy ladder that converged at every
corner of the quiet design (doc/accuracy.rst). The block decks keep the configuration's numerics.
The ladder was not run on this design, which uses the same rung.

Frozen-input check
------------------

``make frozencheck`` runs the model bench at the four corners with ``GELHOLD_FROZEN_CHECK=1``. After
the sine record it runs a frozen-input copy of it, whose tracks each see the sine's value at
their own sampling instant (taken from the sine record's PH1E edges) as a level that steps in the
middle of the hold before, and runs the model on the same levels with ``frozen`` set. No fit sees
this record. Our aim is a gap of at most 1 dB. The runs of 2026-12-21 from 19:09 to 19:18 UTC on
commit e2f45dd read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, sine (dB)
     - Model, sine (dB)
     - Gap (dB)
     - Transistors, frozen (dB)
     - Model, frozen (dB)
     - Gap (dB)
   * - tt
     - 102.55
     - 103.13
     - 0.57
     - 106.43
     - 106.44
     - 0.01
   * - ss_cold
     - 91.90
     - 89.04
     - 2.86
     - 100.93
     - 96.50
     - 4.43
   * - ss_hot
     - 84.95
     - 87.89
     - 2.94
     - 88.54
     - 88.99
     - 0.45
   * - ff_hot
     - 105.29
     - 108.07
     - 2.79
     - 106.21
     - 108.25
     - 2.04

The aim is missed at ss_cold and ff_hot. At ss_cold the model's hold alone spurs 4.4 dB higher
than the transistors', which is not traced on this design. At ff_hot it spurs 2.0 dB lower, as
on the quiet design, where the missing compression was traced to the unsettled common-mode loop
(below).

The quiet design's hold and track
---------------------------------

The quiet design (commit 5329974) was run with its sfdr record and a frozen-input copy of it at
reltol 1e-6 and a 0.05 ns step bound, one run of each at each corner (ngspice on copies of the
model bench's decks with PH1 and PH2 saved, 2026-12-21 from 18:21 to 19:01 UTC). The frozen record
holds each track at the sine's value at its own sampling instant, stepped in the middle of the
hold before. Each record was projected on the harmonics of the fundamental's phase, and the
third harmonic is given in ppm of the fundamental, in phase with the fundamental's cube (positive
expands, negative compresses). "Track" is the sine record minus the frozen record, sample by
sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sine (dB)
     - Frozen (dB)
     - Hold HD3 (ppm)
     - Track HD3 in phase, quadrature (ppm)
     - Start state, sine and frozen (mV rms)
     - OTA output at the end of the track (mV rms)
     - X difference at the sampling instant (mV rms)
   * - tt
     - 104.50
     - 105.82
     - -5.1
     - -0.75, -0.94
     - 4.41, 2.00
     - 2.19
     - 2.44
   * - ss_cold
     - 108.95 (HD5)
     - 102.75
     - +7.3
     - -6.30, -2.63
     - 12.69, 3.25
     - 7.90
     - 4.73
   * - ss_hot
     - 88.78
     - 89.38
     - -33.9
     - -2.35, -1.26
     - 10.38, 1.86
     - 7.23
     - 4.91
   * - ff_hot
     - 103.28
     - 103.57
     - -6.6
     - -0.20, -0.50
     - 2.51, 1.30
     - 1.22
     - 1.68

The start state is the OTA's differential output when PH2 rises. In the frozen record the OTA
output at the end of the track is below 0.2 mV rms at every corner, so the equaliser leaves
nothing of the previous sample that matters.

What the hold does at the read instant was found by reading the frozen records at instants
through the hold:

- The hold is not settled when it is read. At ss_cold the third harmonic of the held output goes
  from -47 ppm 30 ns after PH2 rises to -1 ppm at 35 ns, +9.5 ppm at 40 ns and +7.3 ppm at the
  read instant, while the linear error has settled to a few ppm. At ff_hot it goes from -30 ppm
  at 30 ns to -8.0 ppm at 40 ns and -6.6 ppm at the read instant, falling with about 5 ns, where
  the linear error falls with about 3 ns.
- The output common mode swings with the level through the hold. At the flip X's common mode
  falls from 274 mV to 141 mV (ss_cold) and the output common mode dips 35 mV, and their
  level-dependent part (the second harmonic of the common mode) reaches -10.4 mV 15 ns after the
  flip, -2.6 mV at 30 ns and +0.3 mV at the read instant, still moving. At ff_hot the output
  common mode is still 2 to 3 mV below its final value at the read instant.
- The static transfer from the ota_gain table gives -5.5 ppm at ss_cold and -1.9 ppm at ff_hot
  on the frozen levels, against +7.3 ppm and -6.6 ppm in the records. We take the rest for the
  unsettled common-mode loop acting on the differential gain, which no run has separated yet.

So the third harmonic at the read instant looks like a snapshot of a common-mode transient that
the level drives, and the track term at ss_cold like that snapshot taken from a start state that
follows the input's slope. A hold written as slewing and a two-part settling of the differential
output alone does not carry it.

Attempts on the quiet design
----------------------------

The model was given the hold as equations, a start state and a track term (model/gelhold.sv on
the attempts branch, commit efc608e, merged into the history without its changes):

- the static transfer from the ota_gain table, unchanged;
- slewing, then settling with a fast and a slow time constant and their split, from the start
  state ``v0 = gx dX + gv vs`` (dX the X difference that the reset switches leave, vs the
  sampled value);
- a track term ``c vt S^2``, with S the input's slope at the start of the track window.

Their parameters came from a block deck of the hold loop (benches/holdstep.sp on that branch):
eight levels (+-0.05 to +-0.35 V) each held three times, once from a still input and once from
the tone passing through the level rising and falling, in a fixed order so that each follows
different levels. gx and gv come from a straight-line fit of the deck's start states, the hold's
four parameters from a least-squares fit of the still holds' end values, and c from the moving
holds, with the track's lag fitted beside it (``python3 -m gelhold.holdfit``). The holdstep deck
ran at reltol 1e-6 and a 0.05 ns step bound (2026-12-21 from 18:35 to 18:38 UTC), the block
parameters came from the model bench's runs near 18:30 UTC, and the records are those above.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Fit residual (uV rms)
     - tt gap, sine and frozen (dB)
     - ss_cold
     - ss_hot
     - ff_hot
   * - single time constant from ota_settle, start at zero (the model of commit 5329974)
     -
     - 2.0
     - 13.5
     - 0.4
     - 5.3
   * - 1: two-part hold and start state, fitted on the still holds
     - 30.6 to 39.6
     - 3.96, 5.29
     - 18.23, 12.02
     - 3.39, 2.77
     - 0.72, 1.00
   * - 2: as 1, with the track term from the moving holds
     - 30.6 to 39.6
     - 3.80, 5.29
     - 17.93, 12.02
     - 3.39, 2.77
     - 0.24, 1.00
   * - 3: the hold and the track term fitted on all 24 holds at once
     - 28.6 to 38.5
     - 12.90, 14.22
     - 24.99, 18.73
     - 1.52, 2.13
     - 9.96, 10.34

The start state follows: the model's reads 3.48, 10.10, 8.02 and 2.08 mV rms on the sine record
at tt, ss_cold, ss_hot and ff_hot, against the transistors' 4.41, 12.69, 10.38 and 2.51 mV, and
1.81, 2.39, 1.00 and 1.19 mV on the frozen record against 2.00, 3.25, 1.86 and 1.30 mV. The hold
does not. The still holds of the deck miss the fit by 30 to 40 uV rms, because their end values
carry what the holds before them left in the common-mode loop, which no equation of the
differential output holds, and the fitted time constants and splits are descriptors, not the
OTA's (a 0.8 to 1.3 ns fast part, an 8 to 9 ns slow part). The fitted track terms are -3 to
-6e-20 s^2/V^2 and move the ss_cold record by 0.3 dB, where the transistors' track term cancels
a third harmonic of 7 ppm. With three attempts missed at ss_cold, the quiet design stays held
back. A model that follows it needs the output common mode as a state of its own, driven by the
level and the start state and acting on the differential gain.
