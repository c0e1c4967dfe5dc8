.subckt gelhold INP INN OUTP OUTN CLK IBIAS VCM VDD VSS
XSAMP INP INN OUTP OUTN XP XN VX PH1 PH1B PH1E PH2 PH2B VDD VSS gelhold_sampler
XPERI OUTP OUTN OUTP OUTN XP XN VX PH1 PH1B PH1E PH2 PH2B CLK IBIAS VCM VDD VSS gelhold_periphery
.ends gelhold

* Every block around the drawn sampling network. The OTA outputs have ports of their own,
* so that a testbench can open the hold loop between OTAP, OTAN and OUTP, OUTN.
.subckt gelhold_periphery OUTP OUTN OTAP OTAN XP XN VX PH1 PH1B PH1E PH2 PH2B CLK IBIAS VCM VDD VSS
XCLK CLK PH1 PH1B PH1E PH2 PH2B VDD VSS gelhold_clkgen
XBIAS IBIAS VBP VBPC VBNC VBN VBCM VX VDD VSS gelhold_bias

* X+ faces OUTP in hold, so it drives the inverting input
XOTA XN XP OTAP OTAN CMFB VBP VBPC VBNC VBN VDD VSS gelhold_ota
XCMFB OUTP OUTN VCM VBCM CMFB PH1 PH1B PH2 PH2B VDD VSS gelhold_cmfb

* ROUTES BETWEEN BLOCKS
CWXP XP VSS 10f ; X route from the array to the OTA, wire estimate
CWXN XN VSS 10f
CWOP OUTP VSS 15f ; output route, wire estimate
CWON OUTN VSS 15f
.ends gelhold_periphery
