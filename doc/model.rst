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
``t = n/fs``. For every sample the model goes through six steps.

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
  ``sampled_noise_vrms`` when noise is on. The difference of X's rise on the two sides,
  ``dX = f(i_p) - f(i_n)``, is kept for the hold.
- Start state. The hold starts from the OTA's differential output
  ``v0 = gx dX + gs vs``, with gx the ``start_x_gain`` and gs the ``start_level_gain``.
- Static hold error. The target vt solves ``vt + G(vt)/beta = vs``, where G(v) is the integral
  of 1/A from 0 to v. G is integrated exactly on the linear pieces of the gain table, and the
  equation is solved by bracketed Newton iteration to 10 fV.
- Slewing and settling. The output moves from v0 towards vt for ``hold_time_s`` (T), a step
  ``s = vt - v0``. Linear settling has a fast and a slow part,
  ``h(t) = (1 - k) exp(-t/tau_fast) + k exp(-t/tau_slow)`` with k the ``slow_share``. With
  ``v_lin = SR tau_fast``, a step up to v_lin settles linearly and leaves the error ``E = s h(T)``.
  A larger step slews for ``t_slew = (|s| - v_lin)/SR`` first. When that takes the whole hold
  ``E = |s| - SR T``, otherwise ``E = v_lin h(T - t_slew)``, both with the sign of s. k may lie
  below 0 or above 1, because a fitted split can describe a tail that undershoots.
- Track term. The held output is ``vt - E + c vt S^2``, with c the
  ``track_slope_term_s2_per_v2`` and S the slope of ``vp - vn`` at the start of the track window,
  ``amplitude omega cos(omega (n/fs - track_time_s))`` with ``omega = 2 pi k fs / N``. It stands for the in-phase third harmonic
  that the moving input adds, which is set near the start of the track. A Gaussian draw of
  ``hold_noise_vrms`` is added to the held output when noise is on.

With ``frozen`` set to 1, every sub-step of a track sees the input's value at its own sampling
instant as a constant level. The sampled value then equals that level once the track has settled,
X carries no current and S is 0, while the rest of the model is unchanged. This gives the model's
side of the frozen-input record, in which the hold is seen without the moving input.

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
the model's SFDR and the transistors' on the same 64-point record, ``snr_db``, and every
parameter with the bench it came from, and keeps both parameter files in its run folder.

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
     - whole, 1 to below N/2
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
   * - ``tau_fast_s``
     - 1
     - time constant of the fast part of linear settling
     - above 0
   * - ``tau_slow_s``
     - 1
     - time constant of the slow part
     - above 0
   * - ``slow_share``
     - 1
     - share k of the slow part
     - any
   * - ``start_x_gain``
     - 1
     - output at the start of the hold per volt of dX, V/V
     - any
   * - ``start_level_gain``
     - 1
     - output at the start of the hold per volt of vs, V/V
     - any
   * - ``track_slope_term_s2_per_v2``
     - 1
     - track term c, s^2/V^2
     - any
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
     - input moving or frozen in each track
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
sampled values and ``+start=FILE`` for the start state v0. Each output file holds one sample a line
in full precision.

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
   * - ``run(parameters, binary=None, include_sampled=False, include_start=False)``
     - held samples in V, then the sampled values and the start states if asked
   * - ``figures(samples, parameters)``
     - ``gelhold.spectrum.Spectrum`` of the record
   * - ``sfdr_snr(parameters, binary=None)``
     - SFDR and SNR in dB of one run
   * - ``coherent_bin(tone_bin, record_length, length)``
     - tone bin of another record length

``run`` raises ModelError when the binary exits non-zero, leaves no record or a record of the
wrong length. From the command line::

   python3 -m gelhold.model model/typical.params --length 4096 --noise

prints ``sfdr_db = X`` and ``snr_db = Y``. With ``--length`` the tone moves to the coherent bin
nearest its frequency (bin 1857 of 4096 for bin 29 of 64) unless ``--tone-bin`` is given.
``--seed`` and ``--no-noise`` override the file, and ``--binary`` skips the build.

A 64-point record of model/typical.params runs in about 10 ms and a 4096-point record in about
0.23 s (a clean clone of commit 7704c14, 2026-12-21 at 09:27 UTC, where ``make model`` took 26 s).

Model check at other tone bins
------------------------------

``make modelcheck`` runs the model bench at ss_hot and ss_cold with two more tone bins, each with
its own transistor record beside the CI record, and runs the model on that corner's measured
parameters at each bin. It runs outside CI, in about 10 minutes on 8 cores. The run of
2026-12-21 from 15:01 to 15:10 UTC on commit 0434694 read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone bin
     - Transistors (dB)
     - Model (dB)
     - Gap (dB)
   * - ss_hot
     - 7
     - 88.56
     - 88.99
     - 0.44
   * - ss_hot
     - 19
     - 89.10
     - 88.90
     - 0.20
   * - ss_hot
     - 29
     - 85.08
     - 87.89
     - 2.81
   * - ss_cold
     - 7
     - 99.56
     - 96.50
     - 3.06
   * - ss_cold
     - 19
     - 98.06
     - 95.12
     - 2.94
   * - ss_cold
     - 29
     - 91.74
     - 89.04
     - 2.70

At ss_cold the model is 2.7 to 3.1 dB below the transistors at every bin, and the gap at bin 7 is
over the 3 dB that the model_agreement row allows at bin 29. At ss_hot the gap grows with the tone's
frequency, so the model is short of a track-phase term there. Bin 29 is the CI record, and its
figures equal the CI run's.
