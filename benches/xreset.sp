gelhold xreset: X reset switches in track under a sine current, for the model

.include benches/include/phases.sp

* INPUTS AND OTA SIDE
* Inputs and outputs rest at VCM, and VX comes from the bias block, so each X node sits at its
* level in the SHA's track phase.
VCM vcmsrc 0 {vdd/2}
RINP vcmsrc inp 50
RINN vcmsrc inn 50
ROP vcmsrc outp 1k
RON vcmsrc outn 1k
CLP outp 0 1.215p
CLN outn 0 1.215p
CXP xp 0 0.3p
CXN xn 0 0.3p
IB vdd ibias 10u
RB vdd ibias 1meg
XBIAS ibias 0 vbp vbpc vbnc vbn vbcm vx vdd 0 gelhold_bias

* SINE CURRENT
* 16 uA peak at 7/16 of 10 MS/s goes into XP and out of XN while PH1E is high, as the sampling
* capacitors' current does in track. 16 samples at 44 ns into each track phase form a coherent
* record, whose third harmonic falls in bin 5.
.param ipeak=16u fsine={7/(16*100n)}
VGATE gate 0 pulse(0 1 5n 1n 1n 38n 100n)
BIXP 0 xpull i = v(gate) * {ipeak} * sin(2 * pi * {fsine} * time)
VXPULL xpull xp 0
FXN xn 0 VXPULL 1

* SAMPLING NETWORK
XSAMP inp inn outp outn xp xn vx ph1 ph1b ph1e ph2 ph2b vdd 0 gelhold_sampler
.include benches/include/wells.sp

.option method=gear reltol=1e-4
.save v(xp) v(xn)
.tran 20p 2.6u 0 0.1n

.control
run
let rise = (v(xp) - v(xn)) / 2
* as ipeak and fsine above
let peak = 16u
let omega = 2 * pi * 7 / (16 * 100n)
let cycle = 10
while cycle < 26
  let t0 = cycle * 100n + 44n
  let rise_now = 1e30
  meas tran rise_now find rise at=$&t0
  if rise_now > 1e29
    echo xreset: measure failed
    quit 1
  end
  let current_now = peak * sin(omega * t0)
  let quadrature_now = peak * cos(omega * t0)
  echo "x at $&t0 s: current $&current_now A, quadrature $&quadrature_now A, rise $&rise_now V"
  let cycle = cycle + 1
end
.endc
.end
