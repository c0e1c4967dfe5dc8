* gelhold sfdr: 0.8 Vppd at 29/64 of 10 MS/s, 16 lead-in and 64 measured samples
.include benches/include/tone.sp
.param ffreq={29/(64*tclk)}

.control
tran 0.1n 8u 0 0.5n
write sfdr.raw
.endc
.end
