.subckt gelhold_bias IBIAS PD VBP VBPC VBNC VBN VBCM VX VDD VSS

* SINK REFERENCE
XMR IBIAS IBIAS VSS VSS sg13_lv_nmos w=16u l=8u ng=4 ; 10 uA, the fixed sink share density and finger width
XRBN IBIAS VBN VSS rppd w=0.5u l=2u b=0 ; about 1.3 kohm gate line to the sinks, carries no DC current
CWBN VBN VSS 10f ; wire estimate

* PMOS SOURCE LEVEL
* Twice the current that the mirror ratios need, because VBP drives about 17 pF of gate and its
* settling time is that load over the diode's gm.
* Diode and sink are left uncascoded, so this branch conducts as soon as IBIAS does and every
* other branch follows from it. The cascoded branches below could otherwise rest at zero current.
XMPS3 VBP VBP VDD VDD sg13_lv_pmos w=48u l=2u ng=8 ; 20 uA, the tail is 8 times this branch
XMNS3 VBP VBN VSS VSS sg13_lv_nmos w=32u l=8u ng=8 ; 20 uA, sets the tail of the sizing tool design point, 78.4 uA per input device at ss_hot, tail 160 uA
CWBP VBP VSS 10f ; wire estimate

* NMOS CASCODE LEVEL
XMPS1 VBNC VBP VDD VDD sg13_lv_pmos w=12u l=2u ng=2 ; 5 uA
XMND1 VBNC VBNC N1 VSS sg13_lv_nmos w=3u l=0.5u ng=1 ; replica cascode density
XMNT1 N1 VBNC VSS VSS sg13_lv_nmos w=0.72u l=2u ng=1 ; its drop sets the sink drain level
CWBNC VBNC VSS 10f ; wire estimate

* PMOS CASCODE LEVEL
XMPT2 P2 VBPC VDD VDD sg13_lv_pmos w=1.75u l=1u ng=1 ; its drop sets the top source drain level
XMPD2 VBPC VBPC P2 VDD sg13_lv_pmos w=18u l=0.5u ng=3 ; OTA PMOS cascode density
XMNC2 VBPC VBNC N2 VSS sg13_lv_nmos w=3u l=0.5u ng=1 ; 5 uA
XMNS2 N2 VBN VSS VSS sg13_lv_nmos w=8u l=8u ng=2 ; 5 uA
CWBPC VBPC VSS 10f ; wire estimate

* COMMON-MODE SINK LEVEL
* A sixteenth of one OTA half, so VBCM is the steered-share gate level at which that half balances.
* The OTA's FREF branch copies XMPC4 to XMNF4, which keeps its folding nodes at N4.
XMPS4 P4 VBP VDD VDD sg13_lv_pmos w=12u l=2u ng=2 ; 4.8 uA, a sixteenth of a top source
XMPC4 VBCM VBPC P4 VDD sg13_lv_pmos w=24u l=0.5u ng=4 ; a sixteenth of a PMOS cascode, an unequal ratio here shows as output common-mode offset
XMPT4 T4 VBP VDD VDD sg13_lv_pmos w=12u l=2u ng=2 ; 4.8 uA, a sixteenth of half the tail
XMPI4 N4 VX T4 T4 sg13_lv_pmos w=5u l=0.5u ng=1 ; a sixteenth of an input device, at the OTA input level
XMNC4 VBCM VBNC N4 VSS sg13_lv_nmos w=3u l=0.5u ng=1 ; 5 uA
XMNS4 N4 VBN VSS VSS sg13_lv_nmos w=12u l=8u ng=3 ; 7.5 uA, a sixteenth of the fixed share, same finger width
XMNF4 N4 VBCM VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ; 2.1 uA, a sixteenth of the steered share
CWBCM VBCM VSS 10f ; wire estimate

* X RESET LEVEL
XMPS5 P5 VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=4 ; 10 uA IBIAS replica
XMPC5 VX VBPC P5 VDD sg13_lv_pmos w=24u l=0.5u ng=4 ; cascode against the large drop to VX
XRX VX VSS VSS rppd w=0.5u l=48u b=0 ; about 25 kohm, 0.25 V at 10 uA (hand estimate)
XCX VX VSS cap_cmim w=36u l=36u ; about 1.95 pF (hand estimate) against the X reset charge
CWVX VX VSS 10f ; wire estimate

* START-UP
* The sink gates take about 35 pF and the top sources about 17 pF (hand estimate), which the bias
* currents charge in about 1 us. Until then the OTA's PMOS side starves and the switched-capacitor
* CMFB drives its plates below VSS. While XMKP, an eighth of the VBP branch, carries less than
* XMKN (0.66 to 0.79 uA at 1.32 V), that is while the branch is under about 30 % of its current,
* READY stays low and the boosts charge VBN and pull VBP and VBPC down. Once READY is high every
* boost is off.
* PD gates STARTING and XMSUN itself. In power-down READY stays low, so XMKN carries nothing, and
* the boosts would otherwise fight the shutdown and push current into IBIAS.
XMKP READY VBP VDD VDD sg13_lv_pmos w=6u l=2u ng=1
XMKN READY VDD VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1 ; sets the threshold
XMKIP SK READY VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMKIG STARTING PD SK VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMKIN STARTING READY VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMKIR STARTING PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMSUN SU READY VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ; into the sink reference
XMSUG IBIAS PD SU VDD sg13_lv_pmos w=4u l=0.5u ng=1 ; at the IBIAS side, so SU does not float at VDD when PD rises
XMSUP VBP STARTING VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMSUC VBPC STARTING VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ; slow, because VBPC falling fast from its power-down level kicks the OTA's FREFD below VSS at wake-up

* POWER-DOWN
* Source gates to VDD and sink gates to VSS. IBIAS keeps its path to VSS through the gate line and
* XMDN, because the pin is fed by a current source, so the diode sits near VSS. VBPC and VBNC
* float. Pulled to VDD, VBPC kicked the PMOS cascodes' sources 0.18 V past VDD on entry, and
* pulled to VSS it drew 10 uA through its own diode (stress and powerdown benches, ff_hot).
* VX falls through XRX.
XMDI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDIP PDB PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMDP VBP PDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; 17 pF of gate in about 50 ns
XMDN VBN PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; takes IBIAS, about 0.15 kohm against the 1.3 kohm gate line
XMDCM VBCM PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; the CMFB node parks here
.ends gelhold_bias
