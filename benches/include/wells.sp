* WELL JUNCTIONS OF THE SAMPLING NETWORK
* These hand values belong to the drawing with ten-finger switches. wells_drawn.sp holds the
* present drawing's (make wells), and the benches move to it once the model's agreement holds
* with it (signoff/pending, wells_junction).
* Magic's extraction for this kit carries no well capacitance, so the junctions of each
* bootswitch's isolated p-well (to nBuLay, on VDD) and of the n-well under its boosted PMOS
* devices (TOP to substrate) are written here, for the schematic and the extracted runs alike.
* Zero-bias values, so an upper bound over the operating range, for the wells as drawn by the
* layout script, with the junction data of the kit's isolbox subcircuit (ngspice diode models):
*   p-well to nBuLay, model dincaparea_mod: cj 967.2 aF/um2 on the p-well inside the ring,
*   cjsw 436 aF/um on its perimeter less 3 um. Drawn p-well 14.05 x 4.55 um (63.9 um2, 37.2 um),
*   so 61.8 + 14.9 = 77 fF.
*   n-well to substrate, models doutcaparea_mod and doutcapcorner_mod at xd = 0: cj 70.13 aF/um2,
*   cjsw 471.3 aF/um, and 389.8 aF/um on the model's fixed 14.4 um of corners. The kit models no
*   plain n-well junction, so this n-well to substrate junction of the isolbox stands in. Drawn
*   n-well 55.3 um2 and 30.6 um, so 3.9 + 14.4 + 5.6 = 24 fF.
CWELLIP xsamp.xbip.well vdd 77f
CWELLIN xsamp.xbin.well vdd 77f
CWELLFP xsamp.xbfp.well vdd 77f
CWELLFN xsamp.xbfn.well vdd 77f
CTOPIP xsamp.xbip.top 0 24f
CTOPIN xsamp.xbin.top 0 24f
CTOPFP xsamp.xbfp.top 0 24f
CTOPFN xsamp.xbfn.top 0 24f
