* gelhold sfdr_if: 0.8 Vppd at 137/64 of 10 MS/s (21.41 MHz, fifth Nyquist zone), aliased to bin 9
.include benches/include/tone.sp
.param ffreq={137/(64*tclk)}

.control
tran 0.1n 8u 0 0.5n
write sfdr_if.raw
.endc
.end
