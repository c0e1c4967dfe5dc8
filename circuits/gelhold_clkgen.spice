.subckt gelhold_clkgen CLK PH1 PH1B PH1E PH2 PH2B VDD VSS

* CLOCK INPUT
XNIN CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; light load on the bench clock
XPIN CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XNBUF CLKI CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPBUF CLKI CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u

* TRACK SIDE: NOR OF CLKB AND DELAYED PH2
XN1A N1 CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ; drives one inverter
XN1B N1 F2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1A S1 CLKB VDD VDD sg13_lv_pmos w=3u l=0.13u
XP1B N1 F2 S1 VDD sg13_lv_pmos w=3u l=0.13u

* TRACK SIDE: DELAY AND DRIVERS
XN1C D1A N1 VSS VSS sg13_lv_nmos w=1u l=0.13u ; stiff drive, so the resistor sets the delay
XP1C D1A N1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XR1 D1A D1R VSS rppd w=0.5u l=19u b=0 ; 9.9 kohm, centres the PH1E lead over the corners with the extracted phase wiring
XC1 D1R VSS cap_cmim w=3.6u l=3.6u ; 20 fF, RC delay varies less over corners than a gate delay
XN1D D1B D1R VSS VSS sg13_lv_nmos w=2.5u l=0.13u ; fan-out of about five into the driver
XP1D D1B D1R VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2
XN1E PH1B D1B VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; the extracted sampling network adds about 95 fF of wiring to PH1B and PH2B
XP1E PH1B D1B VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN1F PH1 PH1B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; and about 70 fF to PH1 and PH2
XP1F PH1 PH1B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* HOLD SIDE: NOR OF CLK AND DELAYED PH1
XN2A N2 CLKI VSS VSS sg13_lv_nmos w=1u l=0.13u ; same as the track side
XN2B N2 F1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XP2A S2 CLKI VDD VDD sg13_lv_pmos w=3u l=0.13u
XP2B N2 F1 S2 VDD sg13_lv_pmos w=3u l=0.13u

* HOLD SIDE: DELAY AND DRIVERS
XN2C D2A N2 VSS VSS sg13_lv_nmos w=1u l=0.13u ; stiff drive, so the resistor sets the delay
XP2C D2A N2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XR2 D2A D2R VSS rppd w=0.5u l=19u b=0
XC2 D2R VSS cap_cmim w=3.6u l=3.6u
XN2D D2B D2R VSS VSS sg13_lv_nmos w=2.5u l=0.13u
XP2D D2B D2R VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2
XN2E PH2B D2B VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; matched to PH1B for equal delays
XP2E PH2B D2B VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XN2F PH2 PH2B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XP2F PH2 PH2B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* FEEDBACK DELAYS
* The feedback is taken from the loaded phase outputs, so the non-overlap includes the driver delay.
XNF1A F1A PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum length, so the non-overlap stays under 1.5 ns at ss_cold
XPF1A F1A PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNF1B F1 F1A VSS VSS sg13_lv_nmos w=1.5u l=0.2u ; holds F1 when the NOR output falls past it, 0.5u let F1 dip 0.19 V below VSS
XPF1B F1 F1A VDD VDD sg13_lv_pmos w=1u l=0.2u
XNF2A F2A PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPF2A F2A PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNF2B F2 F2A VSS VSS sg13_lv_nmos w=1.5u l=0.2u ; as XNF1B
XPF2B F2 F2A VDD VDD sg13_lv_pmos w=1u l=0.2u

* EARLY PHASE: NOR OF D1A AND PH1B, BUFFERED
* Tapped ahead of the RC delay. The buffer delay is subtracted from the lead, which takes out
* most of the gate delays that follow the RC delay, so the lead varies less over corners.
XNEA E1 D1A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; light load on D1A, ahead of the RC delay
XNEB E1 PH1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPEA SE D1A VDD VDD sg13_lv_pmos w=2u l=0.13u
XPEB E1 PH1B SE VDD sg13_lv_pmos w=2u l=0.13u
XNEC E2 E1 VSS VSS sg13_lv_nmos w=1u l=0.13u ; fan-out of three
XPEC E2 E1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNED PH1E E2 VSS VSS sg13_lv_nmos w=2u l=0.13u ; 30 fF load in 0.15 ns (hand estimate)
XPED PH1E E2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* WIRE ESTIMATES
* Without them the lightly loaded inner nets switched in 20 to 40 ps, and each inverter's
* gate-drain coupling threw its output up to 0.1 V past a rail before it could respond.
CWCLKB CLKB VSS 3f
CWCLKI CLKI VSS 3f
CWN1 N1 VSS 3f
CWS1 S1 VSS 3f
CWD1A D1A VSS 3f
CWD1B D1B VSS 3f
CWN2 N2 VSS 3f
CWS2 S2 VSS 3f
CWD2A D2A VSS 3f
CWD2B D2B VSS 3f
CWF1A F1A VSS 3f
CWF1 F1 VSS 3f
CWF2A F2A VSS 3f
CWF2 F2 VSS 3f
CWE1 E1 VSS 3f
CWSE SE VSS 3f
CWE2 E2 VSS 3f

.ends
