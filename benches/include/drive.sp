.include benches/include/dut.sp

* CLOCK AND BIAS CURRENT
.param tclk=100n thold={tclk/2}
RCLK clksrc clk 50
RPD pdsrc pd 50 ; each deck sets VPD
IIB ibsup ibias 10u
RIB ibsup ibias 1meg

* REFERENCE
VCMS vcmsrc 0 {vdd/2}
RVCM vcmsrc vcm 1k

* INPUT SOURCE IMPEDANCE
RINP vinp inp 50
RINN vinn inn 50

* NEXT STAGE
CLP outp 0 1p
CLN outn 0 1p
