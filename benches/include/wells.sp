* WELL JUNCTIONS OF THE SAMPLING NETWORK
* Magic's extraction for this kit carries no well capacitance, so the junctions of each
* bootswitch's isolated p-well (to nBuLay, on VDD) and of the n-well under its boosted PMOS
* devices (TOP to substrate) are written here, for the schematic and the extracted runs alike.
CWELLIP xsamp.xbip.well vdd 50f
CWELLIN xsamp.xbin.well vdd 50f
CWELLFP xsamp.xbfp.well vdd 50f
CWELLFN xsamp.xbfn.well vdd 50f
CTOPIP xsamp.xbip.top 0 10f
CTOPIN xsamp.xbin.top 0 10f
CTOPFP xsamp.xbfp.top 0 10f
CTOPFN xsamp.xbfn.top 0 10f
