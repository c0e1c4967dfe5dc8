Stress naming deck for the netlist expansion tests
.include cells.spice
.include devices.spice
VDD vdd 0 1.2
VCK ck 0 pulse(0 1.2 1n 0.2n 0.2n 5n 10n)
VA inp 0 sin(0.6 0.2 10meg)
RB inn 0 1k
XDUT inp inn outp outn ck vdd 0 pair
RL1 outp 0 10k
RL2 outn 0 10k
.control
save all
tran 0.1n 20n
write stress_naming.raw
.endc
.end
