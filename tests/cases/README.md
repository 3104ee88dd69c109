# Test inputs

`square.txt` is generated: ngspice writes it from `square.sp` (`cd tests/cases && ngspice -b square.sp`). It holds a 100 MHz pulse of 0.3 duty into 1 kOhm, which the measurement tests read as a real `wrdata` table with a known frequency, duty and supply power.
