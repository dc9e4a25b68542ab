* hand-written level above the cells
.subckt pair in out vdd vss
xleft in mid vdd vss stage
xright mid out vdd vss stage
Cw_mid mid vss 10f
.ends
