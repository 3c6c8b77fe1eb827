* element the estimate does not know
.subckt pll a vss
Lx a vss 1n
.ends pll
