.subckt gelhold_clkgen CLK PD PH1 PH1B PH1E PH2 PH2B PARK VDD VSS

* CLOCK INPUT
* CLKB and CLKI are NANDs with RUN, so both phases stop low in power-down. CLKI is taken from
* CLKN, not from CLKB, so that RUN rising while CLK is high cannot pulse CLKI low.
* The device gated by RUN or PD sits at the rail in every stack, so the node between does not
* swing with the clock and kick RUN past VDD (0.28 V with the order reversed). A 25 fF capacitor
* on each NMOS stack's middle node holds it while it floats after RUN falls; without it the node
* went 0.15 V below VSS (stress bench, power-down entry).
XNIN CLKB CLK NIN VSS sg13_lv_nmos w=1u l=0.13u ; twice the old inverter's NMOS, in series with RUN
XNINR NIN RUN VSS VSS sg13_lv_nmos w=1u l=0.13u
XCNIN NIN VSS cap_cmim w=4u l=4u ; 25 fF
XPIN CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ; light load on the bench clock
XPINR CLKB RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; holds CLKB high in power-down
XNCN CLKN CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; keeps running in power-down, so it is small
XPCN CLKN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XNBUF CLKI CLKN NBUF VSS sg13_lv_nmos w=2u l=0.13u
XNBUFR NBUF RUN VSS VSS sg13_lv_nmos w=2u l=0.13u
XCNBUF NBUF VSS cap_cmim w=4u l=4u ; 25 fF
XPBUF CLKI CLKN VDD VDD sg13_lv_pmos w=2u l=0.13u
XPBUFR CLKI RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* POWER-DOWN RELEASE
* A flip-flop with its input tied active and PD as its asynchronous clear: RUN falls as soon as
* PD rises, and rises again only at a rising CLK edge after PD has fallen, so that the first
* phase after power-down is a whole track.
XNMD MASTER CLKN VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; slow, so that the slave has closed before the master falls
XPMB MA PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPMA MASTERB MASTER MA VDD sg13_lv_pmos w=0.6u l=0.13u
XNMA MASTERB MASTER VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNMB MASTERB PD VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; slow, see XNSB
XNMK MASTERK MASTERB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; stronger than the slave's keeper
XPMK MASTERK MASTERB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNMF MASTER CLK MASTERK VSS sg13_lv_nmos w=0.3u l=0.13u
XPMF MASTER CLKN MASTERK VDD sg13_lv_pmos w=0.6u l=0.13u
XCM MASTER VSS cap_cmim w=2.2u l=2.2u ; 8 fF, outweighs SLAVE when the two meet at the rising CLK edge
XNSP SLAVE CLK MASTER VSS sg13_lv_nmos w=0.3u l=0.13u ; master to slave while CLK is high
XPSP SLAVE CLKN MASTER VDD sg13_lv_pmos w=0.6u l=0.13u
XPSB SA PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPSA RUN SLAVE SA VDD sg13_lv_pmos w=0.6u l=0.13u
XNSA RUN SLAVE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNSB RUN PD VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; RUN falls in about 1 ns, so the keeper holds SLAVE against the Miller kick
XNSK SLAVEK RUN VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; weak keeper, gives way to the master at the CLK edge
XPSK SLAVEK RUN VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XNSF SLAVE CLKN SLAVEK VSS sg13_lv_nmos w=0.15u l=0.13u
XPSF SLAVE CLK SLAVEK VDD sg13_lv_pmos w=0.15u l=0.13u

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
XNED PH1E E2 NED VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; 30 fF load in 0.15 ns (hand estimate), twice the width in series with RUN
XNEDR NED RUN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XCNED NED VSS cap_cmim w=4u l=4u ; 25 fF
XPED PH1E E2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XPEDR PH1E RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; X reset switches closed in power-down

* OUTPUT PARKING
* High once both RUN and the delayed PH2 are low, so the outputs are pulled to VSS only after
* the flip switches have opened.
XNPA PARK RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNPB PARK F2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPPA SP RUN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPPB PARK F2 SP VDD sg13_lv_pmos w=0.6u l=0.13u

* WIRE ESTIMATES
* Without them the lightly loaded inner nets switched in 20 to 40 ps, and each inverter's
* gate-drain coupling threw its output up to 0.1 V past a rail before it could respond.
CWCLKB CLKB VSS 3f
CWCLKN CLKN VSS 3f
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
CWSLAVE SLAVE VSS 1f
CWRUN RUN VSS 3f
CWPARK PARK VSS 5f ; route to the CMFB block

.ends
