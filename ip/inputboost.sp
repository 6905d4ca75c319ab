.subckt inputboost p2b vcm p2h vdd vss
* QUIET COPY OF VCM
* The P2 gates rest on a copy of VCM, not on VIN. A bootstrap on VIN lifted its 600 fF plate from VIN
* at every P2 start, and the dip on VIN reached the Cs plates but not the dummies (design notes).
xrcopy vcm copy vss rppd w=2u l=4u b=0
xccopy copy vss cap_cmim w=40u l=40u

* BOOST
* 15 P2 NMOS pairs and their wire, about 0.3 pF on p2h; widths six times the per-slice cell's, or
* the line lags by 1 ns at the slow corner
xboot p2b copy p2h vdd vss bootstrap cbw=20u cbl=20u k=6
.ends inputboost
