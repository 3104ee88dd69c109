* the pfdcp schematic, which has no drawn wiring
.subckt pfdcp ref fb up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss cp
cwire up vss 5f
.ends pfdcp
