gelhold datasheet
=================

gelhold is a fully differential flip-around sample-and-hold for the front end of a 10-bit,
10 MS/s pipelined IF converter on IHP SG13G2. It samples a 0.8 Vppd input on two 2.5 pF
cap_cmim capacitors with bottom-plate sampling and holds it for the next stage, 1 pF per side,
from a single 1.2 V supply (1.08 to 1.32 V, -40 to 85 C).

Every figure below comes from the schematic, run by ngspice under ``signoff``. The netlists
leave as, ad, ps and pd at zero, so the kit's MOS model computes every junction from w and ng,
and the longer nets carry estimated wire capacitances. No figure comes from the model or from an
extracted layout yet, because neither exists.

Operation
---------

While CLK is high the part tracks. The bootstrapped input switches connect INP and INN to the
bottom plates (A nodes) of the sampling capacitors, the X reset switches hold the top plates at
VX (about 0.25 V), and the equaliser shorts OUTP to OUTN so each hold starts from VCM. The early
phase PH1E falls 0.3 to 0.6 ns before PH1 and opens the X reset switches, which sets the
sampling instant. In hold the flip switches connect each A node to its own output, so the OTA
drives the held charge onto the outputs with a gain of one, whatever the capacitors' mismatch.
The switched-capacitor CMFB refreshes its capacitors between VCM and VBCM in track and corrects
the output common mode in hold.

The OTA is a single-stage folded cascode with a PMOS input pair (80 um / 0.5 um), NMOS
cascodes with gain boosters, and a tail of 150 uA at the worst corner. That current is the
sizing tool's joint optimum of slewing and linear settling (``python3 -m gelhold.sizing``) for the
load (3.3 pF at tt, 3.47 pF at ss_hot) and feedback factor (0.89) that the noise bench measured
on 2026-12-20 at about 20:25 UTC, before the last OTA rescale. A fixed one-third slewing share
would need 82 uA per input device at ss_hot instead of 70 uA. The CI run named under Results
reads 3.35 pF at tt and 3.52 pF at ss_hot (``cl_pf`` of the noise bench at 85 C), so the design
point's load is now slightly low; design review R12 keeps this open.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - single supply
   * - INP, INN
     - input
     - VCM +- 0.2 V each
     - input, common mode within VCM +- 50 mV, from a 50 ohm source
   * - OUTP, OUTN
     - output
     - VCM +- 0.2 V each
     - held output, valid at the end of the hold (falling CLK to rising CLK)
   * - CLK
     - input
     - CMOS, 10 MHz, 50 %
     - high for track
   * - IBIAS
     - input
     - 10 uA into the pin
     - bias current into a diode-connected NMOS
   * - VCM
     - input
     - VDD/2
     - common-mode reference, draws the CMFB's switched-capacitor current

Results
-------

CI run of ``bash .ci/run`` on a clean clone, 2026-12-20 at 22:27 UTC, copied from its spec/table.md.

Specification rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - SFDR, 0.8 Vppd at 4.53125 MHz, 10 MS/s, 64-point coherent record, 1 pF per side
     - at least 66
     - 86.139
     - dB
     - ss_hot
     - 86.139
     - 106.21
     - met on the schematic
   * - SFDR under mismatch, fixed seeds, typical corner
     - at least 66
     - 101.8
     - dB
     - tt sample 2
     - 101.8
     - 104.04
     - met on the schematic
   * - SFDR stretch goal
     - at least 72
     - 86.139
     - dB
     - ss_hot
     - 86.139
     - 106.21
     - met on the schematic (stretch)
   * - input-referred noise, differential rms, sampled kT/C plus hold-phase .noise estimate, 85 C
     - at most 180
     - 153.15
     - uV
     - ff_hot temp=85
     - 140.14
     - 153.15
     - met on the schematic
   * - input-referred noise stretch goal, 85 C
     - at most 140
     - 153.15
     - uV
     - ff_hot temp=85
     - 140.14
     - 153.15
     - missed on the schematic (stretch)
   * - held differential output at the end of hold against a hold four times longer, -0.4 to +0.4 V differential step
     - at most 390
     - 68.677
     - uV
     - ss_hot
     - 2.9042
     - 68.677
     - met on the schematic
   * - phase margin of the differential loop in hold configuration
     - at least 60
     - 82.006
     - deg
     - ff_hot
     - 82.006
     - 82.643
     - met on the schematic
   * - phase margin of the common-mode loop in hold configuration
     - at least 45
     - 86.887
     - deg
     - ss_cold
     - 86.887
     - 90.09
     - met on the schematic
   * - clock cycles from the supply ramp until the held output is right, from all nodes at zero
     - at most 32
     - 22
     - cycles
     - ss_hot
     - 20
     - 22
     - met on the schematic
   * - largest voltage across any terminal pair of any sg13_lv device, transients included, 1.32 V supply
     - at most 1.45
     - 1.445
     - V
     - ss_cold vdd=1.32
     - 1.3992
     - 1.445
     - met on the schematic
   * - supply power at 10 MS/s, bench clock and bias source excluded
     - at most 1.2
     - 0.54799
     - mW
     - tt
     - 0.54799
     - 0.54799
     - met on the schematic
   * - largest held-output error against the sampled input, full-scale slow sine, typical corner
     - at most 8000
     - 1381.8
     - uV
     - tt
     - 1381.8
     - 1381.8
     - met on the schematic
   * - largest held-output error against the sampled input, full-scale slow sine
     - at most 8000
     - 2737.2
     - uV
     - ss_hot
     - 1030.9
     - 2737.2
     - met on the schematic
   * - distance between the model's SFDR and the transistors' on the same 64-point record
     - at most 3
     -  
     - dB
     -  
     -  
     -  
     - not measured
   * - SNR of a 4096-point model run, reported
     - no limit
     -  
     - dB
     -  
     -  
     -  
     - not measured (stretch)
   * - untrimmed differential output offset under mismatch, reported as sigma
     - no limit
     - 0.83179
     - mV
     - tt, sigma of 30 samples
     - 0.83179
     - 0.83179
     - measured on the schematic (stretch)
   * - area of the drawn sampling network, reported
     - no limit
     -  
     - um2
     -  
     -  
     -  
     - not measured (stretch)

Rows of our own configuration, for the blocks and for the design review's cases:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - held output common-mode drift across the function record
     - at most 1
     - 0.073587
     - mV
     - ff_hot
     - 0.015628
     - 0.073587
     - met on the schematic
   * - held output common-mode drift across the sfdr record
     - at most 1
     - 0.066296
     - mV
     - ss_cold
     - 0.010046
     - 0.066296
     - met on the schematic
   * - held output common-mode drift across the settle records
     - at most 1
     - 0.11597
     - mV
     - ss_hot
     - 0.011096
     - 0.11597
     - met on the schematic
   * - held output common-mode drift across the offset record
     - at most 1
     - 0.0001223
     - mV
     - tt
     - 0.0001223
     - 0.0001223
     - met on the schematic
   * - lowest X level in the sfdr record, at or above VSS
     - at least 0
     - 34.108
     - mV
     - ff_hot
     - 34.108
     - 70.942
     - met on the schematic
   * - hold-configuration operating point's output common mode against the transient's end-of-hold value
     - at most 5
     - 1.9855
     - mV
     - ss_hot
     - 0.83088
     - 1.9855
     - met on the schematic
   * - hold-configuration operating point's output common mode against the transient's end-of-hold value
     - at most 5
     - 1.9855
     - mV
     - ss_hot
     - 0.83088
     - 1.9855
     - met on the schematic
   * - OTA DC gain at zero differential output
     - at least 66
     - 70.315
     - dB
     - ss_hot
     - 70.315
     - 72.622
     - met on the schematic
   * - OTA DC gain at +-0.2 V per side
     - at least 60
     - 62.502
     - dB
     - ss_hot
     - 62.502
     - 71.329
     - met on the schematic
   * - OTA differential phase margin in a hold-like capacitive loop
     - at least 60
     - 82.185
     - deg
     - ss_cold
     - 82.185
     - 82.739
     - met on the schematic
   * - OTA common-mode phase margin through the CMFB capacitors
     - at least 45
     - 91.664
     - deg
     - ss_cold
     - 91.664
     - 93.874
     - met on the schematic
   * - OTA alone: 0.2 V per side step in the hold loop, error at 44 ns against 176 ns
     - at most 100
     - 105.7
     - uV
     - ss_hot
     - 2.6
     - 105.7
     - missed on the schematic
   * - OTA alone: hold-phase output noise in a hold-like loop, 85 C
     - at most 140
     - 133.08
     - uV
     - ff_hot temp=85
     - 130.37
     - 133.08
     - met on the schematic
   * - output common-mode error after 32 cycles from a 0.3 V start
     - at most 1
     - 0.59498
     - mV
     - ss_hot
     - 0.13015
     - 0.59498
     - met on the schematic
   * - lowest Vgs/VDD of the main switch over the settled on phases
     - at least 0.9
     - 0.92861
     - V/V
     - ss_hot
     - 0.92861
     - 0.93777
     - met
   * - main switch Ron at 0.6 V
     - at most 60
     - 51.771
     - ohm
     - ss_hot
     - 35.096
     - 51.771
     - met
   * - Ron spread over 0.34 to 0.91 V
     - at most 5
     - 4.3187
     - %
     - ss_cold
     - 1.4402
     - 4.3187
     - met
   * - non-overlap at the switch gates, both directions
     - at least 0.5
     - 0.54437
     - ns
     - ff_hot
     - 0.54437
     - 1.1752
     - met on the schematic
   * - non-overlap at the switch gates, both directions
     - at most 1.5
     - 1.3306
     - ns
     - ss_cold
     - 0.58901
     - 1.3306
     - met on the schematic
   * - PH1E falls before PH1, shortest lead
     - at least 0.3
     - 0.3218
     - ns
     - ff_hot
     - 0.3218
     - 0.55977
     - met on the schematic
   * - PH1E falls before PH1, longest lead
     - at most 0.6
     - 0.56026
     - ns
     - ss_cold
     - 0.32189
     - 0.56026
     - met on the schematic
   * - slowest 10-90 % edge of PH1, PH2 and PH1E into the real loads
     - at most 0.2
     - 0.17948
     - ns
     - ss_hot
     - 0.10166
     - 0.17948
     - met on the schematic

Plots
-----

The plots are made by ``python3 -m gelhold.plots`` (``make plots`` for the last local run) from the
run folders of the CI run named above.

.. image:: plots/spectrum.png

.. image:: plots/settle.png

.. image:: plots/noise.png

Limitations
-----------

- Noise is an estimate: the sampled kT/C term from the capacitors and feedback factor measured
  by ``.ac``, plus the integrated output noise of a hold-configuration ``.noise`` run. ngspice
  has no periodic noise analysis, and its devices are silent in transient.
- Phase margins come from a hold configuration with CLK held low and noiseless DC paths that
  hold the charge-stored nodes at the levels of a short transient.
- The sampling network is not drawn yet, so no figure includes its extracted parasitics.
