gelhold clkgen: phase timing at the bootstrapped gates and overvoltage of the bootswitches

* SUPPLY RAMP AND CLOCK
* Supply, clock and signals ramp together from zero, so the stress figure covers power-up.
VDD vdd 0 pwl(0 0 300n {vdd})
VCLKN clkn 0 pulse(0 1 5n 0.2n 0.2n 49.8n 100n)
BCLK clkgen 0 v = v(vdd) * v(clkn)
RCLK clkgen clk 50

* INPUTS AND OTA OUTPUTS
* Full scale with the +50 mV common-mode offset on the input switches, full output swing on the flip switches.
BIN1 ingen1 0 v = v(vdd) * (0.5 + (0.05 + 0.2 * sin(2 * pi * 4.53125e6 * time)) / {vdd})
BIN2 ingen2 0 v = v(vdd) * (0.5 + (0.05 - 0.2 * sin(2 * pi * 4.53125e6 * time)) / {vdd})
BIN3 ingen3 0 v = v(vdd) * (0.5 + 0.2 * sin(2 * pi * 1.1e6 * time) / {vdd})
BIN4 ingen4 0 v = v(vdd) * (0.5 - 0.2 * sin(2 * pi * 1.1e6 * time) / {vdd})
RIN1 ingen1 in1 50
RIN2 ingen2 in2 50
RIN3 ingen3 in3 50
RIN4 ingen4 in4 50
BVCM vcm 0 v = v(vdd) / 2
VVX vx 0 0.25

* DEVICE
XDUT clk ph1 ph1b ph1e ph2 ph2b vdd 0 gelhold_clkgen

* SWITCHES: INPUT AND FLIP SWITCH OF EACH SIDE SHARE ONE A NODE
.include circuits/gelhold_bootswitch.spice
XS1 in1 a1 ph1 ph1b vdd 0 gelhold_bootswitch
XS2 in2 a2 ph1 ph1b vdd 0 gelhold_bootswitch
XS3 in3 a1 ph2 ph2b vdd 0 gelhold_bootswitch
XS4 in4 a2 ph2 ph2b vdd 0 gelhold_bootswitch
CS1 a1 0 2.5p
CS2 a2 0 2.5p
CP1 a1 0 0.2p
CP2 a2 0 0.2p

* OTHER PHASE LOADS
* Output equaliser on PH1, CMFB switches on both phases, X reset switches on PH1E.
XMEQN vcm ph1 vcm 0 sg13_lv_nmos w=1u l=2u
XMEQP vcm ph1b vcm vdd sg13_lv_pmos w=2u l=2u
XMCM1N vcm ph1 vcm 0 sg13_lv_nmos w=0.15u l=0.13u m=8
XMCM1P vcm ph1b vcm vdd sg13_lv_pmos w=0.15u l=0.13u m=8
XMCM2N vcm ph2 vcm 0 sg13_lv_nmos w=0.15u l=0.13u m=8
XMCM2P vcm ph2b vcm vdd sg13_lv_pmos w=0.15u l=0.13u m=8
XMRSP vx ph1e vx 0 sg13_lv_nmos w=4u l=0.13u
XMRSN vx ph1e vx 0 sg13_lv_nmos w=4u l=0.13u
CWPH1 ph1 0 10f
CWPH1B ph1b 0 10f
CWPH1E ph1e 0 10f
CWPH2 ph2 0 10f
CWPH2B ph2b 0 10f

.option method=gear reltol=1e-4
.save v(vdd) i(vdd) v(clk) v(ph1) v(ph1b) v(ph1e) v(ph2) v(ph2b) v(in1) v(in2) v(in3) v(in4) v(a1) v(a2)
+ v(xs1.gate) v(xs1.well) v(xs1.bottom) v(xs1.middle) v(xs1.pass)
+ v(xs2.gate) v(xs2.well) v(xs2.bottom) v(xs2.middle) v(xs2.pass)
+ v(xs3.gate) v(xs3.well) v(xs3.bottom) v(xs3.middle) v(xs3.pass)
+ v(xs4.gate) v(xs4.well) v(xs4.bottom) v(xs4.middle) v(xs4.pass)
.tran 10p 1.6u

.control
run
let vddv = v(vdd)[length(v(vdd)) - 1]
let vlow = 0.1 * vddv
let vhalf = 0.5 * vddv
let vhigh = 0.9 * vddv

* PHASE TIMING OVER THE SETTLED CYCLES
* Gate-to-IN crossings of 0.3 V, input switch against flip switch of the same side.
let gate1 = v(xs1.gate) - v(in1)
let gate2 = v(xs2.gate) - v(in2)
let gate3 = v(xs3.gate) - v(in3)
let gate4 = v(xs4.gate) - v(in4)
let nonoverlap_min_ns = 1e30
let nonoverlap_max_ns = 0
let ph1e_lead_ns = 1e30
let lead_max = 0
let edge_ns = 0
let cycle = 7
while cycle < 15
  let tfall = cycle * 100n + 30n
  let trise = cycle * 100n + 80n
  foreach pair 1,3 2,4 3,1 4,2
    let result = 1e30
    if $pair = 1,3
      meas tran result trig gate1 val=0.3 fall=1 td=$&tfall targ gate3 val=0.3 rise=1 td=$&tfall
    end
    if $pair = 2,4
      meas tran result trig gate2 val=0.3 fall=1 td=$&tfall targ gate4 val=0.3 rise=1 td=$&tfall
    end
    if $pair = 3,1
      meas tran result trig gate3 val=0.3 fall=1 td=$&trise targ gate1 val=0.3 rise=1 td=$&trise
    end
    if $pair = 4,2
      meas tran result trig gate4 val=0.3 fall=1 td=$&trise targ gate2 val=0.3 rise=1 td=$&trise
    end
    if result > 1e29
      echo clkgen: nonoverlap measure failed
      quit 1
    end
    let nonoverlap_min_ns = min(nonoverlap_min_ns, result / 1n)
    let nonoverlap_max_ns = max(nonoverlap_max_ns, result / 1n)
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
    foreach start $&tfall $&trise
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

* SUPPLY CURRENT, CLOCK GENERATOR AND FOUR BOOTSWITCHES
let isupply = 1e30
meas tran isupply avg i(vdd) from=700n to=1500n
if isupply > 1e29
  echo clkgen: supply current measure failed
  quit 1
end
let idd_ua = abs(isupply) / 1u

* STRESS ON THE SG13_LV DEVICES OF THE BOOTSWITCHES
* Every terminal pair of XMS, XMWON, XMWOFF, XMBIN, XMBST, XMBOFF, XMPU, XMPD and XMOFF, over the whole run.
let vmax_lv_v = 0
foreach k 1 2 3 4
  if $k < 3
    set phase = 1
  else
    set phase = 2
  end
  if $k = 1 or $k = 3
    set side = 1
  else
    set side = 2
  end
  let nin = v(in$k)
  let nout = v(a$side)
  let nckb = v(ph{$phase}b)
  let ngate = v(xs{$k}.gate)
  let nwell = v(xs{$k}.well)
  let nbottom = v(xs{$k}.bottom)
  let nmiddle = v(xs{$k}.middle)
  let npass = v(xs{$k}.pass)
  let nck = v(ph{$phase})
  let nvdd = v(vdd)
  let stress = vecmax(abs(ngate - nout))
  let stress = max(stress, vecmax(abs(nin - nout)))
  let stress = max(stress, vecmax(abs(nout - nwell)))
  let stress = max(stress, vecmax(abs(ngate - nin)))
  let stress = max(stress, vecmax(abs(ngate - nwell)))
  let stress = max(stress, vecmax(abs(nin - nwell)))
  let stress = max(stress, vecmax(abs(nckb - nwell)))
  let stress = max(stress, vecmax(abs(nwell)))
  let stress = max(stress, vecmax(abs(nckb)))
  let stress = max(stress, vecmax(abs(nbottom - ngate)))
  let stress = max(stress, vecmax(abs(nbottom - nin)))
  let stress = max(stress, vecmax(abs(nbottom - nwell)))
  let stress = max(stress, vecmax(abs(nbottom - nckb)))
  let stress = max(stress, vecmax(abs(nbottom)))
  let stress = max(stress, vecmax(abs(nckb - nmiddle)))
  let stress = max(stress, vecmax(abs(nmiddle)))
  let stress = max(stress, vecmax(abs(npass - nck)))
  let stress = max(stress, vecmax(abs(npass - nvdd)))
  let stress = max(stress, vecmax(abs(nck - nvdd)))
  let stress = max(stress, vecmax(abs(npass)))
  let stress = max(stress, vecmax(abs(nck)))
  let stress = max(stress, vecmax(abs(nbottom - nck)))
  let stress = max(stress, vecmax(abs(nck - nin)))
  let stress = max(stress, vecmax(abs(nin)))
  let vmax_lv_v = max(vmax_lv_v, stress)
end

echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "ph1e_lead_ns = $&ph1e_lead_ns"
echo "ph1e_lead_max_ns = $&lead_max"
echo "edge_ns = $&edge_ns"
echo "vmax_lv_v = $&vmax_lv_v"
echo "idd_ua = $&idd_ua"
.endc
.end
