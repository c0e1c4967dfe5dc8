Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand and ran no simulation. A second reading of the plan added
two cases (R8 and R9). The changes that the first measurements forced on the plan (hold load,
OTA current and boosters, CMFB capacitors, record starts and hold-configuration paths) were
reviewed the same way, by a reviewer with no part in them, which added R10 to R14, and the
review of the first cut as built added R15 and R16. Each row below keeps the failing case, its severity, what was changed
and the test or run that now covers it. Rows whose test is not built yet say so, and the same
item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ff_hot, full-scale tone at input common mode VCM + 50 mV. At the flip the X node is
       kicked about 0.25 V below its reset level. With X reset to VSS the reset NMOS sees
       Vgs of +0.21 V and leaks an odd, signal-dependent charge, which costs SFDR.
     - serious
     - X is reset to VX of about 0.25 V from an rppd resistor carrying an IBIAS replica.
       The input pair moved to L of 0.5 um or more, which keeps tail headroom at ss_cold.
     - sfdr row at ff_hot; the sfdr bench prints ``x_min_mv``, held by the own row
       ``sfdr_x_min``; the settle bench also runs its step at VCM + 50 mV and prints the worse.
   * - R2
     - ff_hot at 85 C with cap_bcs. The 1.08 V stacks leave 0.12 to 0.17 V of overdrive, so
       the folded cascode's excess noise factor is 3.3 to 4.3, not 2.5, and the budget reached
       161 to 178 uV against 180 uV.
     - serious
     - F budgeted at 3.4. Cs grew to 2.5 pF per side and each output got a 0.5 pF hold load.
     - noise row at 85 C at every corner; the noise bench prints both terms and the F they imply.
   * - R3
     - Records started from a DC operating point, where the CMFB node, X and the boost
       capacitors sit at levels set by leakage. After 8 lead-in cycles the output common mode
       was still 84 mV high and moving 17 mV a sample.
     - serious
     - Records start from ``.ic`` levels of a named startup run and keep 16 lead-in cycles.
       Cr grew to 50 fF. The startup limit is 32 cycles.
     - every record prints ``cm_drift_mv``, held at 1 mV by the own rows ``*_cm_drift``.
   * - R4
     - The hold-configuration operating point tied the CMFB node to a fixed source. The
       remaining DC common-mode loop is weak, so a 2 mV error in the pinned level moved the
       output common mode by about 0.25 V.
     - serious
     - The CMFB node's DC path runs from the output midpoint through a source equal to the
       stored Cc voltage. The boosted gates get the same kind of path from their tracked terminal.
     - stab and noise print ``op_cm_delta_mv``, held at 5 mV by the own rows ``stab_op_cm`` and
       ``noise_op_cm``.
   * - R5
     - The CI time was counted at 16 long runs. The locked rows imply about 36.
     - serious
     - Records start from ``.ic``, offset runs a short record, planted faults aim at short rows,
       and the reltol check runs outside CI as ``make reltol``.
     - The README records the measured time of the whole CI run and of one sfdr run at tt.
   * - R6
     - A boost capacitor 8 times its load gives Vgs of 0.89 VDD, not 0.9.
     - minor
     - The boost capacitor is at least 10 times the whole gate-node load.
     - bootswitch block bench prints ``vgs_ratio``, held at 0.9 by the own row ``bootswitch_vgs``.
   * - R7
     - Slips in the text of the plan (the boosted level, the DC path corner frequency, the sign
       of the X kick in the headroom line).
     - minor
     - Corrected in the plan.
     - none needed
   * - R8
     - The startup bench counted cycles until the held output matched its own final value. A
       part whose common-mode loop sticks at a rail, or whose OTA stays off, holds about 0 V
       differential from the first cycle and would pass in one cycle.
     - serious
     - The startup bench holds a +0.3 V differential input and counts cycles until the held
       output stays within the function row's error of that input with its common mode near
       VCM. A part that never gets there prints the whole record length plus one.
     - startup row at every corner.
   * - R9
     - No planned run puts the extracted sampling network inside the whole SHA, so routing on
       X and the boosted gates could cost SFDR, settling, noise and phase margin unseen.
     - serious
     - Every whole-SHA row runs with the extracted gelhold_sampler in gelhold, and the noise row
       also on the schematic, in a configuration of its own (R17, R18, R21).
     - every whole-SHA row of signoff/gelhold.toml at every corner, and ``noise_schematic`` of
       signoff/gelhold_schematic.toml.
   * - R10
     - The hold-configuration check read the common mode at the midpoint of two 1 Gohm
       resistors, which the CMFB node's DC path itself loads. About 50 pA of leakage through
       the 510 Mohm that the path really was would leave the outputs tens of millivolts off while
       the check read 1 mV.
     - serious
     - The path now senses the output midpoint with a noiseless controlled source and the
       check reads (OUTP + OUTN)/2 itself. It reads 1.6 mV at tt and 1.9 mV at ff_hot at 85 C.
     - ``stab_op_cm`` and ``noise_op_cm`` at every corner.
   * - R11
     - The input common mode at VCM - 50 mV raises X in hold, which at ss_cold leaves the
       150 uA tail about 0.16 V against a saturation voltage near 0.14 V. No bench ran that
       edge.
     - serious
     - The settle bench runs its steps at VCM - 50 mV as well and prints the worst of the
       three. At ss_cold it reads 29.4 uV there against 29.3 uV at VCM.
     - settle row at every corner.
   * - R12
     - The sizing tool's load is measured through the injection probe, on the load side of the
       OTA, so it leaves out the OTA's own output capacitance (about 0.3 pF by hand). With it,
       equation 9 asks about 77 uA per input device at ss_hot against the 75 uA supplied,
       which fits the OTA-alone settling of 105.7 uV against its 100 uV target.
     - minor
     - The sizing tool adds the OTA's output capacitance, which the ota_gain bench prints as
       ``cout_pf`` (0.37 pF at tt, 0.38 pF at ss_hot), to the noise bench's load. The design
       point then asks 78.4 uA per input device at ss_hot and a 160 uA tail, which the bias now
       gives. The settling tail itself came from the CMFB's PH2 switches, which were widened
       (Design notes, "OTA settling tail at ss_hot", keep the attempts).
     - ``ota_settle`` at every corner; the sizing tool's tests and ``make designpoint``.
   * - R13
     - The CMFB error that cmfb_settle reads after 32 cycles is a static offset from switching,
       since each cycle leaves two thirds of the error. Doubling Cc and Cr did not address it,
       costs about 5 % of CL, and the 50 fF plate load scales any VBCM error by 1.5. That
       offset is not measured under mismatch.
     - minor
     - The offset bench prints the held output common mode against VCM as ``cm_offset_mv``,
       reported over 30 mismatch samples at tt. The error that cmfb_settle read was slow
       settling of Cr through the PH2 switches, not a static offset, and widening them removed
       most of it. Cc, Cr and the plate loads are unchanged.
     - own rows ``cm_offset`` (sigma) and ``cm_offset_mean``; ``cmfb_error`` at every corner.
   * - R14
     - The README did not record the measured time of the CI run and of one sfdr run.
     - minor
     - Both times are now in the README, each naming its run.
     - README.
   * - R15
     - Stress at ss_cold with 1.32 V read 1.445 V against 1.45 V on the input switches'
       pass-gate pull-up, because the pass gate was kicked about 0.13 V below VSS as CK fell.
       A CMFB switch read 1.439 V at ff_hot while the bias came up, and the phase generator's
       devices about 1.40 V at every corner. Extraction adds capacitance to each kicked node.
     - serious
     - The pass gate is driven by CKB itself, the bias has a start-up block and a faster VBP
       branch, and the phase generator's nets carry wire estimates.
     - stress row at every corner with the extracted sampler, over both input common-mode
       edges and several tone phases; doc/notes.rst names the device and instant of each worst
       figure before and after.
   * - R16
     - Five units per side can't be common centroid in a two-row core, because each side's row
       sum would have to be 12.5.
     - minor
     - Four 625 fF units per side in a 2 x 4 core (P N N P over N P P N) inside a ring of 16
       dummies.
     - the layout plot shows the pattern, and LVS counts the units.
   * - R17
     - Probes and initial conditions that reach the sampler through the included top level
       (``xdut.xsamp.xbip.top``) keep their schematic names, which the flat extracted cell
       doesn't have, so every record start would fail.
     - serious
     - Every whole-SHA bench places gelhold_sampler and gelhold_periphery at deck level from one
       include (``benches/include/dut.sp``), so signoff maps their inner nets.
     - every whole-SHA bench at tt with the layout key before the CI run, then the CI run.
   * - R18
     - The noise bench measured Cs on its own copy of the capacitor array, and the switch and
       phase benches included the bootswitch schematic. Neither exists in the extracted run, and
       Magic's extraction for this kit leaves out every well junction.
     - serious
     - The noise bench finds Cs in the hold loop from two AC excitations. The bootswitch and
       clkgen benches drive a gelhold_sampler instance. The well junctions are named bench
       capacitors from the kit's junction data (``benches/include/wells.sp``).
     - noise, bootswitch and clkgen rows with the layout key at every corner.
   * - R19
     - A gap in an isolation ring passes DRC and LVS, but joins the p-well to the substrate on
       silicon.
     - serious
     - Our ring check reads the built GDS and fails when NWell does not close around an
       isolated well's nBuLay. With the planted gap the kit's DRC passes as the review said,
       but signoff's LVS also fails, because the devices on WELL then reach it only through
       the well.
     - ``make ringcheck`` on every layout build in CI, and the planted layout fault.
   * - R20
     - A circuit fault planted in the drawn cell's schematic alone moves no row, because the
       extracted layout is simulated.
     - serious
     - The circuit fault patches the layout script and the schematic together and rebuilds the
       layout.
     - the fault entry in signoff/gelhold.toml, caught by the stress row.
   * - R21
     - With the extracted sampler every whole-SHA run grows by about 40 %, and the CI run took
       47 minutes on a second 8-core machine.
     - minor
     - The whole-SHA records bound their internal step at 0.5 ns rather than at the 0.1 ns
       output step, which cut a function record at tt from 4 min 10 s to 2 min 24 s and moved
       its figure by 0.1 %. The offset record is 29 % shorter and the clkgen record 720 ns
       instead of 1.6 us. The stress bench keeps the 0.1 ns bound, and with its four cases it is
       now the longest run after sfdr. The clean-clone CI run took 54 min 53 s on 8 cores. Magic
       extracts every gate finger as a device, so the drawn switches now have fewer, longer
       fingers (52 extracted MOS devices instead of 107, a whole-SHA run about 21 % shorter),
       and the bootswitch and clkgen decks bound their step at 0.1 ns and 20 ps. With the model
       bench added, the clean-clone CI run of 2026-12-21 at 08:37 UTC took 43 min 56 s, under
       the 60 minutes but over the 30 aimed at, and stays open in signoff/pending.
     - the README records the measured time of the whole CI run and of one extracted sfdr run.
   * - R22
     - The X-route and output-route wire estimates were written inside the sampler, so they
       would vanish with its drawing.
     - minor
     - They moved to gelhold_periphery in ``circuits/gelhold.spice``.
     - every whole-SHA row.
   * - R23
     - ff_hot at 85 C. Growing CL alone to bring the noise from 150 uV to 130 uV makes the input
       pair run at a lower gm/I, while the sinks and top sources, whose gm/I the 1.08 V stacks
       pin, add noise in step with their current, so F rises and the power nears 1.2 mW.
     - serious
     - The noise bench prints the hold noise by device group, and the sizing tool returns the
       scale at constant gm/I from the measured terms (1.336, rounded up to 1.375) and the
       230 uA tail of the joint optimum on the scaled load. The scaled design met 124.6 uV and
       0.789 mW on the extracted network but missed the model_agreement row at ss_cold and
       ff_hot, so it is held back and the circuits are unchanged (design notes, "Scaled design
       held back by the model's agreement").
     - the noise row on the scaled design at ff_hot and 85 C; the sizing tool's scaling tests;
       signoff/pending until the scaled design lands.
   * - R24
     - The clean-clone CI run took 44 minutes, and the steps beyond the specification add IF
       records, wake-up runs and two drawn cells, about 50 minutes against the 30 aimed at.
     - serious
     - The turn-off cascode fault is judged by a terminal-stress row on the bootswitch bench
       instead of the whole stress bench at four corners, and the startup record is shorter.
       Shorter lead-ins were measured on the scaled design and go with it. Every mismatch sample
       count stays.
     - the measured time of the clean-clone CI run in the README.
   * - R25
     - Power-down: with the bias off, the start-up block pulls VBP and VBPC down and drives
       current into IBIAS, and the held phase drivers leak.
     - serious
     - PD gates STARTING and XMSUN itself and READY stays low, so XMKN carries nothing. IBIAS
       returns to VSS through the gate line and a pull-down on VBN, so the diode and every sink
       are off. The clock stops at the phase generator's first stage (CLKB and CLKI are NANDs
       with RUN), and the held phase drivers' share is budgeted below.
     - the ``powerdown_current`` row at ff_hot (printed at every corner by
       ``powerdown_current_all``), the stress bench's two power-down cases, and the
       ``vbn_pulldown_missing`` fault, which reads 25.6 uA (CI run of 2026-12-21 at 23:24 UTC,
       commit d9533d7).
   * - R26
     - 16 um reset switches add about 60 fF of gate to PH1E, which roughly doubles its driver's
       load, so the edge and lead rows, with under 30 ps to spare, would fail.
     - serious
     - On the scaled design the PH1E driver is twice as wide and the RC delay was re-centred on
       the extracted sampler at 10.2 kohm. The three IF attempts on the first cut (16, 6 and 5 um
       switches) resized the PH1E driver and both delays with the switch. None is in the
       circuits, because each missed the model's agreement (doc/if_sampling.rst).
     - the clkgen rows on the scaled design's extracted sampler at ff_hot and ss_cold (lead 0.352
       to 0.547 ns, non-overlap 0.638 to 1.373 ns, edges at most 0.137 ns), and on each IF
       attempt at the four corners (lead 0.335 to 0.559 ns, edges at most 0.177 ns).
   * - R27
     - Power-down parks: the CMFB node at VSS and the outputs at VCM leave Cc 0.5 V off its
       start-up level, and an asynchronous PD release can cut a phase into a runt pulse.
     - minor
     - Both park at VSS (the outputs through PARK, the CMFB node through PARK to VBCM, which the
       bias pulls down). PD asserts at once and a flip-flop in the phase generator releases it
       at the next rising CLK edge, so the first phase after power-down is a whole track.
     - the ``wakeup`` row at every corner, from a running record and from the refresh capacitors'
       plates and the sampling capacitors' input side clamped to either rail; the stress bench's
       cases with PD rising in a track and falling in a hold, and the other way round.
   * - R28
     - The gain boosters' local loops (booster and cascode) had no stability row. The stab bench
       opened only the differential and common-mode loops at the OTA outputs, so a booster loop
       that peaks against the folding-node pole, as the first uncompensated boosters did near
       150 MHz, would pass every margin row and show only as noise or ringing.
     - serious
     - A 0 V probe in the OTA between each booster's output and its cascode gate (VPRGBP,
       VPRGBN), and Tian's double injection at each probe in the stab bench's hold
       configuration. The locked row ``pm_booster`` holds the worse of the two loops at 45 deg.
     - pm_booster row at every corner, and tests/test_stab.py. The stab runs of commit 8d57762
       (2026-12-21 near 18:25 UTC) read 72.7, 74.4, 74.7 and 70.2 deg at tt, ss_cold, ss_hot and
       ff_hot, with unity gain at 39.8 to 54.7 MHz.
   * - R29
     - The model's hold fitted level by level on a whole-SHA deck (a table of the end-of-hold
       error at 32 levels) reproduces a 2.9 uV third harmonic to about 0.04 uV, so at tt, ss_hot
       and ff_hot, where the hold sets the spur, the agreement row would compare the transistors
       with a copy of themselves.
     - serious
     - No level table. The hold is written as equations (the static transfer from the ota_gain
       table, slewing, two settling time constants and their split, the start state), and their
       few parameters were fitted on a block deck of the hold loop (holdstep: eight levels, each
       held still and from the sine passing through it rising and falling). The frozen-input
       record is a check that no fit sees (``make frozencheck``). The three attempts missed at
       ss_cold, so the quiet design stays held back (doc/model.rst, "Attempts on the quiet
       design").
     - ``make frozencheck`` at the four corners; the model_agreement row; the attempts' records.
   * - R30
     - The accuracy run tightened only reltol and the step bound, and its rule (at most 1 dB
       against the next rung) passed CI numerics at ss_cold although the next pair of rungs moved
       1.78 dB, while the spurs there are near ngspice's default vntol of 1 uV.
     - serious
     - ``make reltol`` runs a ladder of five rungs (reltol, step bound and vntol) at the four
       corners, and a rung counts as converged only when the next tighter rung gives the same
       worst spur within 1 dB, at least 10 dB above the spectrum of their difference. The model
       bench's transistor records run at reltol 1e-6 with a 0.05 ns step bound in CI.
     - the ladder in doc/accuracy.rst; the model bench's records in every CI run.
   * - R31
     - Each hold starts from the state that the track hands over, which the model left out: the
       OTA's differential output at the end of the track follows the input's slope (7.9 mV rms at
       ss_cold on the quiet design), and X's difference with it.
     - serious
     - The model can start each hold from ``v0 = gx dX + gv vs`` and carries an in-phase track
       term in the slope at the track's start, each fitted on the holdstep deck. The three
       attempts on the quiet design record the state at the four corners, transistors against
       the model, and the decomposition of the sine-minus-frozen record. The attempts missed, so
       these terms stay on the attempts' branch and not in the model of record.
     - the records in doc/model.rst, "The quiet design's hold and track".
   * - R32
     - Parking X and the CMFB node with new devices adds leakage to nodes that only hold charge:
       at ff_hot an NMOS held off with 0.3 to 0.45 V across leaks 1 to 10 nA, 10 to 100 mV on the
       hold configuration's common mode against the 5 mV stab_op_cm and noise_op_cm rows.
     - serious
     - No device is added to X: its own reset switches park it, with PH1E held high and VX
       falling through its resistor. The CMFB node parks through one switch to VBCM, which sits
       near the CMFB level in operation, so the off switch has almost nothing across it. Only
       OUTP and OUTN get switches to VSS, driven by PARK once the delayed PH2 is low.
     - ``stab_op_cm`` and ``noise_op_cm`` at ff_hot with the power-down devices in place: 2.819 mV
       in both (stab, and noise at 85 C, in the CI run of 2026-12-21 at 23:24 UTC, commit
       d9533d7), against 2.821 mV before them (CI run of commit c84c3e3).
   * - R33
     - Power-down, minor: with IBIAS on its diode VBN stays live and a pull-up on VBP makes a
       sink draw about 20 uA; the doubled phase drivers leak 1 to 2 uA at ff_hot; the wake-up
       was not estimated; a PD input on each NOR adds a series PMOS to the non-overlap path.
     - minor
     - VBN is pulled low and IBIAS returns through the gate line. The share of each block was
       budgeted by hand from the kit's off-state currents at ff and 85 C (1.9 nA/um for the
       minimum-length NMOS, 4.3 nA/um for the PMOS): 0.55 uA in all, mostly the phase generator
       (0.17 uA static and about 0.15 uA of the still-running clock input and flip-flop) and the
       bias (0.15 uA, its long VBP sink). The wake-up was estimated at about 12 cycles, the
       startup bench's 14 to 17 less its ramp. The clock is gated at the first stage, off the
       non-overlap path.
     - the powerdown bench prints each block's share beside ``current_ua`` (0.85 uA at ff_hot,
       0.56 uA of it the phase generator, in the CI run of commit d9533d7); the clkgen rows at
       every corner (non-overlap 0.613 to 1.403 ns, lead 0.330 to 0.539 ns, in the same run).
   * - R34
     - The model and its check bins refused tone bins above half the record, so the model could
       give no figure at the IF point.
     - minor
     - The model and the spectrum analysis take undersampled tones, read at the alias bin, and
       the model bench prints ``sfdr_if_db_model`` at 137/64 of fs. ``make modelcheck`` includes
       the IF bin. The track's time step keeps 24.84 MHz 82 dB below the peak.
     - tests/test_spectrum.py and tests/test_model.py (folding, undersampled records); the
       model's IF figure beside the transistors' in the datasheet.
   * - R35
     - After 8 us of power-down, XMRP's drain reached 1.49 V to bulk at wake-up.
     - minor
     - Not fixed. Holding VBPC at VSS in power-down missed the model's agreement at ss_hot in
       three attempts.
     - the stress bench's 8 us power-down case; signoff/pending.
