RC divider for the raw file reader tests
V1 in 0 dc 0 ac 1 pulse(0 1 1n 1n 1n 10n 20n)
R1 in out 1k
C1 out 0 1p
.subckt load a
R2 a inner 1k
R3 inner 0 1k
.ends
X1 out load
.control
ac dec 5 1meg 1g
write rc_ac.raw v(out) v(x1.inner)
set filetype=ascii
write rc_ac_ascii.raw v(out) v(x1.inner)
tran 0.1n 5n
write rc_tran_ascii.raw v(in) v(out)
set filetype=binary
write rc_tran.raw v(in) v(out)
.endc
.end
