* slice cut short
.subckt slice inp inm vss
Cw0 inp vss ten
