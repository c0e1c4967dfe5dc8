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
XMRP XP PH1E VX VSS sg13_lv_nmos w=16u l=0.13u ng=2 ; carries the Cs track current, wide so that little X swing reaches the held charge
XMRN XN PH1E VX VSS sg13_lv_nmos w=16u l=0.13u ng=2

* OUTPUT EQUALISER
* long channel for its lower threshold, so it still conducts at mid-rail at ss_cold
XMEN OUTP PH1 OUTN VSS sg13_lv_nmos w=5.5u l=1u    ; 1.375 times the first cut with the hold load
XMEP OUTP PH1B OUTN VDD sg13_lv_pmos w=11u l=1u

* HOLD LOADS
* The hold-phase noise goes as F kT/(beta CL). With Cs, the OTA and its currents scaled by 1.375,
* CL must grow by the same factor, and the 1 pF next stage does not, so the hold load takes it all.
XCHP OUTP VSS cap_cmim w=43.2u l=43.2u ; 2.8 pF
XCHN OUTN VSS cap_cmim w=43.2u l=43.2u
.ends gelhold_sampler
