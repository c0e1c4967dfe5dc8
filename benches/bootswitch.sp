gelhold bootswitch: boosted gate drive and Ron of the input switches in the sampling network

.include benches/include/phases.sp

* INPUT STAIRCASE
* Both inputs step together. Each level is held for two cycles and changes while the switches
* are off, so the second on phase of every level is settled. Ron is taken from a 200 uA pull on
* the P side's A node late in each on phase.
VIN ingen 0 pwl(0 0.6 275n 0.6 275.2n 0.34 475n 0.34 475.2n 0.40 675n 0.40 675.2n 0.50
+ 875n 0.50 875.2n 0.60 1075n 0.60 1075.2n 0.70 1275n 0.70 1275.2n 0.80 1475n 0.80 1475.2n 0.91)
RINP ingen inp 50
RINN ingen inn 50
ITEST xsamp.ap 0 pulse(0 200u 27n 0.2n 0.2n 18n 100n)

* OTA SIDE
* The OTA outputs as a mid-rail source through 1 kohm. Each output carries 1.29 pF: the 1 pF next
* stage, the 275 fF CMFB sense capacitor and the output route. Each X node carries 0.41 pF for the
* OTA input and its route, and VX the bias block's 1.95 pF. Both loads follow the OTA, CMFB and
* switches scaled by 1.375 for noise.
VOCM ocm 0 {vdd/2}
ROP ocm outp 1k
RON ocm outn 1k
CLP outp 0 1.29p
CLN outn 0 1.29p
CXP xp 0 0.41p
CXN xn 0 0.41p
VVX vxgen 0 0.25
RVX vxgen vx 25k
CVX vx 0 1.95p

* SAMPLING NETWORK
XSAMP inp inn outp outn xp xn vx ph1 ph1b ph1e ph2 ph2b vdd 0 gelhold_sampler
.include benches/include/wells.sp

* START
* Every switch is open at the start, so the A and X nodes hold charge with no DC path, and the
* operating point was reached only by ngspice's transient fallback. They start at the first input
* level and at VX, where the first on phase takes them.
.ic v(xsamp.ap)=0.6 v(xsamp.an)=0.6 v(xp)=0.25 v(xn)=0.25

.option method=gear reltol=1e-4
.tran 20p 1.7u 0 0.1n

* Every node is written, because the post script reads each sg13_lv device's terminals for the
* terminal stress of the sampling network.
.control
run
write bootswitch.raw
let vgsp = (v(xsamp.xbip.gate) - v(inp)) / v(vdd)
let vgsn = (v(xsamp.xbin.gate) - v(inn)) / v(vdd)
let vgs_ratio = 1e30
let cycle = 2
while cycle < 17
  let t0 = cycle * 100n + 10n
  let t1 = cycle * 100n + 49n
  let vgsmin = 1e30
  meas tran vgsmin min vgsp from=$&t0 to=$&t1
  if vgsmin > 1e29
    echo bootswitch: vgs measure failed
    quit 1
  end
  let vgs_ratio = min(vgs_ratio, vgsmin)
  let vgsmin = 1e30
  meas tran vgsmin min vgsn from=$&t0 to=$&t1
  if vgsmin > 1e29
    echo bootswitch: vgs measure failed
    quit 1
  end
  let vgs_ratio = min(vgs_ratio, vgsmin)
  let cycle = cycle + 1
end

let drop = v(inp) - v(xsamp.ap)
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
compose ron_level values 0.34 0.40 0.50 0.60 0.70 0.80 0.91
let idx = 0
while idx < 7
  let level_now = ron_level[idx]
  let ron_now = ron_list[idx]
  echo "ron at $&level_now V: $&ron_now"
  let idx = idx + 1
end
let ron_ohm = ron_list[3]
let ron_var_pct = 100 * (vecmax(ron_list) - vecmin(ron_list)) / vecmin(ron_list)
echo "vgs_ratio = $&vgs_ratio"
echo "ron_ohm = $&ron_ohm"
echo "ron_var_pct = $&ron_var_pct"
.endc
.end
