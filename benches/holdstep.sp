* gelhold holdstep: eight levels held from a still input and from the sine passing through them
.include benches/include/drive.sp
.include benches/include/supply.sp
.include benches/include/start.sp

* INPUT
* Each track sees either a still level or the 0.8 Vppd tone at 29/64 of 10 MS/s, phased to
* pass through the level at the sampling instant, rising or falling. The sources switch in the
* middle of each hold.
VLEV level 0 PWL(0.00n -0.050000000 75.35n -0.050000000 75.55n 0.000000000 175.35n 0.000000000 175.55n 0.000000000 275.35n 0.000000000 275.55n -0.150000000 375.35n -0.150000000 375.55n 0.000000000 475.35n 0.000000000 475.55n 0.000000000 575.35n 0.000000000 575.55n -0.250000000 675.35n -0.250000000 675.55n 0.000000000 775.35n 0.000000000 775.55n -0.350000000 875.35n -0.350000000 875.55n 0.000000000 975.35n 0.000000000 975.55n 0.000000000 1075.35n 0.000000000 1075.55n -0.050000000 1175.35n -0.050000000 1175.55n 0.000000000 1275.35n 0.000000000 1275.55n 0.000000000 1375.35n 0.000000000 1375.55n 0.250000000 1475.35n 0.250000000 1475.55n 0.000000000 1575.35n 0.000000000 1575.55n 0.000000000 1675.35n 0.000000000 1675.55n -0.250000000 1775.35n -0.250000000 1775.55n 0.000000000 1875.35n 0.000000000 1875.55n 0.000000000 1975.35n 0.000000000 1975.55n 0.050000000 2075.35n 0.050000000 2075.55n 0.000000000 2175.35n 0.000000000 2175.55n 0.000000000 2275.35n 0.000000000 2275.55n 0.350000000 2375.35n 0.350000000 2375.55n 0.000000000 2475.35n 0.000000000 2475.55n 0.000000000 2575.35n 0.000000000 2575.55n -0.150000000 2675.35n -0.150000000 2675.55n 0.000000000 2775.35n 0.000000000 2775.55n 0.000000000 2875.35n 0.000000000 2875.55n 0.150000000 2975.35n 0.150000000 2975.55n 0.000000000 3075.35n 0.000000000 3075.55n 0.000000000 3175.35n 0.000000000)
VMOV moving 0 PWL(0.00n 0.000000000 75.35n 0.000000000 75.55n 1.000000000 175.35n 1.000000000 175.55n 1.000000000 275.35n 1.000000000 275.55n 0.000000000 375.35n 0.000000000 375.55n 1.000000000 475.35n 1.000000000 475.55n 1.000000000 575.35n 1.000000000 575.55n 0.000000000 675.35n 0.000000000 675.55n 1.000000000 775.35n 1.000000000 775.55n 0.000000000 875.35n 0.000000000 875.55n 1.000000000 975.35n 1.000000000 975.55n 1.000000000 1075.35n 1.000000000 1075.55n 0.000000000 1175.35n 0.000000000 1175.55n 1.000000000 1275.35n 1.000000000 1275.55n 1.000000000 1375.35n 1.000000000 1375.55n 0.000000000 1475.35n 0.000000000 1475.55n 1.000000000 1575.35n 1.000000000 1575.55n 1.000000000 1675.35n 1.000000000 1675.55n 0.000000000 1775.35n 0.000000000 1775.55n 1.000000000 1875.35n 1.000000000 1875.55n 1.000000000 1975.35n 1.000000000 1975.55n 0.000000000 2075.35n 0.000000000 2075.55n 1.000000000 2175.35n 1.000000000 2175.55n 1.000000000 2275.35n 1.000000000 2275.55n 0.000000000 2375.35n 0.000000000 2375.55n 1.000000000 2475.35n 1.000000000 2475.55n 1.000000000 2575.35n 1.000000000 2575.55n 0.000000000 2675.35n 0.000000000 2675.55n 1.000000000 2775.35n 1.000000000 2775.55n 1.000000000 2875.35n 1.000000000 2875.55n 0.000000000 2975.35n 0.000000000 2975.55n 1.000000000 3075.35n 1.000000000 3075.55n 1.000000000 3175.35n 1.000000000)
VPHS phase 0 PWL(0.00n 0.000000000 75.35n 0.000000000 75.55n 2.384167761 175.35n 2.384167761 175.55n 1.228859481 275.35n 1.228859481 275.55n 0.000000000 375.35n 0.000000000 375.55n -0.132920902 475.35n -0.132920902 475.55n -0.638855955 575.35n -0.638855955 575.55n 0.000000000 675.35n 0.000000000 675.55n -2.641596285 775.35n -2.641596285 775.55n 0.000000000 875.35n 0.000000000 875.55n 1.339700654 975.35n 1.339700654 975.55n 2.574332951 1075.35n 2.574332951 1075.55n 0.000000000 1175.35n 0.000000000 1175.55n -1.718778430 1275.35n -1.718778430 1275.55n -1.133519360 1375.35n -1.133519360 1375.55n 0.000000000 1475.35n 0.000000000 1475.55n -2.626535084 1575.35n -2.626535084 1575.55n -2.622745531 1675.35n -2.622745531 1675.55n 0.000000000 1775.35n 0.000000000 1775.55n 0.598171139 1875.35n 0.598171139 1875.55n -0.047412535 1975.35n -0.047412535 1975.55n 0.000000000 2075.35n 0.000000000 2075.55n -2.599956566 2175.35n -2.599956566 2175.55n -1.365324269 2275.35n -1.365324269 2275.55n 0.000000000 2375.35n 0.000000000 2375.55n 2.875041613 2475.35n 2.875041613 2475.55n -2.822884625 2575.35n -2.822884625 2575.55n 0.000000000 2675.35n 0.000000000 2675.55n -0.151771656 2775.35n -0.151771656 2775.55n -0.147982103 2875.35n -0.147982103 2875.55n 0.000000000 2975.35n 0.000000000 2975.55n -0.959958785 3075.35n -0.959958785 3075.55n -1.605542459 3175.35n -1.605542459)
BINP vinp 0 V = {vdd/2} + 0.5 * ((1 - v(moving)) * v(level) + v(moving) * 0.4 * sin(2 * pi * 4.53125e+06 * time + v(phase)))
BINN vinn 0 V = {vdd/2} - 0.5 * ((1 - v(moving)) * v(level) + v(moving) * 0.4 * sin(2 * pi * 4.53125e+06 * time + v(phase)))

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(ph2) v(xp) v(xn)
tran 0.1n 3.2u 0 0.5n
write holdstep.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(ph1e) v(ph2) v(xp) v(xn)
.endc
.end
