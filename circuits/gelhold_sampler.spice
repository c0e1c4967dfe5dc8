.subckt gelhold_sampler INP INN OUTP OUTN XP XN VX PH1 PH1B PH1E PH2 PH2B VDD VSS

* INPUT SWITCHES
XBIP INP AP PH1 PH1B VDD VSS gelhold_bootswitch
XBIN INN AN PH1 PH1B VDD VSS gelhold_bootswitch

* FLIP SWITCHES
XBFP OUTP AP PH2 PH2B VDD VSS gelhold_bootswitch
XBFN OUTN AN PH2 PH2B VDD VSS gelhold_bootswitch

* SAMPLING CAPACITORS
XCAP AP XP AN XN VSS gelhold_caparray

* X RESET
* PH1E opens these first, so their falling edge is the sampling instant.
* Never made longer to cut leakage: a long NMOS has a 0.2 V threshold.
XMRP XP PH1E VX VSS sg13_lv_nmos w=4u l=0.13u     ; about 250 ohm at Vgs 0.95 V, 14 uA tracking current
XMRN XN PH1E VX VSS sg13_lv_nmos w=4u l=0.13u

* OUTPUT EQUALISER
* long channel for its lower threshold, so it still conducts at mid-rail at ss_cold
XMEN OUTP PH1 OUTN VSS sg13_lv_nmos w=4u l=1u      ; with the PMOS, under 10 kohm at 0.54 V, ss_cold
XMEP OUTP PH1B OUTN VDD sg13_lv_pmos w=8u l=1u

* HOLD LOADS
* 1.5 pF per output: the hold-phase noise goes as F kT/CL, and the measured F is near 7, not the
* 3.4 first budgeted (noise bench, tt at 85 C)
XCHP OUTP VSS cap_cmim w=31.6u l=31.6u
XCHN OUTN VSS cap_cmim w=31.6u l=31.6u
.ends gelhold_sampler
