* gelhold stab: loop gain by double injection (Tian) at the OTA outputs, hold configuration
.include benches/include/holdloop.sp
.include benches/include/start.sp
.include benches/include/holdlevels.sp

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
.endc
.end
