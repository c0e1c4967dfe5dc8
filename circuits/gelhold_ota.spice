.subckt gelhold_ota INP INM OUTP OUTN CMFB VBP VBPC VBNC VBN VDD VSS

* TAIL AND INPUT PAIR
XMT TAIL VBP VDD VDD sg13_lv_pmos w=384u l=2u ng=64 ; sizing tool design point, 78.4 uA per input device at ss_hot, tail 160 uA (158 uA at ss_hot, 166 uA at tt in the operating point), L 2 um for low gm/I
XMIP FOLDN INP TAIL TAIL sg13_lv_pmos w=80u l=0.5u ng=16 ; 82.8 uA at tt and 79.1 uA at ss_hot against the design point's 63.8 uA and 78.4 uA, width held near the old 78 um because the gate loads X and sets beta
XMIM FOLDP INM TAIL TAIL sg13_lv_pmos w=80u l=0.5u ng=16 ; as XMIP, n-well on the common source

* FOLDING SINKS
XMSP FOLDP VBN VSS VSS sg13_lv_nmos w=192u l=8u ng=48 ; fixed share, 12 times IBIAS (110 uA at tt), long and narrow for low gm/I (noise) and output resistance
XMSN FOLDN VBN VSS VSS sg13_lv_nmos w=192u l=8u ng=48 ; as XMSP
XMFP FOLDP CMFB VSS VSS sg13_lv_nmos w=16u l=2u ng=16 ; steered share, 52 uA at tt and 46 to 56 uA over the corners (operating point), W/L 8 for low gm/I at a gate load the CMFB capacitors can drive
XMFN FOLDN CMFB VSS VSS sg13_lv_nmos w=16u l=2u ng=16 ; as XMFP

* NMOS CASCODES
* The kit's NMOS keeps gm/gds between 20 and 40 at any length (hand estimate from tt operating
* points), so a plain cascode cannot reach 66 dB. Each cascode gate is driven by a booster that
* holds its folding node at FREF, and VBNC reaches the cascodes only through FREF.
XMNCP OUTP NGP FOLDP VSS sg13_lv_nmos w=138u l=0.5u ng=46 ; 80 uA at tt, twice the scaled width for a low saturation voltage, which lifts gain_swing at ss_hot from 60.4 to 62.1 dB (ota_gain)
XMNCN OUTN NGN FOLDN VSS sg13_lv_nmos w=138u l=0.5u ng=46 ; as XMNCP

* FOLDING NODE REFERENCE
* Copy of the bias replica that sets VBCM, so FREF lands on that replica's sink drain level and
* the steered share balances at VBCM.
XMRT FREFT VBP VDD VDD sg13_lv_pmos w=12u l=2u ng=2 ; 5 uA, top source density
XMRP FREFD VBPC FREFT VDD sg13_lv_pmos w=24u l=0.5u ng=4 ; PMOS cascode density
XMRC FREFD VBNC FREF VSS sg13_lv_nmos w=3u l=0.5u ng=1 ; 5 uA, same device as the bias replica cascode
XMRI FREF VBP VDD VDD sg13_lv_pmos w=12u l=2u ng=2 ; 5 uA, stands in for the half-tail share
XMRS FREF VBN VSS VSS sg13_lv_nmos w=12u l=8u ng=3 ; 7.5 uA, fixed share density and finger width
XMRF FREF FREFD VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ; 2.1 uA, steered share density

* BOOSTERS
* Booster noise reaches the output through the folding node, so each booster runs 20 uA with
* wide input devices against narrow mirror loads at low gm/I. Short loads keep the mirror pole
* above the booster unity-gain frequency.
XMBTP BTP VBP VDD VDD sg13_lv_pmos w=48u l=2u ng=8 ; 20 uA, tail density
XMB1P GBP FOLDP BTP VDD sg13_lv_pmos w=16u l=1u ng=2 ; 10 uA at gm/I 13, n-well on VDD for drain room at GBP
XMB2P BDP FREF BTP VDD sg13_lv_pmos w=16u l=1u ng=2 ; as XMB1P
XMB3P GBP BDP VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 ; mirror load at gm/I near 6
XMB4P BDP BDP VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 ; as XMB3P
XMBTN BTN VBP VDD VDD sg13_lv_pmos w=48u l=2u ng=8 ; as XMBTP
XMB1N GBN FOLDN BTN VDD sg13_lv_pmos w=16u l=1u ng=2 ; as XMB1P
XMB2N BDN FREF BTN VDD sg13_lv_pmos w=16u l=1u ng=2 ; as XMB1P
XMB3N GBN BDN VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 ; as XMB3P
XMB4N BDN BDN VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 ; as XMB3P

* BOOSTER COMPENSATION
* Without it the booster loop peaks near 150 MHz against the folding node pole, and the output
* noise peaks with it.
XCGP GBP VSS cap_cmim w=11.5u l=11.5u ; 200 fF
XCGN GBN VSS cap_cmim w=11.5u l=11.5u ; as XCGP

* BOOSTER LOOP PROBES
* 0 V sources that break each booster loop between its output (GBP, GBN, the driving side) and
* its cascode gate (NGP, NGN, the loop side), where the stab bench injects
VPRGBP NGP GBP DC 0
VPRGBN NGN GBN DC 0

* PMOS CASCODES AND TOP SOURCES
XMPCP OUTP VBPC TOPP VDD sg13_lv_pmos w=384u l=0.5u ng=64 ; 80 uA at tt, 1.33 times the scaled width for a low saturation voltage at 0.74 V out, ss_hot
XMPCN OUTN VBPC TOPN VDD sg13_lv_pmos w=384u l=0.5u ng=64 ; as XMPCP
XMTP TOPP VBP VDD VDD sg13_lv_pmos w=192u l=2u ng=32 ; 80 uA at tt, half the tail so both slewing directions run at I_tail/2, tail density, gm/I near 12 as low as the 0.34 V stack at ss_cold allows
XMTN TOPN VBP VDD VDD sg13_lv_pmos w=192u l=2u ng=32 ; as XMTP

* WIRE ESTIMATES
CWOP OUTP VSS 5f
CWON OUTN VSS 5f
CWFP FOLDP VSS 3f
CWFN FOLDN VSS 3f
CWCM CMFB VSS 3f
CWGP GBP VSS 2f
CWGN GBN VSS 2f
.ends gelhold_ota
