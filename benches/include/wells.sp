* WELL JUNCTIONS OF THE SAMPLING NETWORK
* Magic's extraction for this kit carries no well capacitance, so the junctions of each
* bootswitch's isolated p-well (to nBuLay, on VDD) and of the n-well under its boosted PMOS
* devices (TOP to substrate) are written here, for the schematic and the extracted runs alike.
* Zero-bias values, so an upper bound over the operating range, for the wells as drawn by the
* layout script, with the junction data of the kit's isolbox subcircuit (ngspice diode models):
*   p-well to nBuLay, model dincaparea_mod: cj 967.2 aF/um2 on the p-well inside the ring,
*   cjsw 436 aF/um on its perimeter less 3 um. Drawn p-well 9.46 x 16.3 um (154.2 um2, 51.5 um),
*   so 149.1 + 21.2 = 170 fF.
*   n-well to substrate, models doutcaparea_mod and doutcapcorner_mod at xd = 0: cj 70.13 aF/um2,
*   cjsw 471.3 aF/um, and 389.8 aF/um on the model's fixed 14.4 um of corners. The kit models no
*   plain n-well junction, so this n-well to substrate junction of the isolbox stands in. Drawn
*   n-well 7.69 x 12.095 um (92.5 um2, 39.6 um), so 6.5 + 18.6 + 5.6 = 31 fF.
CWELLIP xsamp.xbip.well vdd 170f
CWELLIN xsamp.xbin.well vdd 170f
CWELLFP xsamp.xbfp.well vdd 170f
CWELLFN xsamp.xbfn.well vdd 170f
CTOPIP xsamp.xbip.top 0 31f
CTOPIN xsamp.xbin.top 0 31f
CTOPFP xsamp.xbfp.top 0 31f
CTOPFN xsamp.xbfn.top 0 31f
