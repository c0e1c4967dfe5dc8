* gelhold powerdown: supply current after 2 us in power-down, and wake-up from a running record and from floating nodes at either rail
.include benches/include/drive.sp
.include benches/include/start.sp

* SUPPLY, CLOCK AND POWER-DOWN
* PD rises in the middle of a track and falls in the middle of a hold, 2 us later in the first
* case and 0.55 us later in the clamped ones. The clock keeps running.
.param tpdon={8*tclk+thold/2} tpdoff={28*tclk+thold+thold/2}
VDD vdd 0 {vdd}
VIBS ibsup 0 {vdd}
VCLK clksrc 0 PULSE({vdd} 0 {thold-0.1n} 0.2n 0.2n {thold-0.2n} {tclk})
VPD pdsrc 0 PWL(0 0 {tpdon-0.1n} 0 {tpdon+0.1n} {vdd} {tpdoff-0.1n} {vdd} {tpdoff+0.1n} 0)

* INPUT
* +0.3 V differential, as in the startup bench
.param vdiff=0.3
VINP vinp 0 {vdd/2+vdiff/2}
VINN vinn 0 {vdd/2-vdiff/2}

* RAIL CLAMPS
* Bench switches that hold the nodes left floating in power-down (the refresh capacitors' plates
* and the sampling capacitors' input side) at one rail until just before PD falls. Open in the
* first case; the second and third cases clamp to VSS and to VDD.
.param clamping=0 rail=0
VCLAMP clamp 0 PWL(0 0 {tpdon+4*tclk} 0 {tpdon+4*tclk+1n} {clamping} {tpdoff-2*tclk/10} {clamping}
+ {tpdoff-2*tclk/10+1n} 0)
VRAIL railsrc 0 {rail*vdd}
.model clampswitch sw vt=0.5 vh=0.1 ron=100 roff=1e15
SCLAP xperi.xcmfb.ap railsrc clamp 0 clampswitch
SCLAN xperi.xcmfb.an railsrc clamp 0 clampswitch
SCLBP xperi.xcmfb.bp railsrc clamp 0 clampswitch
SCLBN xperi.xcmfb.bn railsrc clamp 0 clampswitch
SCLSP xsamp.ap railsrc clamp 0 clampswitch
SCLSN xsamp.an railsrc clamp 0 clampswitch

.save v(outp) v(outn) v(inp) v(inn) v(vcm) v(clk) v(pd) i(vdd) i(vprsamp)
+ i(v.xperi.vprclk) i(v.xperi.vprbias) i(v.xperi.vprota) i(v.xperi.vprcmfb)

.control
tran 0.1n 5.1u 0 0.5n
write powerdown_1.raw
alterparam tpdoff=1.375u
alterparam clamping=1
alterparam rail=0
reset
tran 0.1n 3.6u 0 0.5n
write powerdown_2.raw
alterparam rail=1
reset
tran 0.1n 3.6u 0 0.5n
write powerdown_3.raw
.endc
.end
