* gelhold noise: sampled kT/C from .ac's Cs and beta, plus a hold-configuration .noise estimate
.include benches/include/holdloop.sp
.include benches/include/start_hold.sp

* Cs MEASUREMENT COPY
* driven on A, its X held by a 0 V source whose current is the current through Cs alone
XCSM csa csx 0 0 0 gelhold_caparray
VCSM csa 0 DC {vdd/2} AC 1
VCSX csx 0 DC 0

.include benches/include/holdlevels.sp

.control
* feedback factor and Cs at 1 MHz
alter iijp acmag = 1
alter iijn acmag = 1
alter iijn acphase = 180
ac lin 1 1meg 1meg
let beta = real((v(xp) - v(xn)) / (v(outp) - v(outn)))
let cs = abs(i(vcsx)) / (2 * pi * 1e6)
let cs_pf = cs * 1e12
echo "beta = $&beta"
echo "cs_pf = $&cs_pf"
set beta_value = "$&beta"
set cs_value = "$&cs"
alter iijp acmag = 0
alter iijn acmag = 0

* load seen by the OTA, less its own output capacitance
alter vijp acmag = 1
alter vijn acmag = 1
alter vijn acphase = 180
ac lin 1 1meg 1meg
let cl = abs(imag(i(vijp) / v(outp))) / (2 * pi * 1e6)
let cl_pf = cl * 1e12
echo "cl_pf = $&cl_pf"
echo "cs = $cs_value" > noise_terms.txt
echo "beta = $beta_value" >> noise_terms.txt
echo "cl = $&cl" >> noise_terms.txt
alter vijp acmag = 0
alter vijn acmag = 0

* output noise in hold, referred to nothing: the stage gain is one
alter vinp acmag = 1
noise v(outp, outn) vinp dec 20 1k 10g
print onoise_total
setplot previous
write noise.raw frequency onoise_spectrum
.endc
.end
