* RECORD START
* Records start in track. The CMFB node and the input switches' boost nodes hold charge with
* no DC path, so they start from levels of the startup bench (cmfb_end_v at every corner,
* boost_ratio at tt) rather than from leakage. The outputs are set too: the OTA's common-mode
* gain is in the hundreds, so a millivolt on CMFB alone would start them far from VCM.
* the phase generator's NOR latch is placed in track, not left to the solver
.ic v(ph1)={vdd} v(ph1b)=0 v(ph2)=0 v(ph2b)={vdd}
.ic v(outp)={vdd/2} v(outn)={vdd/2}
.ic v(xsamp.xbip.top)={1.44*vdd} v(xsamp.xbip.gate)={1.44*vdd}
.ic v(xsamp.xbin.top)={1.44*vdd} v(xsamp.xbin.gate)={1.44*vdd}

* CMFB LEVEL
* The level moves 26 mV between ss_cold and ss_hot, and an .ic expression cannot read the
* temperature. This B source therefore holds CMFB at the fitted level through the operating point
* and lets go at the first time step. A bench that solves a later operating point sets VCMSTART to 0.
VCMSTART cmstart 0 DC 1
BCMSTART xperi.cmfb 0 I = time > 0 ? 0 : v(cmstart) * (v(xperi.cmfb) - (0.4448 - 0.2801*({vdd}-1.2) - 2.068e-4*(temper-27)))
