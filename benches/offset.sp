* gelhold offset: zero input, 14 lead-in and 3 measured samples
.include benches/include/drive.sp
.include benches/include/supply.sp
.include benches/include/start.sp

VINP vinp 0 {vdd/2}
VINN vinn 0 {vdd/2}

* The differential offset is the same from the first hold, but the common mode closes on its own
* level by a third of the error a cycle from the record start. Fourteen lead-in cycles leave
* about 0.3 % of the start error.

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(vcm)
tran 0.1n 1.7u 0 0.5n
write offset.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(vcm)
.endc
.end
