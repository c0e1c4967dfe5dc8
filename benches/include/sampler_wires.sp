* WIRE ESTIMATES OF THE SAMPLING NETWORK
* For runs of its schematic alone. The drawn cell's extraction carries these wires itself.
CWAP xsamp.ap 0 25f ; Metal5 plates to substrate and the A wiring
CWAN xsamp.an 0 25f
CWBOTIP xsamp.xbip.bottom 0 15f ; boost capacitor's Metal5 plate to substrate
CWBOTIN xsamp.xbin.bottom 0 15f
CWBOTFP xsamp.xbfp.bottom 0 15f
CWBOTFN xsamp.xbfn.bottom 0 15f
CWGATEIP xsamp.xbip.gate 0 5f
CWGATEIN xsamp.xbin.gate 0 5f
CWGATEFP xsamp.xbfp.gate 0 5f
CWGATEFN xsamp.xbfn.gate 0 5f
