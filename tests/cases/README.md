# Test inputs

`square.txt` is generated: ngspice writes it from `square.sp` (`cd tests/cases && ngspice -b square.sp`). It holds a 100 MHz pulse of 0.3 duty into 1 kOhm, which the measurement tests read as a real `wrdata` table with a known frequency, duty and supply power.

`fit_tt.json` is generated: the block characterisation writes it at tt, and the logic bench and the loop bench's tests read it. Its first key names the command. It is run with the environment that `signoff sim` gives a command bench, here taken from a model bench run at tt:

    signoff sim signoff/aurtx.toml model --corner tt
    run=$PWD/build/signoff/aurtx
    SIGNOFF_HEADER=$run/spec/model/tt/header.spice SIGNOFF_NETLIST=$run/spec/model/tt/cells.spice \
    SPICE_USERINIT_DIR=$run/spice SIGNOFF_DIR=build/fit_tt SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 \
    python3 -m benches.characterise --out tests/cases/fit_{corner}.json

`crossings_page.rst` is generated: `benches/crossings.py` wrote it from the `crossings_*` inputs of `tests/test_crossings.py`, it was read against those inputs line by line, and the test compares the recorder's page with it.

Every other file here is a hand-written input of the test that names it, among them the `flow_*`, `crossings_*` and `datasheet_*` files.
