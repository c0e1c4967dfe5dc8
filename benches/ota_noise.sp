gelhold OTA output noise in the hold configuration

vdd vdd 0 {vdd}
ib 0 ibias 10u
rb ibias 0 1meg
xbias ibias 0 vbp vbpc vbnc vbn vbcm vx vdd 0 gelhold_bias
xota xp xm outp outn cmfbc vbp vbpc vbnc vbn vdd 0 gelhold_ota
xcmfb outp outn vcm vbcm cmfbc ph1 ph1b ph2 ph2b 0 vdd 0 gelhold_cmfb

* HOLD PHASE LEVELS
vcmsrc vcmsrc 0 {vdd/2} ac 1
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
* Noiseless, as in the hold-configuration benches, and acting below 1 MHz.
rxp xp vx 10meg noisy=0
rxm xm vx 10meg noisy=0
rmp outp mid 1g noisy=0
rmn outn mid 1g noisy=0
bst st 0 v = v(mid) - v(vcm) + v(vbcm)
rst st cmfbc 1meg noisy=0

* The noise analysis solves its own operating point, which fails to converge with the default
* iteration limit.
.option itl1=500 gminsteps=20
.control
op
let vocm = (v(outp) + v(outn))/2 - v(vcm)
echo "operating point: output common mode $&vocm V from VCM"
if abs(vocm) > 5e-3
  echo "ota_noise: the operating point is not at the output common mode"
  quit 1
end

* The stage gain is one, so the output noise is the hold term itself.
noise v(outp, outn) vcmsrc dec 20 1k 10g 1
setplot noise2
let hold_noise_uvrms = onoise_total*1e6
if hold_noise_uvrms > 0
  echo "hold_noise_uvrms = $&hold_noise_uvrms"
else
  echo "ota_noise: no integrated noise"
  quit 1
end
.endc
.end
