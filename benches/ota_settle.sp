gelhold OTA closed-loop settling in the hold configuration
* A step in series with each feedback capacitor kicks X as the flip does, and the outputs
* move 0.2 V each. The held value 44 ns after the step is compared with the value 176 ns after.

vdd vdd 0 {vdd}
ib 0 ibias 10u
rb ibias 0 1meg
xbias ibias 0 vbp vbpc vbnc vbn vbcm vx vdd 0 gelhold_bias
xota xp xm outp outn cmfb vbp vbpc vbnc vbn vdd 0 gelhold_ota
xcmfb outp outn vcm vbcm cmfb ph1 ph1b ph2 ph2b 0 vdd 0 gelhold_cmfb

* HOLD PHASE LEVELS
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 1k
vph1 ph1s 0 0
vph1b ph1bs 0 {vdd}
vph2 ph2s 0 {vdd}
vph2b ph2bs 0 0
rph1 ph1s ph1 50
rph1b ph1bs ph1b 50
rph2 ph2s ph2 50
rph2b ph2bs ph2b 50

* FEEDBACK NETWORK WITH STEP, LOADS
vstepp sp 0 pwl(0 0 10n 0 10.2n 0.2)
vstepn sn 0 pwl(0 0 10n 0 10.2n -0.2)
estepp fp xm sp 0 -1
estepn fn xp sn 0 -1
cfp outp fp 2.5p
cfn outn fn 2.5p
cxp xp 0 0.02p ; reset switch and wire, estimate; with the OTA gate, beta is 0.89 as in the SHA
cxm xm 0 0.02p
clp outp 0 2.5p ; 1 pF next stage and 1.5 pF hold capacitor
cln outn 0 2.5p
cjp outp 0 0.2p ; flip switch and equaliser junctions, estimate, so the load is the SHA's 3.3 pF
cjn outn 0 0.2p

* DC PATHS
rxp xp vx 10meg
rxm xm vx 10meg
rmp outp mid 1g
rmn outn mid 1g
bst st 0 v = v(mid) - v(vcm) + v(vbcm)
rst st cmfb 1meg

.option method=gear reltol=1e-5
.control
save outp outn
tran 0.02n 200n
let vod = v(outp) - v(outn)
let v0 = 99
let vs = 99
let vf = 99
meas tran v0 find vod at=9n
meas tran vs find vod at=54n
meas tran vf find vod at=186n
let step = vf - v0
echo "differential output step $&step V"
if (v0 = 99) | (vs = 99) | (vf = 99) | (abs(step) < 0.35)
  echo "ota_settle: a measurement failed or the output did not take the step"
  quit 1
end
let settle_error_uv = abs(vs - vf)*1e6
echo "settle_error_uv = $&settle_error_uv"

* SLEW RATE AND TIME CONSTANT
* The slew rate is the steepest slope toward the final value. The time constant comes from the
* error at 20 and 30 ns after the step, where the output has left slewing at every corner.
let direction = step / abs(step)
let slope = deriv(vod) * direction
let slew = 0
let v20 = 99
let v30 = 99
meas tran slew max slope from=11n to=40n
meas tran v20 find vod at=30n
meas tran v30 find vod at=40n
let e20 = (vf - v20) * direction
let e30 = (vf - v30) * direction
if (slew <= 0) | (v20 = 99) | (v30 = 99) | (e30 <= 0) | (e30 >= e20)
  echo "ota_settle: slew rate or time constant not measurable"
  quit 1
end
let slew_v_per_us = slew * 1e-6
let tau_ns = 10 / ln(e20 / e30)
echo "slew_v_per_us = $&slew_v_per_us"
echo "tau_ns = $&tau_ns"
.endc
.end
