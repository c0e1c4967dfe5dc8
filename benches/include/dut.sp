* DEVICE UNDER TEST
* gelhold's own two instances at deck level, so that probes and initial conditions inside the
* drawn sampling network reach its extracted netlist. VIJP and VIJN join the OTA outputs to the
* output nets, and are the injection points of the hold-loop benches. VXSP and VXSN carry the
* current from the array's X nodes to the OTA, from which the noise bench finds Cs. VPRSAMP
* carries the sampling network's supply current.
.include circuits/gelhold.spice
XSAMP inp inn outp outn xp xn vx ph1 ph1b ph1e ph2 ph2b vddsamp 0 gelhold_sampler
VPRSAMP vdd vddsamp DC 0
XPERI outp outn otap otan xpo xno vx ph1 ph1b ph1e ph2 ph2b clk pd ibias vcm vdd 0 gelhold_periphery
VIJP outp otap DC 0
VIJN outn otan DC 0
VXSP xp xpo DC 0
VXSN xn xno DC 0
.include benches/include/wells.sp
