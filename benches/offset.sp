* gelhold offset: zero input, 10 lead-in and 3 measured samples
.include benches/include/drive.sp
.include benches/include/supply.sp
.include benches/include/start.sp

VINP vinp 0 {vdd/2}
VINN vinn 0 {vdd/2}

* The differential offset is the same from the first hold, but the common mode closes on its own
* level by a third of the error a cycle from the record start. Ten lead-in cycles leave about 2 %
* of the start error, which under mismatch is a few millivolts.

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(vcm)
tran 0.1n 1.3u 0 0.5n
write offset.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(vcm)
.endc
.end
