* gelhold sfdr: 0.8 Vppd at 29/64 of 10 MS/s, 8 lead-in and 64 measured samples
.include benches/include/drive.sp
.include benches/include/supply.sp
.include benches/include/start.sp

.param famp=0.2 ffreq={29/(64*tclk)}
VINP vinp 0 SIN({vdd/2} {famp} {ffreq})
VINN vinn 0 SIN({vdd/2} {-famp} {ffreq})

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(xp) v(xn)
tran 0.1n 7.2u 0 0.5n
write sfdr.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(xp) v(xn)
.endc
.end
