.subckt gelhold_caparray AP XP AN XN VSS
* unit 20.36 um square: 1.5 fF/um2 x 414.5 um2 + 40 aF/um x 81.4 um = 625 fF
* top plate (TopMetal1) on X, bottom plate (Metal5) on the driven A node
* 2 x 4 common-centroid core, P N N P over N P P N, inside a ring of 16 dummies

* SAMPLING CAPACITOR, POSITIVE HALF
XCP1 XP AP cap_cmim w=20.36u l=20.36u
XCP2 XP AP cap_cmim w=20.36u l=20.36u
XCP3 XP AP cap_cmim w=20.36u l=20.36u
XCP4 XP AP cap_cmim w=20.36u l=20.36u

* SAMPLING CAPACITOR, NEGATIVE HALF
XCN1 XN AN cap_cmim w=20.36u l=20.36u
XCN2 XN AN cap_cmim w=20.36u l=20.36u
XCN3 XN AN cap_cmim w=20.36u l=20.36u
XCN4 XN AN cap_cmim w=20.36u l=20.36u

* DUMMY RING
* both plates on VSS, so that they drop out of LVS
XCD1 VSS VSS cap_cmim w=20.36u l=20.36u
XCD2 VSS VSS cap_cmim w=20.36u l=20.36u
XCD3 VSS VSS cap_cmim w=20.36u l=20.36u
XCD4 VSS VSS cap_cmim w=20.36u l=20.36u
XCD5 VSS VSS cap_cmim w=20.36u l=20.36u
XCD6 VSS VSS cap_cmim w=20.36u l=20.36u
XCD7 VSS VSS cap_cmim w=20.36u l=20.36u
XCD8 VSS VSS cap_cmim w=20.36u l=20.36u
XCD9 VSS VSS cap_cmim w=20.36u l=20.36u
XCD10 VSS VSS cap_cmim w=20.36u l=20.36u
XCD11 VSS VSS cap_cmim w=20.36u l=20.36u
XCD12 VSS VSS cap_cmim w=20.36u l=20.36u
XCD13 VSS VSS cap_cmim w=20.36u l=20.36u
XCD14 VSS VSS cap_cmim w=20.36u l=20.36u
XCD15 VSS VSS cap_cmim w=20.36u l=20.36u
XCD16 VSS VSS cap_cmim w=20.36u l=20.36u
.ends gelhold_caparray
