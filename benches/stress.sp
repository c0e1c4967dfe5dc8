* gelhold stress: every sg13_lv terminal pair over a supply ramp, a full-scale tone near Nyquist and full steps
.include benches/include/drive.sp

* SUPPLY RAMP
.param tramp=0.5u
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VIBS ibsup 0 PWL(0 0 {tramp} {vdd})
VCLK clkunit 0 PULSE(1 0 {thold-0.1n} 0.2n 0.2n {thold-0.2n} {tclk})
BCLK clksrc 0 V = v(clkunit) * v(vdd)

* INPUT
* full-scale tone at the upper common-mode edge, then full steps; the handover is a 0.2 ns
* edge in the middle of a hold, where the square's own edges fall
.param famp=0.2 ffreq={29/(64*tclk)} vcmoff=0.05 tstep={15*tclk-thold/2}
VTONE tone 0 SIN(0 {famp} {ffreq})
VSQ square 0 PULSE({famp} {-famp} {tclk-thold/2-0.1n} 0.2n 0.2n {tclk-0.2n} {2*tclk})
VWIN window 0 PWL(0 1 {tstep-0.1n} 1 {tstep+0.1n} 0)
BINP vinp 0 V = v(vdd)/2 + {vcmoff} + v(tone)*v(window) + v(square)*(1-v(window))
BINN vinn 0 V = v(vdd)/2 + {vcmoff} - v(tone)*v(window) - v(square)*(1-v(window))

* every node is written: the post script reads each sg13_lv device's terminals from the netlist
.control
tran 0.1n 2.3u uic
write stress.raw
.endc
.end
