.subckt gelhold INP INN OUTP OUTN CLK IBIAS VCM VDD VSS
XCLK CLK PH1 PH1B PH1E PH2 PH2B VDD VSS gelhold_clkgen
XBIAS IBIAS VBP VBPC VBNC VBN VBCM VX VDD VSS gelhold_bias
XSAMP INP INN OUTP OUTN XP XN VX PH1 PH1B PH1E PH2 PH2B VDD VSS gelhold_sampler

* X+ faces OUTP in hold, so it drives the inverting input
XOTA XN XP OUTP OUTN CMFB VBP VBPC VBNC VBN VDD VSS gelhold_ota
XCMFB OUTP OUTN VCM VBCM CMFB PH1 PH1B PH2 PH2B VDD VSS gelhold_cmfb
.ends gelhold
