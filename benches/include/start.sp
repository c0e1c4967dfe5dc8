* RECORD START
* Records start in track. The CMFB node and the input switches' boost nodes hold charge with
* no DC path, so they start from levels of the startup bench (cmfb_end_v at ss_cold and ff_hot,
* boost_ratio at tt) rather than from leakage. The outputs are set too: the OTA's common-mode
* gain is in the hundreds, so a millivolt on CMFB alone would start them far from VCM.
* the phase generator's NOR latch is placed in track and its power-down flip-flop in run, not
* left to the solver
.ic v(ph1)={vdd} v(ph1b)=0 v(ph2)=0 v(ph2b)={vdd}
.ic v(xperi.xclk.run)={vdd} v(xperi.xclk.master)=0 v(xperi.xclk.slave)=0
.ic v(outp)={vdd/2} v(outn)={vdd/2}
.ic v(xperi.cmfb)={0.426-0.413*(vdd-1.2)}
.ic v(xsamp.xbip.top)={1.42*vdd} v(xsamp.xbip.gate)={1.42*vdd}
.ic v(xsamp.xbin.top)={1.42*vdd} v(xsamp.xbin.gate)={1.42*vdd}
