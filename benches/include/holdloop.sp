* DEVICE UNDER TEST, OPENED AT THE OTA OUTPUTS
* gelhold's own wiring, with an injection point between each OTA output and its output net
XCLK clk ph1 ph1b ph1e ph2 ph2b vdd 0 gelhold_clkgen
XBIAS ibias vbp vbpc vbnc vbn vbcm vx vdd 0 gelhold_bias
XSAMP inp inn outp outn xp xn vx ph1 ph1b ph1e ph2 ph2b vdd 0 gelhold_sampler
XOTA xn xp otap otan cmfb vbp vbpc vbnc vbn vdd 0 gelhold_ota
XCMFB outp outn vcm vbcm cmfb ph1 ph1b ph2 ph2b vdd 0 gelhold_cmfb
VIJP outp otap DC 0
VIJN outn otan DC 0
IIJP 0 otap DC 0
IIJN 0 otan DC 0

* SOURCES AND LOADS
.param tclk=100n thold={tclk/2}
VDD vdd 0 {vdd}
VCLK clksrc 0 PULSE({vdd} 0 {thold-0.1n} 0.2n 0.2n {thold-0.2n} {tclk})
RCLK clksrc clk 50
VIBS ibsup 0 {vdd}
IIB ibsup ibias 10u
RIB ibsup ibias 1meg
VCMS vcmsrc 0 {vdd/2}
RVCM vcmsrc vcm 1k
VINP vinp 0 {vdd/2}
VINN vinn 0 {vdd/2}
RINP vinp inp 50
RINN vinn inn 50
CLP outp 0 1p
CLN outn 0 1p

* HOLD-CONFIGURATION DC PATHS
* Open (1e15 ohm) during the transient that finds the stored levels, then set to
* close each charge-held node's own loop at that level. Noiseless, and below
* 200 kHz, two decades under the loop's unity-gain frequency.
RDXP xsamp.ap dxp 1e15 noisy=0
VDXP dxp xp DC 0
RDXN xsamp.an dxn 1e15 noisy=0
VDXN dxn xn DC 0
BOCM ocm 0 V = (v(outp) + v(outn)) / 2
RDCM ocm dcm 1e15 noisy=0
VDCM dcm cmfb DC 0
RDGP outp dgp 1e15 noisy=0
VDGP dgp xsamp.xbfp.gate DC 0
RDGN outn dgn 1e15 noisy=0
VDGN dgn xsamp.xbfn.gate DC 0
