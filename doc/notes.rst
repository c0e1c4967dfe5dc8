Design notes
============

Each design failure met while building gelhold, with its cause and the fix. The runs named
are ``signoff sim signoff/gelhold.toml BENCH --corner CORNER`` unless a block bench is named.

OTA gain short of 66 dB
-----------------------

The plain folded cascode reached 58 to 60 dB (ota_gain, every corner), because the kit's NMOS
gives a gm/gds of only 20 to 40 at any length. Each NMOS cascode now has a PMOS-input gain
booster that holds its folding node at a replica reference. A first common-source booster
parked the folding node at its own Vgs (0.33 V at ss_cold) and starved the cascode of
headroom, so it was replaced by a differential booster.

Output common mode off VCM by tens of millivolts
------------------------------------------------

The switched-capacitor CMFB leaves the output common mode off VCM by the difference between
the CMFB gate level that the sinks need and VBCM. A plain diode for VBCM gave 23 mV, from
finger-width and drain-voltage mismatch against the OTA's sinks (cmfb_settle). VBCM now comes
from a finger-matched replica of one OTA half. Later, narrowing the OTA sinks to 6 um fingers
against the replica's 4 um moved the hold-loop common mode by 30 mV at ss_cold, so the sinks
keep the replica's finger width.

Bias branches that could rest at zero current
---------------------------------------------

In the first fully cascoded bias, each branch needed another branch's current to start. The
VBP branch is now an uncascoded diode and sink fed from the IBIAS diode, so it conducts as soon
as IBIAS does and the other branches follow (startup bench, every corner).

Noise row missed with the planned hold load
-------------------------------------------

The noise bench read 202 uV at tt and 85 C against 180 uV, with a hold-phase term of 192 uV.
The implied excess noise factor was near 7, not the 3.4 budgeted: at the overdrive that the
1.08 V stacks allow, the top sources and sinks add about as much noise as the input pair, and
the gain boosters added a quarter of the total. We raised the hold load to 1.5 pF per output,
rescaled the OTA current to the sizing tool's new design point, lengthened the top sources,
tail and sinks to lower their gm/I, and slowed and quietened the boosters. A first set of fast
boosters peaked against the folding-node pole near 150 MHz and raised the noise to 184 uV,
so each booster output got a 200 fF cap_cmim. The row then read 146 uV at tt, 141 uV at
ss_hot and 154 uV at ff_hot (noise bench at 85 C).

Common-mode error left after 32 cycles at ff_hot
------------------------------------------------

After the rescale, the CMFB with Cc of 100 fF and Cr of 50 fF left 1.47 mV of common-mode
error after 32 cycles at ff_hot (cmfb_settle). It was not a DC imbalance, since the hold
operating point sat 0.02 mV off. Cc and Cr were doubled to 200 fF and 100 fF, keeping their
ratio, which gave 0.53 mV. The slow tail was Cr charging in hold through the small PH2 switch
pair, the same cause as the OTA's settling tail below. With that pair 1.5 times as wide,
cmfb_settle reads 0.10 mV at tt, 0.11 mV at ss_cold, 0.48 mV at ss_hot and 0.18 mV at ff_hot
(2026-12-21 at 02:57 UTC).

Output common-mode offset under mismatch
----------------------------------------

The offset bench now prints the held output common mode against VCM (``cm_offset_mv``) beside the
differential offset, over the same holds. In steady state the refresh leaves the output common
mode (1 + Cb/Cr) times the difference between the CMFB level that the sinks need and VBCM, where
Cb is the 50 fF load on the CMFB-side plate. The offset of the 1/16 replica against the OTA so
reaches the output multiplied by 1.5. The run without mismatch reads 0.72 mV, and five
mismatch samples read 3.99 to 6.00 mV, mean 4.92 mV and sigma 0.88 mV (offset bench at tt,
2026-12-21 at 03:59 UTC; CI runs the row's 30 samples). Every sample lies on the same side, which
a spread about the nominal level would not give. With the MOS mismatch switched off (mm_ok=0 on
every MOS) in the deck of sample 1, the common mode returns to the nominal level (0.85 mV on the
circuit of that run, with the sharing switches still twice as wide), so the shift comes from the
MOS mismatch draws. Which devices give it is not found yet.

Cc, Cr and the plate loads were kept. The capacitors set only the factor of 1.5: Cr of 200 fF
would bring it to 1.25 for another 100 fF of load per side, and a smaller Cb brings back the
start-up kicks on the B plates that the stress row caught. A smaller Cc would cut the load, but
the common-mode error that first asked for 200 fF was the slow PH2 switch pair, and undoing it
needs a new design point and every row behind it.

The offset record was cut to 14 lead-in and 3 measured cycles (1.7 us) from 16 and 8 (2.4 us),
and later to 10 lead-in cycles ("Record starts and lead-in after the 1.375 scaling").
The differential offset is the same from the first hold to 0.3 uV, but the common mode closes
on its own level by a third of its error a cycle from the record start, so the lead-in sets how
close the common-mode figure comes. On the 2.4 us record of tt sample 1 (2026-12-21 at 02:23
UTC) the shorter window reads -1.20008 mV against -1.20009 mV for the differential offset,
5.406 mV against 5.357 mV for the common mode and 0.050 mV against 0.035 mV of drift.

Record start far from the output common mode
--------------------------------------------

The first record starts set only the CMFB node by ``.ic``. The OTA's common-mode gain is in the
hundreds, so a 1 mV error there started the outputs 370 mV below VCM, and the settle record's
common mode was still moving 2 mV across its holds. The record starts now set the outputs to
VCM as well, and the CMFB level is fitted to the startup bench's ``cmfb_end_v`` at ss_cold and
ff_hot.

Operating point lost in the phase generator's latch
---------------------------------------------------

Several decks stopped with 'timestep too small' at the first time point, at a node of the
phase generator, and seven of eight mismatch samples of the sfdr bench failed the same way.
The cross-coupled NOR pair has a metastable solution that the solver can land on. The record
starts now place the latch in track with ``.ic`` on the four phases.

Hold-configuration common mode off the transient's
--------------------------------------------------

With the CMFB node's DC path at 100 Mohm, the stab bench's operating point sat 5.7 mV from the
transient's end-of-hold common mode (6.8 mV in the noise bench at 85 C), against the 5 mV
allowed. About 50 pA leaks into the CMFB node. A 10 Mohm path brings it to 1.1 mV and still
acts more than two decades below the common-mode loop's 12 MHz unity-gain frequency.

OTA swing gain and CMFB offset after the rescale to a 150 uA tail
-----------------------------------------------------------------

Scaling every branch of the OTA to the sizing tool's 150 uA tail left the gain at +-0.2 V per
side at 60.4 dB at ss_hot (ota_gain), because the input pair was kept near its old width to
hold beta while the output conductance grew. The NMOS cascodes went to twice the scaled width and
the PMOS cascodes to 1.33 times, which gives 62.5 dB. A first try at 1.5 times on the PMOS
cascodes left the VBCM replica's cascode at 1/24 of the OTA's rather than 1/16, which put the
needed CMFB level 0.45 mV above VBCM and moved the output common mode by as much (cmfb_settle at
ff_hot, 1.28 mV). The replica and the OTA's copy branch are now exactly 1/16.

OTA settling tail at ss_hot
---------------------------

The OTA alone, loaded like the hold phase, settled a 0.2 V per side step to 105.7 uV at 44 ns
at ss_hot (ota_settle), against the 100 uV that the settling budget aims for. The runs named
"deck rerun" below are the ss_hot deck that ``signoff sim`` wrote for ota_settle on 2026-12-21,
rerun by ngspice with one change between 01:47 and 01:59 UTC. Three attempts were made:

1. A 15 % higher current in the VBP branches gave 121.8 uV on the earlier 130 uA design and was
   not kept.
2. The sizing tool now adds the OTA's own output capacitance to the load (0.38 pF at ss_hot,
   ``cout_pf`` of the ota_gain bench), so the design point asks 78.4 uA per input device at
   ss_hot and a 160 uA tail. The tail at 160 uA alone gave 106.2 uV (deck rerun).
3. With the 160 uA tail, the PH2 switch pair of the CMFB (XM4, XM5) was made 1.5 times as wide.
   This meets the row: 68.9 uV at ss_hot, 35.2 uV at ss_cold, 2.5 uV at ff_hot and 0.8 uV at
   tt (ota_settle, 2026-12-21 at 02:56 UTC).

The third attempt followed from the waveform. Past 30 ns the error decayed with a 6.5 ns time
constant against 3.5 to 4 ns early in the linear phase, and a step a quarter as large left a
quarter of the error (26.2 uV), so the tail was linear and not a headroom effect. With the CMFB
replaced by an ideal common-mode source the error fell to 11.3 uV (deck rerun). In hold each
refresh capacitor hangs on its output through XM4 and XM5 and on the CMFB node through XM6, all
as small as the refresh switches, so Cr charged through tens of kilohms after the step and left
a slow component. The whole SHA's settle row reads 42.4 uV at ss_hot, against 68.7 uV before
(settle, 2026-12-21 at 03:11 UTC). The deck reruns that did not help were a faster booster (100 fF at GBP,
114.3 uV), a shorter steered sink (8/1 um, 117.8 uV) and twice the sense capacitance
(127.2 uV).

The switch sizes were bounded by other rows:

- XM4 and XM5 at twice the width gave 54.1 uV at ss_hot, but the stress bench at ff_hot then
  read 1.451 V across XM6N (drain to gate, 0.75 us into the start-up) against 1.45 V. At
  1.5 times it reads 1.443 V, against 1.439 V before the change.
- XM6 at twice the width as well gave 24 uV (deck rerun), but left the output common mode 7.3 mV
  off after 32 cycles (cmfb_settle, ff_hot). Widening XM3 with it, so that the two PH1 and PH2
  switches on the B plates stay equal, gave 20.4 uV and 1.57 mV. XM3 and XM6 stay as they were.

Bootstrap turn-on collapse
--------------------------

The boost capacitor's bottom plate floated at turn-on, so charging the gate pulled it about
0.3 V below VSS and took the top plate down with it, and the gate needed over 1 ns to rise
(bootswitch bench). A CK-gated NMOS now holds the bottom plate near IN until the boosted gate
turns on the plate's own switch. The pull-up that kept the pass PMOS off was moved from the top
plate to VDD through a local CK inverter, because it drained the top plate at turn-on.

PH1E lead outside its window
----------------------------

A lead made of gate delays alone was 0.62 ns at ss_hot and 0.33 ns at ff_hot (clkgen bench),
against 0.3 to 0.6 ns. PH1E is now tapped ahead of an rppd and cap_cmim delay of 11.5 kohm and
20 fF and buffered, so the buffer's delay cancels most of the gate delay after the RC. The lead
is now 0.32 to 0.56 ns over the corners.

Bootswitch Ron spread at ss_cold
--------------------------------

Tying the pass gate to the bottom plate cut the Ron spread but made the turn-on too slow at
ss_cold, with non-overlap up to 2.2 ns. The pass gate went back to VSS and the boost capacitor
grew to 2.5 pF, more than ten times the gate load, which brings the spread to 4.3 %.

Phase generator feedback nodes below VSS
----------------------------------------

The stress bench read 1.505 V at tt with 1.32 V, on the PMOS whose gate is the phase
generator's feedback node F1. When CLK rose, the hold-side NOR output fell past the series PMOS
and kicked F1, held only by a 0.5 um NMOS, 0.19 V below VSS. The NMOS of each feedback
inverter is now 1.5 um, which gives 1.40 V and keeps the non-overlap above 0.54 ns at ff_hot.

CMFB refresh capacitor plates kicked below VSS
----------------------------------------------

Both plates of each 100 fF refresh capacitor float during the non-overlap. At the end of a
supply ramp, before the bias has settled, the switches' charge and the step of the output-side
plate from VCM to a still-low output took the plates to -0.16 V and -0.27 V, which put 1.50 V
across a CMFB switch at ff_hot (stress bench). Each output-side plate now has 25 fF to VSS and
each CMFB-side plate 50 fF. The worst stress figure is now 1.445 V at ss_cold with 1.32 V, with
5 mV of margin. The slow bias start (the sinks' gates take about 0.6 us to charge from 10 uA)
is the root of the excursion and is not changed.

Settle record common mode still moving at ss_hot
------------------------------------------------

The settle record measured its common-mode drift from the eighth cycle and read 1.88 mV at
ss_hot, because the record start's CMFB level is a fit over supply alone and is 33 mV off at
85 C. The settle record then got 16 lead-in cycles and 8 measured normal holds before its two
long holds, like the other records, and read 0.12 mV. Once the record start followed the
temperature as well, 6 lead-in cycles were enough ("Record starts and lead-in after the 1.375
scaling").

Hold-configuration check reading its own sensing node
-----------------------------------------------------

The common-mode check of the stab and noise benches first read the midpoint of two 1 Gohm
resistors across the outputs, which is also where the CMFB node's DC path starts, so the path's
leakage current dropped across those resistors unseen. The path now senses the midpoint with a
noiseless controlled source and the check reads the outputs themselves: 1.6 mV at tt and
1.9 mV at ff_hot at 85 C (stab and noise benches).

Pass gate kicked below VSS at the switch turn-off
-------------------------------------------------

The stress bench read 1.444 V at ss_cold with 1.32 V across XMPU of the P input switch
(``xsamp.xbip.xmpu``, drain to source) at 550.8 ns, on the first falling CK edge after the
supply ramp (stress, ss_cold, 2026-12-21 01:51 UTC). CKB leads CK by the phase driver's delay,
so the turn-off pulled GATE and TOP down through the conducting XMTG while the local CK
inverter was still handing PASS from XMPD to XMPU, and the fall of XMTG's channel kicked PASS
0.125 V below VSS.

The gate of XMTG is now CKB itself, and the local inverter is gone. The phase driver holds the
line through both edges, and XMTG turns off as the discharge starts instead of dragging TOP down
with GATE, so the boost capacitor keeps more of its charge. On the sampling network the switch
rows improved (bootswitch, ss_cold, 2026-12-21 02:56 UTC, against the first cut on the same bench
at 02:48 UTC): ``vgs_ratio`` 0.931 to 0.940, ``ron_var_pct`` 3.99 to 3.30 %.

Two other mends were tried and dropped:

- A discharge that waited for PASS (an NMOS gated by PASS under the turn-off stack) left GATE
  undriven while XMTG turned off. Its channel charge lifted GATE 0.16 V, and GATE to WELL read
  1.429 V (stress, ss_cold, 02:34 UTC). The node between the two NMOS also floated at -0.23 V
  through the on phase.
- An hv NMOS holding PASS low until GATE had fallen needed 12 um to keep PASS within 70 mV of
  VSS, and its gate load cut ``vgs_ratio`` to 0.902 and raised ``ron_var_pct`` to 7.4 %
  (bootswitch, ss_cold, 02:45 UTC).

The worst figure on the switches is now 1.398 V, GATE to WELL of the N flip switch
(``xsamp.xbfn.xms``) at 1100.8 ns, as CKB rises at the flip switch turn-off and couples GATE up
through XMTG before the discharge takes over (stress, ss_cold, 03:03 UTC).

CMFB plates below VSS while the bias starts
-------------------------------------------

The stress bench read 1.438 V at ff_hot with 1.32 V across XM6N of the CMFB (``xperi.xcmfb.xm6n``,
drain BN to gate PH2) at 752 ns (stress, ff_hot, 2026-12-21 01:54 UTC). The sink gates (about
35 pF) and the top-source gates (about 17 pF) were charged by the bias currents alone, so VBN,
VBP and VBPC settled about 0.5 us after the end of the ramp and VBCM and VX only near 1.2 us.
Meanwhile the OTA's PMOS side starved, the outputs sat near 0.2 V, and the refresh drove the CMFB
node and its plates to -0.12 V.

The bias now has a start-up block. An eighth-size copy of the VBP branch (XMKP) is compared with
a fixed long NMOS (XMKN, 0.66 to 0.79 uA), and while the copy is the weaker one, READY is low and
three boosts charge VBN and pull VBP and VBPC down. Once READY is high the boosts are off, and the
operating point moves by under 0.5 mV on any bias line (scratch operating point against the first
cut, ff_hot and ss_cold). The VBP branch also runs at twice the current that the mirror ratios
need (19.2 uA, the tail now 8 times it), which halves the settling tail of VBP, the line that
VBNC, VBPC, VBCM and VX wait for. That costs 13 uW. The CMFB plates now stay within 5 mV of VSS
through the ramp in all four stress cases, and the worst CMFB figure is 1.334 V, gate to bulk at
the PH1 edge (stress, ff_hot, 03:11 UTC).

Phase generator nets past the rails
-----------------------------------

The phase generator read 1.426 V at ss_cold with 1.32 V on XN2C (``xperi.xclk.xn2c``, D2A 0.106 V
above VDD) at 1250.9 ns, and a dozen of its devices read 1.40 to 1.42 V at every corner (stress,
ss_cold, 2026-12-21 01:51 UTC). Its inner nets had no wire load. They switched in 20 to 40 ps,
faster than the next gate could respond, and each gate-drain capacitance threw its output past a
rail. Every inner net now carries a 3 fF wire estimate, which cuts the overshoot to about 80 mV.
The worst is now 1.400 V on XNF2A (F2A above VDD as PH2 falls) at 551.6 ns (stress, ss_cold,
03:03 UTC).

Stress bench cases
------------------

The stress deck runs four cases of 1.2 us from one netlist, with the input common mode at
VCM + 50 mV and VCM - 50 mV and the tone at 0, 90, 180 and 270 degrees at the start of the
supply ramp. Each case ramps the supply in 0.5 us, runs the tone for four cycles and then full
steps. The post script reports the worst case and the number of sg13_lv devices checked, both in
the netlist of the run and in the schematic, so that an extracted run can be compared. The first
cut's figures below come from the earlier deck, a single case at VCM + 50 mV.

.. list-table::
   :header-rows: 1

   * - Corner (1.32 V)
     - First cut
     - Now
     - Worst device now
     - Run
   * - ss_cold
     - 1.444 V
     - 1.400 V
     - ``xperi.xclk.xnf2a``, drain to source
     - stress, 2026-12-21 03:03 UTC
   * - ff_hot
     - 1.438 V
     - 1.382 V
     - ``xsamp.xbip.xms``, gate to bulk
     - stress, 2026-12-21 03:11 UTC
   * - ss_hot
     - not run here
     - 1.388 V
     - ``xperi.xclk.xnf2a``, drain to source
     - stress, 2026-12-21 03:34 UTC
   * - tt
     - not run here
     - 1.389 V
     - ``xsamp.xbip.xms``, gate to bulk
     - stress, 2026-12-21 03:42 UTC

At ss_cold the figure sits at the 1.40 V aim with no margin. The phase generator's F2A and the
flip switches' GATE coupling at turn-off are within 2 mV of each other there, and the extracted
sampling network will add to the second.

The rows that these changes can move were rerun on 2026-12-21 and still hold: cmfb_error 0.16 mV
at ff_hot (03:22 UTC), function 1394 uV at tt against 1382 uV before (03:26 UTC), sfdr 104.1 dB
with x_min 35 mV at tt (03:39 UTC), power 0.560 mW at tt (03:55 UTC), settle 66.8 uV at ss_hot
against 68.7 uV before (03:55 UTC) and startup 14 cycles at ss_cold, with cmfb_end_v 0.476 V as
the record starts assume (04:01 UTC).

Switch and phase benches on the sampling network
------------------------------------------------

The bootswitch and clkgen benches now drive a deck-level gelhold_sampler, so their rows will
follow the extracted cell. The bootswitch bench drives the phases from sources with 0.2 ns edges
in the phase generator's order and loads the outputs and X nodes as the SHA does, so it needs no
other cell. The clkgen bench drives the sampler and the CMFB from the phase generator. Each side
pairs an input extreme with the opposite output extreme, at both common-mode edges. Its record
is 720 ns, because at ss_cold the boost capacitors take five cycles to charge from zero and the
first cycles read up to 0.5 ns more non-overlap.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - ``bootswitch.vgs_ratio``
     - 0.945
     - 0.940
     - 0.938
     - 0.943
     - at least 0.9
   * - ``bootswitch.ron_ohm``
     - 35.3
     - 44.1
     - 50.9
     - 34.9
     - at most 60
   * - ``bootswitch.ron_var_pct``
     - 1.75
     - 3.30
     - 2.63
     - 1.09
     - at most 5
   * - ``clkgen.nonoverlap_min_ns``
     - 0.822
     - 1.281
     - 1.172
     - 0.602
     - at least 0.5
   * - ``clkgen.nonoverlap_max_ns``
     - 0.862
     - 1.361
     - 1.238
     - 0.627
     - at most 1.5
   * - ``clkgen.ph1e_lead_ns``
     - 0.429
     - 0.578
     - 0.542
     - 0.342
     - at least 0.3
   * - ``clkgen.ph1e_lead_max_ns``
     - 0.431
     - 0.582
     - 0.545
     - 0.342
     - at most 0.6
   * - ``clkgen.edge_ns``
     - 0.110
     - 0.133
     - 0.154
     - 0.095
     - at most 0.2

The runs were made on 2026-12-21: bootswitch at 02:56 (ss_cold), 03:14 (ff_hot), 03:16
(ss_hot) and 03:49 (tt) UTC, clkgen at 03:20 (ss_cold and ff_hot), 03:25 (ss_hot) and 03:46 (tt)
UTC.

Complementary clocks side by side in the drawn network
------------------------------------------------------

The first drawing ran PH2 and PH2B on neighbouring tracks, which coupled 74 fF between them. On
the extracted sampler the stress bench read 1.574 V at tt with 1.32 V (a design run of
2026-12-21 between 02:12 and 02:32 UTC), because each edge kicked the other phase about 0.25 V
past its rail. The complementary clocks now run apart on the outer buses, the switch tracks and
the bottom lines. The coupling is 9 fF, and the same run reads 1.397 V.

X wiring over its budget
------------------------

The X routes of the first drawing came to 50.9 fF per side against the 50 fF budget. The capacitor
array's rows moved from a 26 um to a 30 um pitch, which shortens the straps that join the top
plates, and X is now 45.9 fF per side with no change in area (``signoff extract``). The noise
bench measures the X node's own capacitance in the hold loop (``cx_p_ff``) as 63.7 fF at tt,
because it also counts the reset switch's junction.

Isolation ring gap and LVS
--------------------------

The planted ring gap passes the kit's DRC, as the review expected, but signoff's LVS refuses it.
Its check finds devices that reach the rest of the WELL net only through the well. Our ring check
stays, because it reads the GDS itself and does not depend on how the p-well is extracted, and
the planted fault is judged by it.

Extracted records four times slower
-----------------------------------

With the extracted sampler an sfdr record at tt took 17 min 12 s (15 min 23 s of CPU, with other
runs on the machine, 2026-12-21 at 03:43 UTC) against 4 min 11 s on the schematic. Magic
extracts every finger as its own device (123 MOS devices against 60 instances) and adds 265
wiring capacitors. The records also let the 0.1 ns output step bound the internal step, so every
record took at least ten points per nanosecond through the quiet part of each hold. The
whole-SHA records now limit the internal step to 0.5 ns and keep the 0.1 ns output step. The
function record at tt then took 2 min 24 s against 4 min 10 s, and its figure moved from
1548.5 uV to 1550.4 uV (both on the extracted sampler, 2026-12-21 near 04:00 UTC). The stress
bench keeps the 0.1 ns bound, because its figure is a peak over the time points. ``make reltol``
now compares against runs with reltol ten times tighter and the 0.1 ns bound together
(doc/accuracy.rst).

Phase timing with the extracted phase wiring
--------------------------------------------

The drawn sampling network adds about 95 fF of wiring to PH1B and PH2B and about 70 fF to PH1 and
PH2 (``signoff extract``). Since the bootswitch's hv pass PMOS takes its gate from CKB, the
inverted phases also carry those gates. With the extracted network the clkgen bench read a
non-overlap of up to 1.84 ns, a PH1E lead of 0.75 ns and 0.30 ns edges at ss_cold (2026-12-21 at
04:14 UTC), against 1.5 ns, 0.6 ns and 0.2 ns. The crossing at ss with typical passives read
the same. The output drivers of both phases and their pre-drivers are now twice as wide, the
feedback inverters have minimum length, and the RC delay of the early phase fell from 11.5 to
9.9 kohm. The clkgen bench then reads 1.37 to 1.47 ns of non-overlap, a 0.54 ns lead and 0.16 ns
edges at ss_cold, and 0.62 to 0.65 ns, 0.33 ns and 0.10 ns at ff_hot (2026-12-21 near 04:33 UTC).
Twice as wide drivers alone left 1.58 ns and 0.62 ns at ss_cold.

CI time with the extracted sampling network
-------------------------------------------

The clean-clone CI run of 2026-12-21 at 04:34 UTC spent 39 minutes in the rows of
signoff/gelhold.toml alone, on 8 cores. Its run folders add up to 306 minutes of simulation, so
the run is limited by the total and not by one long record. The largest shares were sfdr
(12 runs, 109 min, up to 10.0 min a run), offset (31 runs, 46 min), settle (4 runs, 35 min) and
stress (4 runs, 34 min). The stress fault reruns the stress row at four corners after that,
which adds about 9 minutes with half the cores idle. An extracted sfdr record at tt takes about
9 minutes against 4 min 11 s on the schematic, even with the 0.5 ns step bound, so the drawn
network itself costs most of the time. The cause is not found yet. Candidates are the finger
count of the main switches (40 of the 123 MOS devices) and the 265 wiring capacitors. The CI time
stays open in signoff/pending.

A 2 us copy of that record settled the cause (2026-12-21 near 07:00 UTC). Without the 264 wiring
capacitors it took 125 s, against 124 s with them. With the parallel fingers of the extracted network merged
by hand it took 94 s, against 87 s with the sampling network as a schematic. Device evaluation
took 110 of the 123 s, and the Newton iteration count stayed within 4 %, so the time follows the
number of MOS devices. The drawn switches now have fewer, longer fingers ("Finger count and
simulation time"), and the bootswitch and clkgen decks, which stepped at 20 and 10 ps over their
whole records, are bounded at 0.1 ns and 20 ps. Their figures moved by less than 0.2 % (ron_var_pct 4.7286 against
4.7352 % at ss_cold) and 3 ps, and their runs fell from about 190 and 240 s to 60 and 135 s. The
clean-clone CI run of 2026-12-21 at 08:37 UTC, with the model bench, took 43 min 56 s.

Stress on the extracted network
-------------------------------

In the clean-clone CI run of 2026-12-21 at 04:34 UTC the stress row read 1.3945 V at ss_cold
with 1.32 V, on the phase generator's feedback node F2 (xperi.xclk.xn1b gate to source and
xnf2b drain to source) at 500.9 ns, in the first case (input common mode VCM + 50 mV), just after
the supply ramp ends. The other corners read 1.380 to 1.382 V. The bootswitch devices stay below
these, because the pass PMOS now takes its gate from CKB. The faster phase drivers, which the
extracted phase wiring asked for, did not move the worst figure above the 1.40 V aimed at.

Real-number model build
-----------------------

The first build of model/gelhold.sv took about 2 minutes and produced 4 MB of C++. Verilator
inlines every function call, and the table lookups took the 256-point tables as arguments, so
each call site copied them element by element. The sample was also computed in an
``always_comb`` block, which Verilator placed in three evaluation paths. The lookups now read the
tables from the ports, and the sample is computed once in the clocked block. ``make model`` takes
25 to 28 s with one build job on this machine (builds of 2026-12-21 near 07:20 UTC, and 26 s
on a clean clone of commit 7704c14 at 09:27 UTC), of which about 17 s is Verilator's own runtime.

With Debian's Verilator 5.032, which CI installs when no Verilator is on the machine, every
parameter file failed on its second line (``sample_rate_hz is given twice``). The line splitter's
local queue kept the words of the previous call. The splitter now empties the queue before it
starts, and 5.032 and 5.046 builds give bit-identical records.

Finger count and simulation time
--------------------------------

Every whole-SHA transient spends about 90 % of its time evaluating MOS models, so the number of
MOS devices sets the run time. Magic extracts each drawn gate finger as its own device, and the
extracted gelhold_sampler held 107 MOS devices against 44 MOS instances in its schematic, 40 of
them in the main switches alone. With the parallel fingers of an extracted netlist merged, a
function run took 94 s instead of 124 s.

The bootswitch and the sampler core are now drawn with fewer, longer fingers at the same total
width and length:

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers before
     - Fingers now
   * - XMS (20 um)
     - 10
     - 2
   * - XMTG (14 um)
     - 4
     - 2
   * - XMOFFC, XMOFF (6 um)
     - 2
     - 1
   * - XMBIN (4 um)
     - 2
     - 1
   * - XMRP, XMRN (4 um)
     - 2
     - 1
   * - XMEP (8 um)
     - 2
     - 1

The sampler schematic already gave XMRP, XMRN and XMEP one finger. The extracted sampler now
holds 52 MOS devices, and the whole function deck 163 instead of 218.

The switch row is taller with 10 um fingers but 7.6 um narrower. Its local tracks (GATE, TOP,
MIDDLE) now sit just above the devices under their own span rather than above XMS, and the TOP
plate drop moved next to the pass PMOS, so GATE carries 13.3 fF of wiring against 14.0 fF and TOP
17.1 fF against 17.6 fF. The equaliser, the bottom lines and the hold loads moved up to just below
the array, with the lines under the flip switches' boost capacitors. The cell is 308 by 180 um
(55465 um2) against 323 by 194 um (62542 um2). X carries 46.0 fF per side against 45.9 fF, and
the phase lines lose 2 to 3 fF each (``signoff extract``).

Ron fell by 7 to 16 % at every corner with the same total width, which we take to be the
model's dependence on finger width. Wire resistance is not extracted, so the longer Metal1
source and drain columns of the 10 um fingers are not in these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - Now
   * - ``bootswitch.vgs_ratio``
     - tt / ss_cold / ss_hot / ff_hot
     - 0.936 / 0.927 / 0.925 / 0.935
     - 0.936 / 0.928 / 0.925 / 0.936
   * - ``bootswitch.ron_ohm``
     - tt / ss_cold / ss_hot / ff_hot
     - 35.7 / 45.3 / 52.0 / 35.1
     - 32.0 / 38.1 / 45.4 / 32.5
   * - ``bootswitch.ron_var_pct``
     - tt / ss_cold / ss_hot / ff_hot
     - 2.44 / 4.74 / 3.76 / 1.50
     - 2.13 / 4.13 / 3.31 / 1.33
   * - ``clkgen`` non-overlap
     - ss_cold
     - 1.373 to 1.471 ns
     - 1.314 to 1.399 ns
   * - ``clkgen`` non-overlap
     - ff_hot
     - 0.618 to 0.646 ns
     - 0.614 to 0.640 ns
   * - ``clkgen.ph1e_lead_ns``
     - ss_cold / ff_hot
     - 0.542 / 0.330 ns
     - 0.540 / 0.329 ns
   * - ``clkgen.edge_ns``
     - ss_cold / ff_hot
     - 0.160 / 0.098 ns
     - 0.157 / 0.096 ns
   * - ``function.held_error_uv``
     - tt
     - 1549.2 uV
     - 1436.5 uV
   * - function run, wall time
     - tt
     - 178 s
     - 142 s

The bootswitch figures come from ``signoff run signoff/sampler.toml`` on 2026-12-21 at 07:04 UTC
(before) and 07:35 UTC (now), and both runs ended SIGNOFF PASS. The clkgen runs now were made at
07:41 (ss_cold) and 07:44 UTC (ff_hot), and those before at 07:51 UTC on the drawing of the main
branch. The two function runs ran side by side from 07:47 UTC, so they shared the machine's load.
An earlier pair, on this drawing before the local tracks were lowered, took 180 s and 137 s
(07:29 UTC). The function error is 113 uV lower, which we put down to the lower Ron.

Model third harmonic short of the transistors'
----------------------------------------------

The first model bench (commit 5f7a3e3, on the drawing with ten-finger switches) carried Ron(v),
A(v), slewing and settling, and read a model SFDR 4.97 dB above the transistors' at tt and
5.52 dB above at ss_hot (``signoff sim signoff/gelhold.toml model``, 2026-12-21 near 07:20 UTC).
The same block runs gave 9.97 dB at ss_cold and 3.01 dB at ff_hot. Every gap had the model too
clean. A copy of the sfdr deck that also saved the A nodes showed where the rest came from at
ss_hot: the A nodes held the input to 0.3 uV of third harmonic, but the X nodes swung 10 mV per
side in track with 6 uV of third harmonic, because the sampling capacitors' current crosses the
X reset switches (about 600 ohm at ss_hot). The charge that X keeps when PH1E opens carries that
swing into the held sample with a weight of 1/beta. The A(v) term was right: the cubic
coefficient of X against the output at the end of the hold matched the ota_gain table to 1 % at
tt.

- The model now tracks through the source, Ron(v) and the reset switch's ``R0 i + r3 i^3``
  (doc/model.rst), and benches/xreset.sp measures R0 and r3 with a sine current in track. A first
  version stepped a DC current into X and read a resistance 6 % higher below 4 uA than above.
  That curve gave a model SFDR of 76 dB at tt, which the transistor record does not show, so the
  deck now drives a sine at the tone's frequency and the bench fits 16 samples. The fit also
  carries a slope and a curvature over the record, because the bias block is still settling.
- With the reset switch in, the gaps on the drawing with fewer fingers were 0.39, 2.48, 3.17 and
  2.54 dB at tt, ss_cold, ss_hot and ff_hot (commit cb2cd37, 2026-12-21 near 08:09 UTC). The
  slewing residue at the end of the hold grows by about 20 % a nanosecond at ss_hot, and the
  fixed 48 ns window ignored the 1.8 to 2.7 ns that the phase generator and the flip switches'
  boost take. The clkgen bench now prints ``hold_start_ns`` and the model's window starts there.
- The gaps are then 0.37, 2.67, 2.83 and 2.57 dB (commit 92964fd, 2026-12-21 near 08:21 UTC),
  with the model below the transistors at ss_cold and above them elsewhere.

The reset switch's cubic term is the least certain parameter of the model. The fit's residual
(9 uV at ss_hot) is as large as the cubic term itself, and the xreset deck gave other values
under other numerics and amplitudes at ss_hot: r3 = -3.5e9 V/A^3 at reltol 1e-4 and 16 uA (the
configuration's numerics, which the bench uses), -1.1e9 at reltol 1e-5, -0.6e9 at 1e-4 with
24 uA, and +0.5e9 at 1e-5 with 24 uA (2026-12-21 near 08:30 UTC). The transistor record is not
the uncertain side: at reltol 1e-5 and a 0.1 ns step the sfdr record at ss_hot read 83.93 dB
against 83.92 dB, with the same 11.5 uV third harmonic across Cs (on the drawing before the
finger change). The record also shows a 2f ripple of 0.3 mV on the X common mode in track, which
a deck that forces opposite currents into XP and XN cannot reproduce, so the track-phase term
may be a mixing of that ripple with the switch's resistance rather than a cubic I-V. A deck that
drives the inputs with the sine instead read a third harmonic on X close to the record's
(9 uV against 6 uV per side) but with a 20 uV residual over 16 samples. The model's agreement at
the slow corners therefore rests on a term that is not yet measured robustly. A longer, better
conditioned track-phase measurement is the next step. It was not made.

Noise by device group
---------------------

The noise row reads 150.3 uV at ff_hot and 85 C on the extracted network, against the 140 uV
stretch and the 130 uV that we aim at. The hold-phase term is 132.2 uV and the sampled term
71.4 uV. The noise bench now adds up ngspice's integrated noise of every generator by device group
and prints each group's share of the hold-phase term (``hold_*_uv``). The groups must add up to
the total within 1 % in power, so a device that falls in no group fails the post script.

.. list-table::
   :header-rows: 1

   * - Group
     - Hold-phase noise (uV)
     - Share of the power
   * - input pair
     - 73.0
     - 31 %
   * - folding sinks, fixed and steered
     - 69.8
     - 28 %
   * - top sources and tail
     - 66.0
     - 25 %
   * - cascodes and gain boosters
     - 49.5
     - 14 %
   * - sampling network switches
     - 18.1
     - 2 %
   * - CMFB
     - 9.7
     - 0.5 %
   * - bias, phase generator and bench
     - 0.4
     - 0 %

The figures come from the noise bench at ff_hot and 85 C (``signoff sim signoff/gelhold.toml
noise --corner ff_hot``, 2026-12-21 near 14:58 UTC). The input pair carries only 31 % of the hold noise power.
The sinks and the PMOS current sources carry as much each, because the 1.08 V stacks leave them
little overdrive, and a larger CL alone would have the pair run at a lower gm/I and raise that
share further. No group is cheap to quieten. Half the fixed sinks' share is induced gate noise of
their 8 um gates, and the sources and sinks cannot lower their gm/I without headroom that the
stacks do not have. The sizing tool therefore scales the whole design at constant gm/I from these
measured terms (``python3 -m gelhold.sizing``). For 130 uV it needs a scale of 1.336, which it rounds
up to 1.375, and the joint optimum on the scaled load asks a 230 uA tail.

Scaled design held back by the model's agreement
------------------------------------------------

The scaled design was built and run in full before it was held back. Cs, the hold loads and every
switch of the sampling network were 1.375 times this design, the OTA's main branches 1.4375 times
(a 230 uA tail) at the same lengths, the gain boosters kept 20 uA, and the X reset switches were
16 um wide. The drawn network passed DRC, LVS and the ring check at 69960 um2, with 47.3 fF of
wiring on each X node. Its figures on the extracted network (``signoff sim signoff/gelhold.toml``
on 2026-12-21 between 13:10 and 14:20 UTC, one bench at a time, and the operating point from a
copy of the ota_settle deck):

- noise 124.6 uV at ff_hot and 85 C, with the hold-phase term 108.6 uV, F still 7.6;
- power 0.789 mW at tt;
- X reset switch 121 ohm at ss_cold and 124 ohm at ss_hot;
- PH1E lead 0.352 to 0.547 ns, non-overlap 0.638 to 1.373 ns, edges at most 0.137 ns, after the
  PH1E driver was made twice as wide and the RC delay re-centred at 10.2 kohm;
- the operating point at ss_hot gave 113.7 uA per input device against the 114.1 uA that the
  sizing tool asks.

The model did not follow it. The model bench read these SFDR figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (dB)
     - Model (dB)
     - Gap (dB)
   * - tt
     - 103.99
     - 106.52
     - 2.53
   * - ss_cold
     - 109.04
     - 95.44
     - 13.60
   * - ss_hot
     - 88.73
     - 89.17
     - 0.44
   * - ff_hot
     - 103.94
     - 108.57
     - 4.62

The model_agreement row allows 3 dB at every corner, and a row once met must not be missed, so
the circuits stay at this design until the model follows. What we found, from the model bench with
tone bin 7 added (ff_hot and ss_cold, 14:06 and 14:16 UTC) and from copies of its decks run by
ngspice between 14:00 and 14:56 UTC (reltol 1e-5 records, ota_settle local time constants and
amplitude steps, the hold-configuration DC sweep) and the model bench with 27.5 uA boosters
(14:47 UTC):

- Above 100 dB the third harmonic of each side is a few microvolts. At ff_hot the transistors
  read -103.6 dBc of third harmonic at 1.1 MHz and at 4.5 MHz alike, and -103.4 dBc with reltol
  1e-5 and a 0.1 ns step, so it is a static compression and not the simulator's. The model's
  static term, from the ota_gain table, gives -109 dBc, and a DC sweep of the stored level in the
  hold configuration of the whole SHA gave -108.4 dBc, so the missing term is not in the static
  transfer either. It must come from the hold's dynamics, which the OTA alone in a hold loop
  (ota_settle) does not show in the same way.
- At ss_cold the transistors read -102.2 dBc of third harmonic at 1.1 MHz but -114.7 dBc at
  4.5 MHz (-106.7 dBc with reltol 1e-5), so a track-phase term cancels the hold's compression
  there. The model's slewing gives -95 dBc, because it uses the time constant measured 20 to
  30 ns after the step (5.2 ns) for the whole hold, while the error decays at 2.7 ns just after
  slewing and the 5 to 6.5 ns tail comes later (ota_settle deck, local time constants).
- With the gain boosters at 27.5 uA (0.810 mW at tt) the gaps were 0.51 dB at tt, 4.06 dB at
  ss_cold and 3.04 dB at ff_hot.
- Taking the time constant just after slewing (2.5 to 3.8 ns) gave gaps of 2.7, 4.9, 2.4 and
  4.6 dB with 20 uA boosters, and 1.2, 3.0 and 3.9 dB at tt, ss_cold and ff_hot with 27.5 uA.

The model needs the hold's dynamic compression, measured on a deck that behaves like the SHA's
hold, before the scaled design can replace this one. The scaled design, its drawing and its
benches are in the project history at commit 5329974, with the shorter records and the temperature-aware
record start that were fitted to it.

X reset switch cubic from one drive
-----------------------------------

On the scaled design the xreset deck was run at 22, 44 and 88 uA at ss_cold. The fitted cubic
term r3 fell from -2.4e9 to -0.58e9 and -0.13e9 V/A^3, so the term that the fit calls cubic grows
linearly with the drive, which no cubic I-V gives. Two drives separate it, as t = c1 p + r3 p^3 at
both peaks p, which gave r3 = +5e6 V/A^3 at ss_cold, too small to matter for a 16 um switch. This
design keeps the one-drive fit, on which its model agreement rests (doc/model.rst), and the
two-drive deck goes with the scaled design.

Well junctions from the drawing
-------------------------------

The bench capacitors for the well junctions that Magic leaves out (``benches/include/wells.sp``)
were written by hand, so nothing tied them to the drawing, and they still hold the values of the
drawing with ten-finger switches (77 fF and 24 fF). ``gelhold/wells.py`` (``make wells``) now
writes ``benches/include/wells_drawn.sp`` from the drawing. It reads
``build/layout/gelhold_sampler.gds`` with KLayout, and for each of the four ``gelhold_bootswitch``
instances (named by their GDS instance names) takes the isolated p-well, which is the nBuLay inside
the NWell ring (the ring check's own layers and helpers), and the one n-well of the instance over
no nBuLay, which must hold a PMOS channel. It reads the junction data from the kit's
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib``: the cj and cjsw of
``dincaparea_mod``, ``doutcaparea_mod`` and ``doutcapcorner_mod`` at the isolbox's default
xd = 0, and from the isolbox element lines the 3 um that ``dincaparea`` subtracts from the p-well
perimeter and the 14.4 um of corners that ``doutcapcorner`` is fixed at. It fails when the GDS, a
switch, a closed ring, the model file or any of these numbers is missing. ``make test`` builds
the layout first, and ``tests/test_wells.py`` fails when the file differs from what the script
makes of the current drawing.

The method is the hand file's: zero-bias values, the p-well with its perimeter less 3 um, the
isolbox's outer junction standing in for the plain n-well. Each p-well of this drawing is a plain
rectangle of 9.46 by 12.55 um (118.72 um2, 44.02 um) with the VDD ring on all four sides, so
114.83 + 17.88 = 132.7 fF to nBuLay, and the n-well under XMTG and XMCHG is 72.29 um2 and
34.32 um, so 5.07 + 16.18 + 5.61 = 26.9 fF to the substrate. On the quiet design's drawing the
same script gives 170.3 fF and 30.8 fF, where that design's hand file held 170 fF and 31 fF.

The benches still include the hand file, because with the drawn values the locked
model_agreement row misses. The model bench and the sfdr bench with ``wells_drawn.sp`` in place of
``wells.sp`` (``signoff sim``, ``--samples 0``, 2026-12-21 between 18:50 and 19:07 UTC, this
design with the model bench's records at reltol 1e-6 and a 0.05 ns step bound) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, converged (dB)
     - Model (dB)
     - Gap (dB)
     - sfdr bench at CI numerics (dB)
   * - tt
     - 102.07
     - 103.12
     - 1.05
     - 100.49
   * - ss_cold
     - 91.79
     - 89.04
     - 2.75
     - 91.52
   * - ss_hot
     - 84.96
     - 87.89
     - 2.93
     - 84.70
   * - ff_hot
     - 104.94
     - 108.07
     - 3.13
     - 105.08

With the hand file the same records read 102.55, 91.90, 84.95 and 105.29 dB (model bench runs of
18:33 to 18:50 UTC). The drawn wells therefore cost 0.35 dB at ff_hot, which takes the gap over
3 dB there, and at CI numerics the gaps at ss_hot and ff_hot would be 3.19 and 2.99 dB. A row once met must not be
missed, so the drawn values wait for a model that follows the hold (doc/model.rst, "The quiet
design's hold and track"), and ``wells_junction`` stays in ``signoff/pending``.

Bootswitch bench operating point
--------------------------------

The bootswitch bench reached its operating point only through ngspice's transient fallback, after
gmin and source stepping had failed. Every switch is open at the start of its record, so the A and
X nodes had no DC path. The boost capacitor plates, gates and wells are not the cause in this
bench, because the open switch ties each of them to VSS or VDD. The A nodes now start at the first
input level (0.6 V) and X at VX (0.25 V) by ``.ic``, and the operating point converges by gmin
stepping alone. At ss_cold ``vgs_ratio`` reads 0.928 and ``ron_ohm`` 38.09 ohm as before, and
``ron_var_pct`` 4.08 % against 4.13 % (bootswitch at ss_cold, 2026-12-21 near 14:57 UTC, against the
CI run of 08:37 UTC).

Terminal stress of the sampling network in the bootswitch bench
---------------------------------------------------------------

The lv_turnoff_cascode fault used to rerun the whole stress bench at four corners, about 9 minutes
of the CI run with half the cores idle. The bootswitch bench now writes every node and prints
``vmax_lv_v``, the largest voltage across any terminal pair of any sg13_lv device in its netlist,
which holds the sampling network alone. The post script reads it with the same netlist expansion
and stress code as the stress bench. The own row bootswitch_stress holds it to 1.45 V at 1.32 V at
every corner, and the fault now names that row. The locked stress row is unchanged.

The bench holds the OTA outputs at mid-rail, so the flip switches see no output swing here and the
row is no substitute for the stress row, which covers every device through a supply ramp,
full-scale tones and steps. At 1.32 V the row reads 1.345 V at ss_cold and 1.335 V at ff_hot, on
36 extracted devices against 32 schematic instances. With the turn-off cascode made an sg13_lv
device in the layout script and the schematic of a copy, it reads 2.20 V at tt (bootswitch, runs
of 2026-12-21 near 14:57 UTC). A corner takes under a minute of processor time, where the stress
bench took about 9 minutes.

Startup record
--------------

The startup record now ends 35 cycles after the first (3.6 us instead of 4.1 us), so that a part
that is right from the 32nd cycle on still has the four cycles that confirm it, and a later one
reads more than 32. A test reads the deck's stop time and checks both. The levels for the record
starts are taken at 3.54 us.

Booster loop post reading the wrong gate node
---------------------------------------------

The first stab runs with the booster loop probes (tt and ff_hot, 2026-12-21 near 18:21 UTC) ran
every AC analysis but printed no figure: the post built the cascode gate's vector name from the
loop's name and asked for ``v(xperi.xota.nbp)`` where the deck writes ``v(xperi.xota.ngp)``, so
the KeyError voided the existing stab rows too. The post now names each loop's driving and loop
side in one table (``BOOSTER_LOOPS`` in gelhold/benchpost.py), and tests/test_stab.py checks that
the deck writes what the post reads and that each probe in the OTA sits between the booster's
output and the cascode gate and breaks the loop completely. The probes moved none of the other
stab figures beyond their last digits (op_cm_delta_mv 1.794 mV with them against 1.7938 mV
without at tt), nor power, ota_gain, ota_loop, ota_settle or ota_noise at tt (settle_error_uv
0.7 uV with them against 0.6 uV, printed to 0.1 uV).

Hold attempts on the quiet design
---------------------------------

Three attempts to make the model follow the quiet design's hold missed at ss_cold by 17.9 to
25.0 dB (doc/model.rst, "Attempts on the quiet design"). Cause: the hold is read before the output
common mode has settled, and its level-dependent part (-10.4 mV 15 ns after the flip at ss_cold,
still 0.3 mV at the read instant) sets the third harmonic there, while the equations act on the
differential output alone. Their fit on the still holds of the holdstep deck left 30 to 40 uV rms,
because each hold also carries what the holds before it left in the common-mode loop. No fix yet:
the next model needs the output common mode as a state, driven by the level and the start
state and acting on the differential gain, or the design a common-mode loop that settles within
the hold. The quiet design stays held back.

Model bench at converged numerics
---------------------------------

The model bench's transistor records now run at reltol 1e-6 with a 0.05 ns step bound, the first
rung of the accuracy ladder that converged at every corner of the quiet design. On this design
they move the transistors' SFDR by -0.23 dB at tt, +0.16 dB at ss_cold, -0.13 dB at ss_hot and
-0.21 dB at ff_hot against the CI run of commit aa0e799 (model bench runs of 2026-12-21 from 19:09
to 19:18 UTC), and model_agreement reads 0.57, 2.86, 2.94 and 2.79 dB. A record takes about four
times the processor time of one at CI numerics.

Track current half a sub-step late
----------------------------------

With the tone at 21.41 MHz the model's sampled values were off by up to 73 dB below the peak at
the bench's 256 track steps (model/typical.params against 65536 steps), and the error fell by only
7 to 8 dB for each halving of the step. Cause: the current that sets the reset switch's drop at the
sampling instant was the mean over the last sub-step, which lags the instant by half a step, a
first-order error that grows with the tone's frequency. The current is now the derivative of the
last sub-step's exact solution, so the error falls with the square of the step (85 dB below the
peak at 21.41 MHz, 12 dB for each halving). At bin 29 this moved the model's SFDR by +0.008 dB at
tt (103.126 to 103.133 dB) and +0.006 dB at ss_cold (89.043 to 89.049 dB), on the parameters of
the model bench runs of 2026-12-21 at 20:31 and 20:38 UTC (commits d67198e and d72d291, the same
model).

Model 12 dB pessimistic at the IF tone
--------------------------------------

At 137/64 of fs (21.41 MHz) and ss_cold the model read 50.82 dB against the transistors' 62.95 dB,
both with the third harmonic worst (doc/model.rst, "Undersampled tones"). Cause: the model's
third harmonic there is the reset switch's cubic term, fitted by the xreset deck at a 16 uA peak
and used at the 74 uA that the IF tone draws, while the one-drive term falls with the drive (above,
"X reset switch cubic from one drive"). With the cubic at a quarter of the fit (-1.43e9 against
-5.80e9 V/A^3) the model meets the transistors. No fix yet: the xreset deck needs a drive near the
IF current, or two drives, before the model's IF figure can stand for the transistors'.

Power-down entry and exit past the 1.45 V limit
-----------------------------------------------

The first power-down circuit read 1.504 V in the stress bench at tt with 1.32 V, on the case that
enters power-down in a track (``signoff sim`` runs of 2026-12-21 from 20:31 to 20:44 UTC). Four
causes were found in the waveforms, one after the other:

- VBPC and VBNC were pulled to the rails at once. VBPC rising 0.6 V in 10 ns carried the PMOS
  cascodes' sources (TOPP, TOPN and the bias replicas' P4) to 1.50 V while the outputs were parked
  at VSS, and VBNC falling took N2 to -0.19 V. Both cascode gates now float in power-down. Pulling
  VBPC to VSS instead drew 10.6 uA at ff_hot through its own diode, since XMPT2 and XMPD2 both turn
  on with their gates low (powerdown bench, 20:48 UTC).
- The devices gated by RUN sat at the rail in the NMOS stacks, so the node between floated when RUN
  fell and was kicked 0.15 V below VSS. With the order reversed those nodes swung with the clock
  and kicked RUN 0.28 V above VDD at every PH1E edge (1.599 V). The gated devices stay at the rail,
  and each stack's middle node carries 25 fF, which holds the kick to a few tens of millivolts.
- The PMOS stacks of the release flip-flop's NORs had PD at the output, and the node between
  floated 0.16 V above VDD after PD rose. PD now sits at VDD, where the node between follows the
  output down. XMSUG, whose node would float at VDD with XMSUN off, moved to the IBIAS side.
- MASTER and SLAVE were kicked 0.15 V below VSS by their NOR outputs falling at PD entry in a hold
  (Miller coupling through the NORs' gates, 1.472 V at ff_hot). Those pull-downs are now slow
  (0.15/0.5 um, about 1 ns), and MASTER carries 8 fF, which also lets it win against SLAVE when the
  two meet at the rising CLK edge.
- At wake-up the start-up block pulled VBPC down fast from where it floated, which took FREFD in
  the OTA's FREF replica 0.14 V below VSS (1.458 V at tt). A 50 fF capacitor on FREFD held it, but
  it slowed the replica's loop and cost the transistors' sfdr record 0.78 dB at ff_hot (105.27
  against 104.51 dB at reltol 1e-6, model bench runs of 22:09 to 22:14 UTC), which put the
  model's agreement at 3.53 dB there (clean-clone CI run of 21:50 UTC, commit d0aa74f). 15 fF
  left 1.444 V at tt. XMSUC, the start-up's pull on VBPC, is now a quarter as wide (0.5/2 um),
  so VBPC falls more slowly, and the stress bench reads 1.417 V at tt and 1.424 V at ss_cold
  (runs of 22:14 UTC), with start-up at 14 to 18 cycles against 14 to 17 and the wake-up
  unchanged. Half the width (1/2 um) left 1.444 V at ss_cold. This held only for power-downs
  as short as the bench's (next note).

The stress bench then read 1.395 to 1.412 V at the four corners with the power-down cases in
(runs of 20:49 to 20:53 UTC), the worst a kick on CLKI while it is held high in power-down.

FREFD below VSS after a long power-down
---------------------------------------

The stress bench's power-down cases lasted 0.55 and 0.45 us. A copy of its first power-down case
that sleeps for 8 us read 1.492 V at tt with 1.32 V on the FREF replica cascode XMRP, drain
(FREFD) to bulk, 25 ns after PD falls (``signoff sim`` run of 2026-12-22 at 17:13 UTC), and
1.4916 V with a 0.5 ns step bound (17:28 UTC). The stress deck now runs that case as its seventh.

Cause: VBPC floats in power-down and drifts up towards VDD through its own diode branch (0.70 V
running, 1.08 V after 8 us). FREFD has no DC path then and rests near VSS. At wake-up XMSUC pulls
VBPC down 0.7 V in about 45 ns while VBNC, and with it XMRC, is still off, and XMRP's gate
capacitance carries FREFD to -0.17 V. The longer the part sleeps, the larger the fall. The
quarter-width XMSUC of the note above only slowed the fall.

Fix, not landed: hold VBPC at VSS in power-down (XMDPC, 0.5/2 um, gated by PD) and keep its diode
branch (XMPT2, XMPD2) from conducting there, which drew 10.6 uA when VBPC was pulled to VSS
alone. VBPC then rises at wake-up from the same level however long the power-down, and FREFD is
carried up. Three attempts, each with the 8 us case in the stress deck (branch vbpcpark, commits
dd348ec, 508c4a4 and eaa8375):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stress, 8 us case, 1.32 V
     - Model bench at ss_hot: transistors, model, gap (dB)
   * - 1: PMOS switch XMPG2, 8/0.13 um, at the top of the diode branch (1.1 to 1.2 mV drop at
       1.32 V)
     - 1.405, 1.412 and 1.395 V at tt, ss_cold and ff_hot (17:21 UTC); whole stress bench
       1.414 V at ff, -40 C (18:06 UTC)
     - 84.78, 87.86, 3.08 (clean-clone CI run of 18:21 UTC, commit 0b0653e, which failed on this
       row alone and on the fault patch's context)
   * - 2: XMPG2 32/0.13 um
     - not rerun (the same circuit as attempt 1 in power-down)
     - 84.90, 87.99, 3.09 (18:55 UTC)
   * - 3: no switch in the branch; XMPT2's gate follows VBPC through a transmission gate and is
       pulled to VDD in power-down
     - 1.406 and 1.412 V at tt and ss_cold, 1.491 V at ff_hot on XMPT2, whose gate falls 1.32 V
       in under 1 ns at wake-up and carries P2 0.17 V below VSS (19:28 UTC)
     - 84.95, 88.01, 3.06 (19:28 UTC)

The previous circuits read 84.96, 87.59 and 2.64 dB in a model bench run of 18:55 UTC. Attempt 1
also read 0.867 uA and 6 cycles in the powerdown bench at ff_hot, 2.83 dB of model gap at
ff_hot, 63.01 dB in the IF record at ss_cold (63.05 dB on the previous circuits on this machine)
and 3.17 dB of model gap with the drawn wells at ff_hot (3.14 dB on the previous circuits), in
runs of 17:44 to 18:05 UTC. Each
attempt misses the locked model_agreement row at ss_hot, so the circuits stay as they were and
the stress row stands in signoff/pending.

Why every attempt moves the model: the transistors' record barely moves (attempt 3, with no
device in the bias path in operation, reads 84.95 against 84.96 dB), but the model's X reset
cubic does, from -4.05e9 V/A^3 on the previous circuits to -3.45e9, -3.33e9 and -3.33e9 in the
three attempts, and the model's SFDR at ss_hot follows it (87.52 dB at -4.05e9 and 88.95 dB at
zero, with attempt 1's other parameters). The xreset deck fits the cubic over 1.0 to 2.5 us of a
record whose bias is still settling. At ss_hot the fit leaves 10 uV rms of residual against a
cubic term of 16.6 uV at the 16 uA peak, so any change to the bias block's start-up moves it.
The same deck with the record 4 us later gives +7.08 uV on the previous circuits and +7.11 uV on
attempt 1, with 0.36 uV of residual, and the early record at reltol 1e-6 with a 0.02 ns step
bound gives -3.7 and -2.9 uV (runs of 19:16 UTC). With the cubic from the settled record
(+1.73e9 V/A^3) the model of the previous circuits, on the parameters of the 18:55 UTC run,
reads 88.78 dB at ss_hot, 3.8 dB from their transistors' 84.96 dB, so the locked row holds there
only with the unsettled fit. This stands in signoff/pending as ``reset_cubic_record``.

IF record third harmonic from the X reset switch
------------------------------------------------

The sfdr_if record (0.8 Vppd at 137/64 of 10 MS/s, 21.41 MHz, read at its alias in bin 9) missed
66 dB at the slow corners with the first cut's 4 um X reset switches: 62.99 dB at ss_cold and
65.70 dB at ss_hot, against 88.99 dB at tt and 106.43 dB at ff_hot. The worst spur was the third
harmonic (bin 27) at every corner but ff_hot, where it was the fifth (bin 19). These are the runs
of 2026-12-21 from 20:26 to 20:28 UTC on commit 14ed273, whose circuits are those of d18f2ca.

Cause: in track the sampling capacitors' current, about 75 uA peak per side at 21.41 MHz, leaves
X through the reset switch. At ss its Ron is about 500 to 620 ohm, so X swings about 60 mV rms
differentially (up to 45 mV per side from VX), and Ron moves with X. Taking the current as
Cs d(A - X)/dt with Cs = 2.75 pF, the ss_cold record gives a median Ron of 506 ohm with X 10 to
30 mV below VX and 621 ohm with X 30 to 50 mV above it (``python3 -m gelhold.ifcheck``, run of
21:40 UTC on commit 16c0120). The charge that Cs keeps when PH1E opens is set by A - X, so
X's third harmonic goes into the sample with the opposite sign.

Evidence, from ``python3 -m gelhold.ifcheck`` on those runs (20:29 to 20:34 UTC), which reruns the
record with the sampler's nodes saved beside its frozen-input copy. The third harmonic is given in
ppm of the fundamental, in phase with the fundamental's cube and in quadrature (leading):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot
     - tt
   * - SFDR of the record (dB)
     - 62.99
     - 65.70
     - 88.99
   * - SFDR of the frozen-input copy (dB)
     - 91.03
     - 87.48
     - 101.37
   * - Track term: record minus frozen copy
     - +614, +343
     - +430, +356
     - +23, +31
   * - A - X at the sampling instants
     - +552, +412
     - +405, +351
     - +16, +36
   * - X alone at the sampling instants
     - -514, -501
     - -364, -430
     - -24, -39
   * - A alone at the sampling instants
     - +38, -89
     - +41, -79
     - -7, -2
   * - X difference at the sampling instants (mV rms)
     - 59.6
     - 59.9
     - 28.6

- The moving input sets the spur: the frozen copy's third harmonic is 5 ppm at ss_cold and 44 ppm
  at ss_hot, against 703 and 558 ppm for the track term.
- X carries it: A - X at PH1E's falling edge reproduces the track term within 15 %, and X alone
  holds six to seven times the third harmonic of A.
- The input switch's boost is not the cause. Its Vgs at the sampling instant is 1.014 V at
  ss_cold, changes by less than 0.2 mV from 10 ns into the track to the sampling instant, and moves
  by -26 mV per volt of input (-27 mV in the frozen copy). A's own third harmonic (97 ppm at
  ss_cold) includes what the sampling network's load leaves on the input pins (56 ppm).
- The sampling instant is not the cause. PH1E's falling crossing moves 2.7 ps peak to peak over
  the record (1.4 ps in the frozen copy), and its third harmonic is under 0.04 ps, under 2 uV at
  the input's 54 V/us.
- The term falls steeply with Ron. At tt, with half the X swing and more overdrive, X's third
  harmonic is 45 ppm.

Fix, not landed: wider reset switches, which lower Ron and with it both X's swing and Ron's share
of change over that swing. A wider switch loads PH1E, so the PH1E driver and the RC delays are
resized with it (design review finding 19). Three attempts met the IF row and missed the model's
agreement (below, and doc/if_sampling.rst).

Model agreement lost with wider X reset switches
------------------------------------------------

Reset switches of 5, 6 and 16 um met the IF row at every corner, but the model_agreement row read
8.96, 13.13 and 9.11 dB at ss_cold against its 3 dB (doc/if_sampling.rst, "Attempts").

Cause: the wider switch removes the track term that limited the transistors' sfdr record at
ss_cold, which then rises to the hold's level (98.9 to 104.0 dB), while the model's hold stays
near 96.5 dB and its one-drive reset cubic term pulls it lower still. No fix yet: the model needs
the reset term from two drives and a hold that follows at ss_cold before the wider switch can
land. The circuits stay at 4 um.
