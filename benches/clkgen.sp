gelhold clkgen: phase timing at the bootstrapped gates of the sampling network

* SUPPLY AND CLOCK
VDD vdd 0 {vdd}
VCLKN clkn 0 pulse(0 1 5n 0.2n 0.2n 49.8n 100n)
BCLK clkgen 0 v = v(vdd) * v(clkn)
RCLK clkgen clk 50

* INPUTS AND OTA OUTPUTS
* Each side pairs one input extreme with the opposite output extreme, so both switch orders are
* timed at the far ends of the range. The input common mode steps from VCM + 50 mV to
* VCM - 50 mV between the two measured cycles.
VCMOFF cmoff 0 pwl(0 0.05 625n 0.05 625.2n -0.05)
BINP inpgen 0 v = v(vdd) / 2 + v(cmoff) + 0.2
BINN inngen 0 v = v(vdd) / 2 + v(cmoff) - 0.2
BOUTP outpgen 0 v = v(vdd) / 2 - 0.2
BOUTN outngen 0 v = v(vdd) / 2 + 0.2
RINP inpgen inp 50
RINN inngen inn 50
ROUTP outpgen outp 1k ; OTA output, closed loop
ROUTN outngen outn 1k
CLP outp 0 1p
CLN outn 0 1p
CXP xp 0 0.3p ; OTA input and X route
CXN xn 0 0.3p
VVX vxgen 0 0.25
RVX vxgen vx 25k
CVX vx 0 1.95p

* PHASE GENERATOR AND ITS LOADS
* The sampling network and the CMFB switches, with an estimate of each phase route.
XCLK clk 0 ph1 ph1b ph1e ph2 ph2b park vdd 0 gelhold_clkgen
XSAMP inp inn outp outn xp xn vx ph1 ph1b ph1e ph2 ph2b vdd 0 gelhold_sampler
.include benches/include/wells.sp
BVCM vcm 0 v = v(vdd) / 2
VVBCM vbcm 0 0.38
RCMFB cmfb vbcm 1meg
XCMFB outp outn vcm vbcm cmfb ph1 ph1b ph2 ph2b park vdd 0 gelhold_cmfb
CWPH1 ph1 0 10f
CWPH1B ph1b 0 10f
CWPH1E ph1e 0 10f
CWPH2 ph2 0 10f
CWPH2B ph2b 0 10f

* The run starts from initial conditions with the NOR latch placed in track, because the operating
* point of the latch and the boost capacitors can fail to converge. At ss_cold the boost
* capacitors take five cycles to charge from zero (XMCHG refills only part of each one in an off
* phase), so the figures come from the sixth and seventh cycles.
.ic v(ph1)={vdd} v(ph1b)=0 v(ph2)=0 v(ph2b)={vdd}

.option method=gear reltol=1e-4
.save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn) v(ph1) v(ph1e) v(ph2)
+ v(xsamp.xbip.gate) v(xsamp.xbin.gate) v(xsamp.xbfp.gate) v(xsamp.xbfn.gate)
.tran 10p 720n 0 20p uic

.control
run
let vddv = v(vdd)[length(v(vdd)) - 1]
let vlow = 0.1 * vddv
let vhalf = 0.5 * vddv
let vhigh = 0.9 * vddv

* TIMING OVER TWO CYCLES
* Gate-to-IN crossings of 0.3 V, input switch against flip switch of the same side.
let gateip = v(xsamp.xbip.gate) - v(inp)
let gatein = v(xsamp.xbin.gate) - v(inn)
let gatefp = v(xsamp.xbfp.gate) - v(outp)
let gatefn = v(xsamp.xbfn.gate) - v(outn)
let nonoverlap_min_ns = 1e30
let nonoverlap_max_ns = 0
let ph1e_lead_ns = 1e30
let lead_max = 0
let edge_ns = 0
let hold_start_sum = 0
let cycle = 5
while cycle < 7
  let tfall = cycle * 100n + 30n
  let trise = cycle * 100n + 80n
  foreach pair 1 2 3 4
    let result = 1e30
    if $pair = 1
      meas tran result trig gateip val=0.3 fall=1 td=$&tfall targ gatefp val=0.3 rise=1 td=$&tfall
    end
    if $pair = 2
      meas tran result trig gatein val=0.3 fall=1 td=$&tfall targ gatefn val=0.3 rise=1 td=$&tfall
    end
    if $pair = 3
      meas tran result trig gatefp val=0.3 fall=1 td=$&trise targ gateip val=0.3 rise=1 td=$&trise
    end
    if $pair = 4
      meas tran result trig gatefn val=0.3 fall=1 td=$&trise targ gatein val=0.3 rise=1 td=$&trise
    end
    if result > 1e29
      echo clkgen: nonoverlap measure failed
      quit 1
    end
    let nonoverlap_min_ns = min(nonoverlap_min_ns, result / 1n)
    let nonoverlap_max_ns = max(nonoverlap_max_ns, result / 1n)
  end
  * hold start, from CLK falling to each flip switch's gate 0.3 V above its output, for the model
  foreach gate gatefp gatefn
    let result = 1e30
    meas tran result trig v(clk) val=$&vhalf fall=1 td=$&tfall targ $gate val=0.3 rise=1 td=$&tfall
    if result > 1e29
      echo clkgen: hold start measure failed
      quit 1
    end
    let hold_start_sum = hold_start_sum + result
  end
  let result = 1e30
  meas tran result trig v(ph1e) val=$&vhalf fall=1 td=$&tfall targ v(ph1) val=$&vhalf fall=1 td=$&tfall
  if result > 1e29
    echo clkgen: ph1e lead measure failed
    quit 1
  end
  let ph1e_lead_ns = min(ph1e_lead_ns, result / 1n)
  let lead_max = max(lead_max, result / 1n)
  foreach node ph1 ph2 ph1e
    foreach start $&tfall
      let result = 1e30
      meas tran result trig v($node) val=$&vlow rise=1 td=$start targ v($node) val=$&vhigh rise=1 td=$start
      let rising = result
      let result = 1e30
      meas tran result trig v($node) val=$&vhigh fall=1 td=$start targ v($node) val=$&vlow fall=1 td=$start
      if rising > 1e29 or result > 1e29
        echo clkgen: edge measure failed
        quit 1
      end
      let edge_ns = max(edge_ns, max(rising, result) / 1n)
    end
  end
  let cycle = cycle + 1
end

echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "ph1e_lead_ns = $&ph1e_lead_ns"
echo "ph1e_lead_max_ns = $&lead_max"
echo "edge_ns = $&edge_ns"
let hold_start_ns = hold_start_sum / 4n
echo "hold_start_ns = $&hold_start_ns"
.endc
.end
