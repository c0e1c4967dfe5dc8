* STEADY SUPPLY AND CLOCK
* high for track, falling at 50 ns of each 100 ns cycle to start the hold
VDD vdd 0 {vdd}
VIBS ibsup 0 {vdd}
VPD pdsrc 0 0
VCLK clksrc 0 PULSE({vdd} 0 {thold-0.1n} 0.2n 0.2n {thold-0.2n} {tclk})
