.subckt gelhold_bootswitch IN OUT CK CKB VDD VSS

* MAIN SWITCH
* The devices are drawn with few, long fingers (XMS has two of 13.75 um), because the extraction
* makes each finger a device and the device count sets the time of every transient on the layout.
XMS OUT GATE IN WELL sg13_lv_nmos w=27.5u l=0.13u ng=2 ; 1.375 times the 20 um first cut with Cs, so the track bandwidth stays

* P-WELL TIE
XMWON WELL GATE IN WELL sg13_lv_nmos w=2.75u l=0.13u ng=1 ; well follows IN within 1 ns (hand estimate)
XMWOFF WELL CKB VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 ; holds the well at VSS while off

* BOOST CAPACITOR
* The bottom plate needs its own CK-driven path to IN at turn-on. Without it the plate floats while
* the gate charges, is pulled below VSS and takes the top plate with it.
XCB TOP BOTTOM cap_cmim w=47.82u l=47.82u ; 3.44 pF, scaled with the gate load it drives
XMBIN BOTTOM GATE IN WELL sg13_lv_nmos w=5.5u l=0.13u ng=1 ; lifts the bottom plate to IN
XMBST BOTTOM CK IN VSS sg13_lv_nmos w=2.75u l=0.13u ng=1 ; holds the bottom plate near IN while the gate rises
XMBOFF BOTTOM CKB VSS VSS sg13_lv_nmos w=2.75u l=0.13u ng=1 ; bottom plate to VSS while off
XMCHG VDD GATE TOP TOP sg13_hv_pmos w=1.4u l=0.45u ng=1 ; recharges the top plate within the off phase (hand estimate)

* GATE DRIVE
* The pass gate is driven to VSS, not to the bottom plate, since the hv PMOS needs more than VDD
* of gate drive for the turn-on at ss_cold. Its channel charge then grows with IN, which is why
* the boost capacitor is larger than the 10 times rule.
* The pass gate is CKB itself. A local CK inverter let go of it while the turn-off, started by
* the earlier CKB edge, pulled GATE and TOP down through XMTG, and the fall kicked it 0.125 V below
* VSS. The phase driver holds CKB through both edges, and XMTG now turns off as GATE falls.
XMTG GATE CKB TOP TOP sg13_hv_pmos w=19.25u l=0.45u ng=2 ; sets the turn-on time, which counts in the non-overlap

* TURN-OFF
XMOFFC GATE VDD MIDDLE VSS sg13_hv_nmos w=8.25u l=0.45u ng=1 ; cascode takes the boosted level
XMOFF MIDDLE CKB VSS VSS sg13_lv_nmos w=8.25u l=0.13u ng=1 ; gate below IN + 0.3 V in 0.2 ns (hand estimate)

.ends
