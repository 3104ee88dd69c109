.subckt pfdcp ref fb up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss

* the drawn detector and pump, with the pump's off-side buffer
* up, upb, dn and dnb are brought out to pins for test and are not used at the top
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss cp

.ends pfdcp
