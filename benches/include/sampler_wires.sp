* WIRE ESTIMATES OF THE SAMPLING NETWORK
* For runs of its schematic alone, from the extraction of the drawn cell (signoff extract,
* 2026-12-21 near 13:15 UTC), which carries these wires itself.
CWAP xsamp.ap 0 86f ; Metal5 plates to substrate and the A wiring
CWAN xsamp.an 0 86f
CWBOTIP xsamp.xbip.bottom 0 41f ; boost capacitor's Metal5 plate to substrate
CWBOTIN xsamp.xbin.bottom 0 41f
CWBOTFP xsamp.xbfp.bottom 0 41f
CWBOTFN xsamp.xbfn.bottom 0 41f
CWGATEIP xsamp.xbip.gate 0 16f
CWGATEIN xsamp.xbin.gate 0 16f
CWGATEFP xsamp.xbfp.gate 0 16f
CWGATEFN xsamp.xbfn.gate 0 16f
CWXP xp 0 47f ; X straps of the array, to VSS, VX and the other side
CWXN xn 0 47f
