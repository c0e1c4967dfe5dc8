gelhold switched-capacitor CMFB settling
* The output common mode starts 0.3 V above VCM and is read at the end of every hold.

vdd vdd 0 {vdd}
ib 0 ibias 10u
rb ibias 0 1meg
xbias ibias 0 vbp vbpc vbnc vbn vbcm vx vdd 0 gelhold_bias
xota xp xm outp outn cmfb vbp vbpc vbnc vbn vdd 0 gelhold_ota
xcmfb outp outn vcm vbcm cmfb ph1 ph1b ph2 ph2b 0 vdd 0 gelhold_cmfb

* REFERENCES
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 1k

* CLOCK PHASES
* PH1 starts high so that the refresh capacitors have a DC level at the operating point.
vph1 ph1s 0 pulse({vdd} 0 49n 0.2n 0.2n 50.8n 100n)
vph1b ph1bs 0 pulse(0 {vdd} 49n 0.2n 0.2n 50.8n 100n)
vph2 ph2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 48.6n 100n)
vph2b ph2bs 0 pulse({vdd} 0 50n 0.2n 0.2n 48.6n 100n)
rph1 ph1s ph1 50
rph1b ph1bs ph1b 50
rph2 ph2s ph2 50
rph2b ph2bs ph2b 50

* HOLD LOOP AND LOADS
cfp outp xm 2.5p
cfn outn xp 2.5p
cxp xp 0 0.02p ; reset switch and wire, estimate; with the OTA gate, beta is 0.89 as in the SHA
cxm xm 0 0.02p
clp outp 0 2.5p ; 1 pF next stage and 1.5 pF hold capacitor
cln outn 0 2.5p
cjp outp 0 0.2p ; flip switch and equaliser junctions, estimate, so the load is the SHA's 3.3 pF
cjn outn 0 0.2p

* TRACK PHASE
* As in the sample-and-hold, PH1 holds X at VX and shorts the outputs through about 10 kohm.
sxp xp vx ph1 0 swreset
sxm xm vx ph1 0 swreset
seq outp outn ph1 0 swequal
.model swreset sw vt={vdd/2} vh=0.05 ron=100 roff=1e12
.model swequal sw vt={vdd/2} vh=0.05 ron=10k roff=1e12

* START
* The CMFB node gets its first level from VBCM through 10 Mohm, which the refresh overrides.
rcmfb cmfb vbcm 10meg
.ic v(outp)={vdd/2+0.3} v(outn)={vdd/2+0.3}

.option method=gear reltol=1e-4
.control
save outp outn vcm ph2
tran 0.1n 3.3u
let vcmerr = (v(outp) + v(outn))/2 - v(vcm)
let start = vcmerr[0]
echo "starting output common-mode error $&start V"
let cycle = 1
let last_out = 0
let err = 0
while cycle <= 32
  let tsample = cycle*100e-9 - 2e-9
  let e = 99
  meas tran e find vcmerr at=$&tsample
  if e = 99
    echo "cmfb_settle: a measurement failed"
    quit 1
  end
  if abs(e) > 1e-3
    let last_out = cycle
  end
  let err = abs(e)
  let cycle = cycle + 1
end
if abs(start) < 0.25
  echo "cmfb_settle: the record did not start 0.3 V from VCM"
  quit 1
end
let cm_cycles = last_out + 1
let cm_error_mv = err*1000
echo "cm_cycles = $&cm_cycles"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
