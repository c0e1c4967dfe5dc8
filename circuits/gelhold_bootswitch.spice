.subckt gelhold_bootswitch IN OUT CK CKB VDD VSS

* MAIN SWITCH
XMS OUT GATE IN WELL sg13_lv_nmos w=20u l=0.13u ng=10 ; Ron about 50 ohm at ss_hot
CWELL WELL VDD 50f ; p-well to deep n-well junction, 150 um2 of well (hand estimate)

* P-WELL TIE
XMWON WELL GATE IN WELL sg13_lv_nmos w=2u l=0.13u ng=1 ; well follows IN within 1 ns
XMWOFF WELL CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; holds the well at VSS while off

* BOOST CAPACITOR
XCB TOP BOTTOM cap_cmim w=36u l=36u ; 1.95 pF, about 15 times the gate and top-plate load
XMBIN BOTTOM GATE IN WELL sg13_lv_nmos w=4u l=0.13u ng=2 ; lifts the bottom plate to IN
XMBST BOTTOM CK IN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; start-up path for the bottom plate
XMBOFF BOTTOM CKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; bottom plate to VSS while off
XMCHG VDD GATE TOP TOP sg13_hv_pmos w=1u l=0.45u ng=1 ; recharges the top plate in 50 ns
CTOP TOP VSS 10f ; n-well of the boosted PMOS devices and wiring (hand estimate)
CBOTTOM BOTTOM VSS 15f ; Metal5 plate to substrate (hand estimate)

* GATE DRIVE
* The pass gate follows the bottom plate rather than VSS while on, so the pass device's channel
* charge moves with IN and does not load the boost capacitor in proportion to IN.
XMTG GATE PASS TOP TOP sg13_hv_pmos w=14u l=0.45u ng=4 ; gate up to IN + 0.3 V in 0.3 ns at ss_cold
XMPU PASS CK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 40 fF pass gate in 0.1 ns
XMPD PASS CK BOTTOM VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; holds the pass gate against the turn-off kick
XMPT PASS GATE BOTTOM VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; pass gate follows the bottom plate above CK - Vth
CGATE GATE VSS 5f ; wire estimate

* TURN-OFF
XMOFFC GATE VDD MIDDLE VSS sg13_hv_nmos w=6u l=0.45u ng=2 ; cascode takes the boosted level
XMOFF MIDDLE CKB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; gate below IN + 0.3 V in 0.2 ns (hand estimate)

.ends
