.subckt gelhold_caparray AP XP AN XN VSS
* unit 23.88 um square: 1.5 fF/um2 x 570.3 um2 + 40 aF/um x 95.5 um = 859 fF, 1.375 times the
* first cut's 625 fF for the noise
* top plate (TopMetal1) on X, bottom plate (Metal5) on the driven A node
* 2 x 4 common-centroid core, P N N P over N P P N, inside a ring of 16 dummies

* SAMPLING CAPACITOR, POSITIVE HALF
XCP1 XP AP cap_cmim w=23.88u l=23.88u
XCP2 XP AP cap_cmim w=23.88u l=23.88u
XCP3 XP AP cap_cmim w=23.88u l=23.88u
XCP4 XP AP cap_cmim w=23.88u l=23.88u

* SAMPLING CAPACITOR, NEGATIVE HALF
XCN1 XN AN cap_cmim w=23.88u l=23.88u
XCN2 XN AN cap_cmim w=23.88u l=23.88u
XCN3 XN AN cap_cmim w=23.88u l=23.88u
XCN4 XN AN cap_cmim w=23.88u l=23.88u

* DUMMY RING
* both plates on VSS, so that they drop out of LVS
XCD1 VSS VSS cap_cmim w=23.88u l=23.88u
XCD2 VSS VSS cap_cmim w=23.88u l=23.88u
XCD3 VSS VSS cap_cmim w=23.88u l=23.88u
XCD4 VSS VSS cap_cmim w=23.88u l=23.88u
XCD5 VSS VSS cap_cmim w=23.88u l=23.88u
XCD6 VSS VSS cap_cmim w=23.88u l=23.88u
XCD7 VSS VSS cap_cmim w=23.88u l=23.88u
XCD8 VSS VSS cap_cmim w=23.88u l=23.88u
XCD9 VSS VSS cap_cmim w=23.88u l=23.88u
XCD10 VSS VSS cap_cmim w=23.88u l=23.88u
XCD11 VSS VSS cap_cmim w=23.88u l=23.88u
XCD12 VSS VSS cap_cmim w=23.88u l=23.88u
XCD13 VSS VSS cap_cmim w=23.88u l=23.88u
XCD14 VSS VSS cap_cmim w=23.88u l=23.88u
XCD15 VSS VSS cap_cmim w=23.88u l=23.88u
XCD16 VSS VSS cap_cmim w=23.88u l=23.88u
.ends gelhold_caparray
