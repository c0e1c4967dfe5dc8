* gelhold settle: -0.4 V to +0.4 V differential steps, normal hold against a four times longer one,
* at input common mode VCM and VCM +- 50 mV
.include benches/include/drive.sp
.include benches/include/start.sp

VDD vdd 0 {vdd}
VIBS ibsup 0 {vdd}
VPD pdsrc 0 0

* CLOCK
* 24 normal cycles (16 lead-in, 8 for the common-mode drift), then two cycles whose holds last 200 ns
.param tlong={24*tclk}
VNORM clknorm 0 PULSE({vdd} 0 {thold-0.1n} 0.2n 0.2n {thold-0.2n} {tclk})
VTAIL clktail 0 PWL(0 {vdd} {tlong+thold-0.1n} {vdd} {tlong+thold+0.1n} 0
+ {tlong+thold+4*thold-0.1n} 0 {tlong+thold+4*thold+0.1n} {vdd}
+ {tlong+2*thold+4*thold-0.1n} {vdd} {tlong+2*thold+4*thold+0.1n} 0
+ {tlong+2*thold+8*thold-0.1n} 0 {tlong+2*thold+8*thold+0.1n} {vdd})
BCLK clksrc 0 V = time < {tlong+thold/2} ? v(clknorm) : v(clktail)

* INPUT
* the sign flips in the middle of each hold, so sample k is +0.4 V for even k;
* the two long-hold samples are +0.4 V then -0.4 V
.param vstep=0.2 vcmoff=0
VSQ sqnorm 0 PULSE(1 -1 {tclk-thold/2-0.1n} 0.2n 0.2n {tclk-0.2n} {2*tclk})
VSQT sqtail 0 PWL(0 1 {tlong+thold+2*thold-0.1n} 1 {tlong+thold+2*thold+0.1n} -1)
BSIGN sign 0 V = time < {tlong+thold/2} ? v(sqnorm) : v(sqtail)
BINP vinp 0 V = {vdd/2+vcmoff} + {vstep}*v(sign)
BINN vinn 0 V = {vdd/2+vcmoff} - {vstep}*v(sign)

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e)
tran 0.1n 2.9u 0 0.5n
write settle_vcm.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e)
alterparam vcmoff=0.05
reset
tran 0.1n 2.9u 0 0.5n
write settle_vcm50.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e)
* the lower edge raises X in hold and takes headroom from the OTA's tail
alterparam vcmoff=-0.05
reset
tran 0.1n 2.9u 0 0.5n
write settle_vcm_m50.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e)
.endc
.end
