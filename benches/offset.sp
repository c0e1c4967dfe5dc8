* gelhold offset: zero input, 16 lead-in and 8 measured samples
.include benches/include/drive.sp
.include benches/include/supply.sp
.include benches/include/start.sp

VINP vinp 0 {vdd/2}
VINN vinn 0 {vdd/2}

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e)
tran 0.1n 2.4u
write offset.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e)
.endc
.end
