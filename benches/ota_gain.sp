gelhold OTA open-loop DC gain
* The common mode is closed by an ideal controlled source on the CMFB pin, and the
* differential input is swept so that the gain can be read at zero and +-0.2 V per side.

vdd vdd 0 {vdd}
ib 0 ibias 10u
rb ibias 0 1meg
xbias ibias 0 vbp vbpc vbnc vbn vbcm vx vdd 0 gelhold_bias
xota inp inm outp outn cmfb vbp vbpc vbnc vbn vdd 0 gelhold_ota
cl1 outp 0 2.5p
cl2 outn 0 2.5p

* INPUT AND COMMON MODE
vcm vcm 0 {vdd/2}
vid vid 0 0
einp inp vx vid 0 0.5
einm inm vx vid 0 -0.5
bcm cmfb 0 v = v(vbcm) + 4*((v(outp)+v(outn))/2 - v(vcm))

* OUTPUT CAPACITANCE PROBE
* A differential AC current at the outputs, with the inputs held, sees the OTA's own output
* capacitance in parallel with CL1; the sizing tool adds it to the load of the noise bench.
iop 0 outp dc 0 ac 0
ion outn 0 dc 0 ac 0

.option reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
dc vid -4m 4m 4u
let vod = v(outp) - v(outn)
let gain = deriv(vod)
let gain_zero = -1
let gain_up = -1
let gain_down = -1
meas dc gain_zero find gain when vod=0
meas dc gain_up find gain when vod=0.4
meas dc gain_down find gain when vod=-0.4
if (gain_zero > 0) & (gain_up > 0) & (gain_down > 0)
  let gain0_db = db(gain_zero)
  let gain_swing_db = db(min(gain_up, gain_down))
  echo "gain0_db = $&gain0_db"
  echo "gain_swing_db = $&gain_swing_db"
else
  echo "ota_gain: a measurement failed"
  quit 1
end

* GAIN AGAINST OUTPUT LEVEL
* for the model: one line a level, from -0.5 to 0.5 V differential
let index = 0
while index < 21
  let level = -0.5 + 0.05 * index
  let gain_level = -1
  meas dc gain_level find gain when vod=$&level
  if gain_level <= 0
    echo "ota_gain: gain at $&level V not found"
    quit 1
  end
  echo "gain at $&level V: $&gain_level"
  let index = index + 1
end

* OUTPUT CAPACITANCE AT 1 MHZ, ZERO DIFFERENTIAL OUTPUT
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac lin 1 1meg 1meg
let cout = imag(1/v(outp))/(2*pi*1e6) - 2.5e-12
let cout_pf = cout*1e12
if (cout_pf > 0.01) & (cout_pf < 2)
  echo "cout_pf = $&cout_pf"
else
  echo "ota_gain: output capacitance $&cout_pf pF is not plausible"
  quit 1
end
.endc
.end
