* gelhold stab: loop gain by double injection (Tian) at the OTA outputs and at each gain booster's output, hold configuration
.include benches/include/holdloop.sp
.include benches/include/start.sp
.include benches/include/holdlevels.sp

* BOOSTER LOOP INJECTION
* current into each booster's output, the driving side of its loop probe in the OTA
IPRGBP 0 xperi.xota.gbp DC 0
IPRGBN 0 xperi.xota.gbn DC 0

.control
* differential loop, voltage then current injection
alter vijp acmag = 1
alter vijn acmag = 1
alter vijn acphase = 180
ac dec 20 10k 10g
write stab_dm_v.raw frequency v(outp) v(outn) v(otap) v(otan) i(vijp) i(vijn)
alter vijp acmag = 0
alter vijn acmag = 0
alter iijp acmag = 1
alter iijn acmag = 1
alter iijn acphase = 180
ac dec 20 10k 10g
write stab_dm_i.raw frequency v(outp) v(outn) v(otap) v(otan) i(vijp) i(vijn)

* common-mode loop
alter iijp acmag = 0
alter iijn acmag = 0
alter vijp acmag = 1
alter vijn acmag = 1
alter vijn acphase = 0
ac dec 20 10k 10g
write stab_cm_v.raw frequency v(outp) v(outn) v(otap) v(otan) i(vijp) i(vijn)
alter vijp acmag = 0
alter vijn acmag = 0
alter iijp acmag = 1
alter iijn acmag = 1
alter iijn acphase = 0
ac dec 20 10k 10g
write stab_cm_i.raw frequency v(outp) v(outn) v(otap) v(otan) i(vijp) i(vijn)

* booster loops, one at a time, voltage then current injection at each probe
alter iijp acmag = 0
alter iijn acmag = 0
alter @v.xperi.xota.vprgbp[acmag] = 1
ac dec 20 10k 10g
write stab_gbp_v.raw frequency v(xperi.xota.gbp) v(xperi.xota.ngp) i(v.xperi.xota.vprgbp)
alter @v.xperi.xota.vprgbp[acmag] = 0
alter iprgbp acmag = 1
ac dec 20 10k 10g
write stab_gbp_i.raw frequency v(xperi.xota.gbp) v(xperi.xota.ngp) i(v.xperi.xota.vprgbp)
alter iprgbp acmag = 0
alter @v.xperi.xota.vprgbn[acmag] = 1
ac dec 20 10k 10g
write stab_gbn_v.raw frequency v(xperi.xota.gbn) v(xperi.xota.ngn) i(v.xperi.xota.vprgbn)
alter @v.xperi.xota.vprgbn[acmag] = 0
alter iprgbn acmag = 1
ac dec 20 10k 10g
write stab_gbn_i.raw frequency v(xperi.xota.gbn) v(xperi.xota.ngn) i(v.xperi.xota.vprgbn)
.endc
.end
