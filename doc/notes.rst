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
ratio, which gives 0.53 mV. The cause of the slow tail is not pinned down.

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
