gelhold bootswitch: boosted gate drive and Ron over the input range

* SUPPLY AND PHASES
VDD vdd 0 {vdd}
VCK ckgen 0 pulse(0 {vdd} 2n 0.2n 0.2n 47.8n 100n)
VCKB ckbgen 0 pulse({vdd} 0 1.8n 0.2n 0.2n 48.2n 100n)
RCK ckgen ck 50
RCKB ckbgen ckb 50

* INPUT STAIRCASE
* Each level is held for two cycles and changes while the switch is off, so the second on phase of
* every level is settled. Ron is taken from a 200 uA pull on OUT late in each on phase.
VIN ingen 0 pwl(0 0.6 275n 0.6 275.2n 0.34 475n 0.34 475.2n 0.40 675n 0.40 675.2n 0.50
+ 875n 0.50 875.2n 0.60 1075n 0.60 1075.2n 0.70 1275n 0.70 1275.2n 0.80 1475n 0.80 1475.2n 0.91)
RIN ingen in 50
ITEST out 0 pulse(0 200u 27n 0.2n 0.2n 18n 100n)

* DEVICE AND LOAD
.include circuits/gelhold_bootswitch.spice
XDUT in out ck ckb vdd 0 gelhold_bootswitch
CS out 0 2.5p
CPAR out 0 0.2p

.option method=gear reltol=1e-4
.tran 20p 1.7u

.control
run
let vgsn = (v(xdut.gate) - v(in)) / v(vdd)
let vgs_ratio = 1e30
let cycle = 2
while cycle < 17
  let t0 = cycle * 100n + 10n
  let t1 = cycle * 100n + 49n
  let vgsmin = 1e30
  meas tran vgsmin min vgsn from=$&t0 to=$&t1
  if vgsmin > 1e29
    echo bootswitch: vgs measure failed
    quit 1
  end
  if vgsmin < vgs_ratio
    let vgs_ratio = vgsmin
  end
  let cycle = cycle + 1
end
let drop = v(in) - v(out)
let idx = 0
let ron_list = vector(7)
let settled = 400n
while idx < 7
  let t0 = settled + idx * 200n + 26n
  let t1 = settled + idx * 200n + 44n
  let dzero = 1e30
  let dpull = 1e30
  meas tran dzero find drop at=$&t0
  meas tran dpull find drop at=$&t1
  if dzero > 1e29 or dpull > 1e29
    echo bootswitch: ron measure failed
    quit 1
  end
  let ron_list[idx] = (dpull - dzero) / 200u
  let idx = idx + 1
end
let ron_ohm = ron_list[3]
let ron_var_pct = 100 * (vecmax(ron_list) - vecmin(ron_list)) / vecmin(ron_list)
echo "vgs_ratio = $&vgs_ratio"
echo "ron_ohm = $&ron_ohm"
echo "ron_var_pct = $&ron_var_pct"
.endc
.end
