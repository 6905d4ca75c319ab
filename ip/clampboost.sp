.subckt clampboost p1eb vcm p1eh vdd vss
* QUIET COPY OF VCM
* The boost rests on its own copy of VCM, so the charge that it draws while it lifts the line, and the
* short path to VSS at its release, land on the copy and not on the VCM that every Cs stores against.
* With 520 ohm and 2.4 pF the copy stays between 0.52 and 0.69 V at 160 MS/s.
xrcopy vcm copy vss rppd w=2u l=4u b=0
xccopy copy vss cap_cmim w=40u l=40u

* BOOST
* one line to the NMOS clamps of 15 slices, 90 um of gate with its wire; 2.4 pF
* keeps the line near 1.5 V at the slow corner, which leaves the clamps 0.8 V of gate drive at VCM
* devices four times the per-slice cell's: the top PMOS gate now switches every cycle, and at ten
* times the cell took 0.22 mW at 160 MS/s, which the power row could not carry (design notes)
xboot p1eb copy p1eh vdd vss bootstrap cbw=40u cbl=40u k=4
.ends clampboost
