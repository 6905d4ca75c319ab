* the inner cell is missing, so its devices cannot be found
.subckt outer in out vdd vss
xleaf in mid out vdd vss inner
.ends outer
