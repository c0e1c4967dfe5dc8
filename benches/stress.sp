* gelhold stress: every sg13_lv terminal pair over a supply ramp, a full-scale tone near Nyquist, full steps and power-down
.include benches/include/drive.sp

* SUPPLY RAMP
.param tramp=0.5u
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VIBS ibsup 0 PWL(0 0 {tramp} {vdd})
VCLK clkunit 0 PULSE(1 0 {thold-0.1n} 0.2n 0.2n {thold-0.2n} {tclk})
BCLK clksrc 0 V = v(clkunit) * v(vdd)

* POWER-DOWN
* Off beyond the record unless a case sets its edges
.param tpdon=10u tpdoff=11u
VPDUNIT pdunit 0 PWL(0 0 {tpdon-0.1n} 0 {tpdon+0.1n} 1 {tpdoff-0.1n} 1 {tpdoff+0.1n} 0)
BPD pdsrc 0 V = v(pdunit) * v(vdd)

* INPUT
* Full-scale tone from the start of the ramp, then full steps from the middle of the fourth hold
* after the ramp. The handover is a 0.2 ns edge in the middle of a hold, where the square's own
* edges fall. Each case sets the input common mode (vcmoff) and the tone's phase at the ramp.
.param famp=0.2 ffreq={29/(64*tclk)} vcmoff=0.05 tonephase=0
.param tstep={9*tclk-thold/2}
VTONE tone 0 SIN(0 {famp} {ffreq} 0 0 {tonephase})
VSQ square 0 PULSE({famp} {-famp} {tclk-thold/2-0.1n} 0.2n 0.2n {tclk-0.2n} {2*tclk})
VWIN window 0 PWL(0 1 {tstep-0.1n} 1 {tstep+0.1n} 0)
BINP vinp 0 V = v(vdd)/2 + {vcmoff} + v(tone)*v(window) + v(square)*(1-v(window))
BINN vinn 0 V = v(vdd)/2 + {vcmoff} - v(tone)*v(window) - v(square)*(1-v(window))

* CASES
* Both common-mode edges, and the tone in four phases at the ramp. Then power-down entered in a
* track and left in a hold, and the other way round, once the part runs, each followed by the
* wake-up, and last a power-down of 8 us, long enough for the nodes that float in it to drift.
* Every node is written, because the post script reads each sg13_lv device's terminals from the
* netlist. The power-down cases run with a 0.5 ns step bound, which moved their figures by less
* than 1 mV against 0.1 ns at tt and ss_cold, and halves their time.
.control
tran 0.1n 1.2u uic
write stress_1.raw
alterparam vcmoff=-0.05
alterparam tonephase=90
reset
tran 0.1n 1.2u uic
write stress_2.raw
alterparam vcmoff=0.05
alterparam tonephase=180
reset
tran 0.1n 1.2u uic
write stress_3.raw
alterparam vcmoff=-0.05
alterparam tonephase=270
reset
tran 0.1n 1.2u uic
write stress_4.raw
alterparam vcmoff=0.05
alterparam tonephase=0
alterparam tpdon=2.025u
alterparam tpdoff=2.575u
reset
tran 0.1n 3.4u 0 0.5n uic
write stress_5.raw
alterparam vcmoff=-0.05
alterparam tpdon=2.075u
alterparam tpdoff=2.525u
reset
tran 0.1n 3.4u 0 0.5n uic
write stress_6.raw
alterparam vcmoff=0.05
alterparam tpdon=2.025u
alterparam tpdoff=10.075u
reset
tran 0.1n 10.9u 0 0.5n uic
write stress_7.raw
.endc
.end
