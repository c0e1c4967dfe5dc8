* gelhold startup: supply ramp from all nodes at zero, large held input
.include benches/include/drive.sp

* SUPPLY RAMP
* the clock and the bias current come up with the supply
.param tramp=0.5u
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VIBS ibsup 0 PWL(0 0 {tramp} {vdd})
VPD pdsrc 0 0
VCLK clkunit 0 PULSE(1 0 {thold-0.1n} 0.2n 0.2n {thold-0.2n} {tclk})
BCLK clksrc 0 V = v(clkunit) * v(vdd)

* INPUT
* +0.3 V differential held for the whole run, so a dead part with equalised outputs shows
.param vdiff=0.3
BINP vinp 0 V = v(vdd)/2 + {vdiff/2}
BINN vinn 0 V = v(vdd)/2 - {vdiff/2}

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(vdd) v(vcm) v(xperi.cmfb) v(xsamp.xbip.top)
* 35 cycles after the first, so that a part right from the 32nd still has the four that confirm it
tran 0.1n 3.6u 0 0.5n uic
write startup.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(vdd) v(vcm)

* levels for the record starts, mid-track of the last cycle
meas tran cmfb_end_v find v(xperi.cmfb) at=3.54u
meas tran boost_top find v(xsamp.xbip.top) at=3.54u
meas tran boost_in find v(inp) at=3.54u
meas tran supply_end find v(vdd) at=3.54u
let boost_ratio = (boost_top - boost_in) / supply_end
echo "boost_ratio = $&boost_ratio"
.endc
.end
