.subckt gelhold_caparray AP XP AN XN VSS
* unit 18.2 um square: 1.5 fF/um2 x 331 um2 + 40 aF/um x 72.8 um = 500 fF
* top plate (TopMetal1) on X, bottom plate (Metal5) on the driven A node

* SAMPLING CAPACITOR, POSITIVE HALF
XCP1 XP AP cap_cmim w=18.2u l=18.2u
XCP2 XP AP cap_cmim w=18.2u l=18.2u
XCP3 XP AP cap_cmim w=18.2u l=18.2u
XCP4 XP AP cap_cmim w=18.2u l=18.2u
XCP5 XP AP cap_cmim w=18.2u l=18.2u

* SAMPLING CAPACITOR, NEGATIVE HALF
XCN1 XN AN cap_cmim w=18.2u l=18.2u
XCN2 XN AN cap_cmim w=18.2u l=18.2u
XCN3 XN AN cap_cmim w=18.2u l=18.2u
XCN4 XN AN cap_cmim w=18.2u l=18.2u
XCN5 XN AN cap_cmim w=18.2u l=18.2u

* DUMMY RING
* a 4 x 7 array with the ten units in its middle two rows leaves 18 dummies,
* both plates on VSS so that they drop out of LVS
XCD1 VSS VSS cap_cmim w=18.2u l=18.2u
XCD2 VSS VSS cap_cmim w=18.2u l=18.2u
XCD3 VSS VSS cap_cmim w=18.2u l=18.2u
XCD4 VSS VSS cap_cmim w=18.2u l=18.2u
XCD5 VSS VSS cap_cmim w=18.2u l=18.2u
XCD6 VSS VSS cap_cmim w=18.2u l=18.2u
XCD7 VSS VSS cap_cmim w=18.2u l=18.2u
XCD8 VSS VSS cap_cmim w=18.2u l=18.2u
XCD9 VSS VSS cap_cmim w=18.2u l=18.2u
XCD10 VSS VSS cap_cmim w=18.2u l=18.2u
XCD11 VSS VSS cap_cmim w=18.2u l=18.2u
XCD12 VSS VSS cap_cmim w=18.2u l=18.2u
XCD13 VSS VSS cap_cmim w=18.2u l=18.2u
XCD14 VSS VSS cap_cmim w=18.2u l=18.2u
XCD15 VSS VSS cap_cmim w=18.2u l=18.2u
XCD16 VSS VSS cap_cmim w=18.2u l=18.2u
XCD17 VSS VSS cap_cmim w=18.2u l=18.2u
XCD18 VSS VSS cap_cmim w=18.2u l=18.2u

* PLATE PARASITICS
* Metal5 plates to substrate, about 8 aF/um2 over 1660 um2, plus the A wiring (wire estimate)
CPA AP VSS 25f
CPN AN VSS 25f
* X routing to the OTA, kept short
CXP XP VSS 10f
CXN XN VSS 10f
.ends gelhold_caparray
