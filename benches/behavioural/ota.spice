.subckt ota inp inn out nbias vdd vss
eamp mid vss inp inn 1e4
rout mid out 100
.ends ota
