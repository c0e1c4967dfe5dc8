* gelhold power: supply current over 16 cycles in steady state, full-scale tone near Nyquist
.include benches/include/drive.sp
.include benches/include/supply.sp
.include benches/include/start.sp

.param famp=0.2 ffreq={29/(64*tclk)}
VINP vinp 0 SIN({vdd/2} {famp} {ffreq})
VINN vinn 0 SIN({vdd/2} {-famp} {ffreq})

* the clock and bias sources are separate, so i(VDD) is the IP alone
.control
save i(vdd) v(vdd)
tran 0.1n 2u 0 0.5n
let supply_power = -i(vdd) * v(vdd) * 1e3
meas tran power_mw avg supply_power from=0.4u to=2u
.endc
.end
