* Resistive stand-ins for the kit cells, so that plain ngspice can run the deck
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
R1 d s 10k
R2 g b 100k
R3 s b 100k
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
R1 d s 10k
R2 g b 100k
R3 s b 100k
.ends
.subckt cap_cmim top bottom w=1u l=1u
C1 top bottom 1p
.ends
.subckt rppd a b bulk w=1u l=1u b=0
R1 a b 1k
.ends
