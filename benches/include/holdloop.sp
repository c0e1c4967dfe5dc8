* HOLD LOOP
* the whole SHA with the clock held low after a short record, its loop injected at VIJP and VIJN
.include benches/include/drive.sp
.include benches/include/supply.sp
IIJP 0 otap DC 0
IIJN 0 otan DC 0
VINP vinp 0 {vdd/2}
VINN vinn 0 {vdd/2}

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
VDCM dcm xperi.cmfb DC 0
RDGP outp dgp 1e15 noisy=0
VDGP dgp xsamp.xbfp.gate DC 0
RDGN outn dgn 1e15 noisy=0
VDGN dgn xsamp.xbfn.gate DC 0
