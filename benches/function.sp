* gelhold function: held output against the sampled input, slow full-scale sine
.include benches/include/drive.sp
.include benches/include/supply.sp
.include benches/include/start.sp

* 625 kHz, one period over the 16 measured samples
.param famp=0.2 ffreq={1/(16*tclk)}
VINP vinp 0 SIN({vdd/2} {famp} {ffreq})
VINN vinn 0 SIN({vdd/2} {-famp} {ffreq})

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e)
tran 0.1n 2u 0 0.5n
write function.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e)
.endc
.end
