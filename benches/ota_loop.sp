gelhold OTA loop gain in the hold configuration
* Loop gain by Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), at the OTA inputs
* for the differential loop and at the CMFB pin for the common-mode loop. The common-mode loop
* runs through the gelhold_cmfb capacitors held in PH2.

vdd vdd 0 {vdd}
ib 0 ibias 10u
rb ibias 0 1meg
xbias ibias 0 vbp vbpc vbnc vbn vbcm vx vdd 0 gelhold_bias
xota inp inm outp outn cmfbo vbp vbpc vbnc vbn vdd 0 gelhold_ota
xcmfb outp outn vcm vbcm cmfbc ph1 ph1b ph2 ph2b 0 vdd 0 gelhold_cmfb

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

* FEEDBACK NETWORK AND LOADS
cfp outp xm 2.5p
cfn outn xp 2.5p
cxp xp 0 0.02p ; reset switch and wire, estimate; with the OTA gate, beta is 0.89 as in the SHA
cxm xm 0 0.02p
clp outp 0 2.5p ; 1 pF next stage and 1.5 pF hold capacitor
cln outn 0 2.5p
cjp outp 0 0.2p ; flip switch and equaliser junctions, estimate, so the load is the SHA's 3.3 pF
cjn outn 0 0.2p

* DC PATHS
* X sits at VX, and the CMFB node closes on the output common mode through the
* voltage that the refresh stores on the sense capacitors (VCM - VBCM). The paths are
* kept at 10 Mohm and 1 Mohm because gate and junction leakage at ff_hot moves the
* operating point by tens of millivolts through 1 Gohm. Both act below 1 MHz.
rxp xp vx 10meg
rxm xm vx 10meg
rmp outp mid 1g
rmn outn mid 1g
bst st 0 v = v(mid) - v(vcm) + v(vbcm)
rst st cmfbc 1meg

* INJECTION
vinjp inp xp dc 0 ac 0
vinjm xm inm dc 0 ac 0
iinjp 0 inp dc 0 ac 0
iinjm inm 0 dc 0 ac 0
vinjc cmfbo cmfbc dc 0 ac 0
iinjc 0 cmfbo dc 0 ac 0

.control
op
let vocm = (v(outp) + v(outn))/2 - v(vcm)
echo "operating point: output common mode $&vocm V from VCM"
if abs(vocm) > 5e-3
  echo "ota_loop: the operating point is not at the output common mode"
  quit 1
end

* DIFFERENTIAL, VOLTAGE THEN CURRENT INJECTION
alter @vinjp[acmag] = 1
alter @vinjm[acmag] = 1
ac dec 40 10k 5g
alter @vinjp[acmag] = 0
alter @vinjm[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjm[acmag] = 1
ac dec 40 10k 5g
alter @iinjp[acmag] = 0
alter @iinjm[acmag] = 0

* COMMON MODE
alter @vinjc[acmag] = 1
ac dec 40 10k 5g
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 40 10k 5g

let tv = -ac1.v(xp)/ac1.v(inp)
let ti = ac2.i(vinjp)/(1 - ac2.i(vinjp))
let td = (tv*ti - 1)/(tv + ti + 2)
let tvc = -ac3.v(cmfbc)/ac3.v(cmfbo)
let tic = ac4.i(vinjc)/(1 - ac4.i(vinjc))
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let td_db = db(td)
let td_ph = 180/pi*cph(td)
let tc_db = db(tc)
let tc_ph = 180/pi*cph(tc)
let td0 = td_db[0]
let tc0 = tc_db[0]
echo "loop gain at 10 kHz: differential $&td0 dB, common mode $&tc0 dB"

let ugf = -1
let ph_d = 1
let ugf_cm = -1
let ph_c = 1
meas ac ugf when td_db=0 fall=1
meas ac ph_d find td_ph when td_db=0 fall=1
meas ac ugf_cm when tc_db=0 fall=1
meas ac ph_c find tc_ph when tc_db=0 fall=1
if (ugf > 0) & (ugf_cm > 0) & (ph_d < 0) & (ph_c < 0) & (td0 > 20) & (tc0 > 20)
  let pm_diff_deg = 180 + ph_d
  let pm_cm_deg = 180 + ph_c
  let ugf_mhz = ugf/1e6
  let ugf_cm_mhz = ugf_cm/1e6
  echo "pm_diff_deg = $&pm_diff_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_cm_deg = $&pm_cm_deg"
  echo "common-mode loop unity gain at $&ugf_cm_mhz MHz"
else
  echo "ota_loop: a measurement failed"
  quit 1
end
.endc
.end
