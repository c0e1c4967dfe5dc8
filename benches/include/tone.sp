* TONE RECORD
* The whole SHA with a 0.8 Vppd sine at ffreq, which the deck sets after this include because
* it counts in tclk. The deck's own tran line follows, so that a step-bound edit finds it.
.include benches/include/drive.sp
.include benches/include/supply.sp
.include benches/include/start.sp

.param famp=0.2
VINP vinp 0 SIN({vdd/2} {famp} {ffreq})
VINN vinn 0 SIN({vdd/2} {-famp} {ffreq})

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(xp) v(xn)
.endc
