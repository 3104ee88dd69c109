# Test inputs

`square.txt` is generated: ngspice writes it from `square.sp` (`cd tests/cases && ngspice -b square.sp`). It holds a 100 MHz pulse of 0.3 duty into 1 kOhm, which the measurement tests read as a real `wrdata` table with a known frequency, duty and supply power.

`fit_tt.json`, `fit_ss.json` and `fit_ff.json` are generated: `make fits` writes them with `benches/characterise.py`, run by `signoff sim benches/fits.toml characterise` at tt, ss and ff with the pfdcp cell drawn and extracted and every other block on its schematic. The logic bench runs every scenario around each of them, and the loop bench's and the noise tests read `fit_tt.json`. Each names the command that made it in its first key, and under `made_from` the digest and the list of the files that it was made from: the block netlists, the layout script and the characterisation code. `tests/test_fit_cases.py` fails when that digest no longer matches the files, so a fit left stale by a changed block, drawing or characterisation fails the tests until `make fits` is run again.

`crossings_page.rst` is generated: `benches/crossings.py` wrote it from the `crossings_*` inputs of `tests/test_crossings.py`, it was read against those inputs line by line, and the test compares the recorder's page with it.

Every other file here is a hand-written input of the test that names it, among them the `flow_*`, `crossings_*` and `datasheet_*` files.
