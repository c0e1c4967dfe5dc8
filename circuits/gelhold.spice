.subckt gelhold INP INN OUTP OUTN CLK PD IBIAS VCM VDD VSS
XSAMP INP INN OUTP OUTN XP XN VX PH1 PH1B PH1E PH2 PH2B VDD VSS gelhold_sampler
XPERI OUTP OUTN OUTP OUTN XP XN VX PH1 PH1B PH1E PH2 PH2B CLK PD IBIAS VCM VDD VSS gelhold_periphery
.ends gelhold

* Every block around the drawn sampling network. The OTA outputs have ports of their own,
* so that a testbench can open the hold loop between OTAP, OTAN and OUTP, OUTN.
.subckt gelhold_periphery OUTP OUTN OTAP OTAN XP XN VX PH1 PH1B PH1E PH2 PH2B CLK PD IBIAS VCM VDD VSS
XCLK CLK PD PH1 PH1B PH1E PH2 PH2B PARK VDDCLK VSS gelhold_clkgen
XBIAS IBIAS PD VBP VBPC VBNC VBN VBCM VX VDDBIAS VSS gelhold_bias

* X+ faces OUTP in hold, so it drives the inverting input
XOTA XN XP OTAP OTAN CMFB VBP VBPC VBNC VBN VDDOTA VSS gelhold_ota
XCMFB OUTP OUTN VCM VBCM CMFB PH1 PH1B PH2 PH2B PARK VDDCMFB VSS gelhold_cmfb

* SUPPLY PROBES
* 0 V sources, one a block, from which the powerdown bench takes each block's share
VPRCLK VDD VDDCLK DC 0
VPRBIAS VDD VDDBIAS DC 0
VPROTA VDD VDDOTA DC 0
VPRCMFB VDD VDDCMFB DC 0

* ROUTES BETWEEN BLOCKS
CWXP XP VSS 10f ; X route from the array to the OTA, wire estimate
CWXN XN VSS 10f
CWOP OUTP VSS 15f ; output route, wire estimate
CWON OUTN VSS 15f
.ends gelhold_periphery
