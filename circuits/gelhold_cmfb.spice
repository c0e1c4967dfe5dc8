.subckt gelhold_cmfb OUTP OUTN VCM VBCM CMFB PH1 PH1B PH2 PH2B PARK VDD VSS

* SENSE CAPACITORS
XCCP CMFB OUTP cap_cmim w=11.5u l=11.5u ; 200 fF, keeps the common-mode loop fast against the 32 um2 of steered sink gate per side
XCCN CMFB OUTN cap_cmim w=11.5u l=11.5u ; as XCCP

* REFRESH CAPACITORS
* Bottom plates face the output side, which is driven in both phases.
XCRP BP AP cap_cmim w=8.1u l=8.1u ; 100 fF, common-mode error falls to two thirds per cycle
XCRN BN AN cap_cmim w=8.1u l=8.1u ; as XCRP

* REFRESH PLATE LOADS
* Both plates of Cr float during the non-overlap, so the switches' charge kicked them 0.33 V at
* once and took them to -0.16 V and -0.27 V at the end of a supply ramp. A load to VSS on each
* plate holds them. The output-side load sits at VCM whenever it meets an equalised output, so it
* costs nothing; the CMFB-side load, 50 fF, scales the CMFB's own offset by 1 + 50/100.
XCLP AP VSS cap_cmim w=4u l=4u ; 25 fF
XCLN AN VSS cap_cmim w=4u l=4u ; as XCLP
XCBP BP VSS cap_cmim w=5.7u l=5.7u ; 50 fF
XCBN BN VSS cap_cmim w=5.7u l=5.7u ; as XCBP

* PH1 REFRESH TO VCM AND VBCM
* Every switch is 0.5 um long, where the NMOS threshold is near 0.3 V, so the gates still turn
* on at mid-rail and at the sink gate level with a 1.08 V supply.
XM1P AP PH1 VCM VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; small for low charge injection
XM2P AP PH1B VCM VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 ; twice the NMOS for equal on-resistance
XM3P BP PH1 VBCM VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; sink gate level, NMOS alone
XM1N AN PH1 VCM VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; as XM1P
XM2N AN PH1B VCM VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 ; as XM2P
XM3N BN PH1 VBCM VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; as XM3P

* PH2 SHARING WITH THE SENSE CAPACITORS
* In hold each Cr hangs on its output through the switch pair, which at the refresh switches'
* size charged it slowly enough to leave 105.7 uV of a 0.2 V per side step at 44 ns at ss_hot
* (ota_settle). The pair is 1.5 times as wide, which gives 68.9 uV. Twice the width gave 54 uV
* but put 1.451 V across XM6N, drain to gate, during start-up (stress, ff_hot). XM6 stays the
* size of XM3: XM6 alone at twice the width left the output common mode 7.3 mV off after 32
* cycles, and both at twice the width 1.57 mV (cmfb_settle, ff_hot).
XM4P AP PH2 OUTP VSS sg13_lv_nmos w=0.45u l=0.5u ng=1
XM5P AP PH2B OUTP VDD sg13_lv_pmos w=0.9u l=0.5u ng=1 ; twice the NMOS
XM6P BP PH2 CMFB VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XM4N AN PH2 OUTN VSS sg13_lv_nmos w=0.45u l=0.5u ng=1 ; as XM4P
XM5N AN PH2B OUTN VDD sg13_lv_pmos w=0.9u l=0.5u ng=1 ; as XM5P
XM6N BN PH2 CMFB VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; as XM6P

* POWER-DOWN PARKING
* Cc then holds no charge, as at the start of a supply ramp. CMFB parks on VBCM, which sits near
* its level in operation, so the off switch leaks next to nothing into the charge-held node.
XMPARKP OUTP PARK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; about 1 pF a side in 0.1 us
XMPARKN OUTN PARK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPARKC CMFB PARK VBCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* WIRE ESTIMATES
CWCM CMFB VSS 3f
CWVCM VCM VSS 5f
CWVBCM VBCM VSS 5f
.ends gelhold_cmfb
