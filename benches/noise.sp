* gelhold noise: sampled kT/C from Cs and beta in the hold loop, plus a hold-configuration .noise estimate
.include benches/include/holdloop.sp
.include benches/include/start.sp
.include benches/include/holdlevels.sp

.control
* feedback factor at 1 MHz, from a differential current at the OTA outputs
alter iijp acmag = 1
alter iijn acmag = 1
alter iijn acphase = 180
ac lin 1 1meg 1meg
let beta = real((v(xp) - v(xn)) / (v(outp) - v(outn)))
echo "beta = $&beta"
set beta_value = "$&beta"
write noise_cs_loop.raw frequency v(xsamp.ap) v(xp) i(vxsp) i(vdxp) v(xsamp.an) v(xn) i(vxsn) i(vdxn)
alter iijp acmag = 0
alter iijn acmag = 0

* Cs from a second excitation, a voltage across each Cs through its DC path
alter rdxp = 1e3
alter rdxn = 1e3
alter vdxp acmag = 1
alter vdxn acmag = 1
alter vdxn acphase = 180
ac lin 1 1meg 1meg
write noise_cs_path.raw frequency v(xsamp.ap) v(xp) i(vxsp) i(vdxp) v(xsamp.an) v(xn) i(vxsn) i(vdxn)
alter vdxp acmag = 0
alter vdxn acmag = 0
alter rdxp = 1e8
alter rdxn = 1e8

* load seen by the OTA, less its own output capacitance
alter vijp acmag = 1
alter vijn acmag = 1
alter vijn acphase = 180
ac lin 1 1meg 1meg
let cl = abs(imag(i(vijp) / v(outp))) / (2 * pi * 1e6)
let cl_pf = cl * 1e12
echo "cl_pf = $&cl_pf"
echo "beta = $beta_value" > noise_terms.txt
echo "cl = $&cl" >> noise_terms.txt
alter vijp acmag = 0
alter vijn acmag = 0

* output noise in hold, referred to nothing: the stage gain is one
* The summary count makes ngspice keep every generator's integrated noise, which the post
* script adds up by device group.
alter vinp acmag = 1
noise v(outp, outn) vinp dec 20 1k 10g 1
print onoise_total
print all > noise_devices.txt
setplot previous
write noise.raw frequency onoise_spectrum
.endc
.end
