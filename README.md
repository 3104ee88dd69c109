# AURTX

AURTX is an integer-N charge-pump PLL on SKY130 that makes the 600, 700 or 800 MHz transmit clock of a serial-link PHY from a 50 MHz reference, at 1.8 V ±5 % from −40 to 125 C. A low-glitch phase-frequency detector, whose reset comes from a pass-transistor AND on its flip-flops' true and complementary outputs, drives a current-steered charge pump into a passive R1, C1, C2 filter. The filter tunes a five-stage current-starved ring through a resistor-defined converter, with a 4-bit capacitor bank for its band. A TSPC divide-by-2 and a counter of 6, 7 or 8 give N of 12, 14 or 16, and a synchronised clock gate with an output buffer drives the PHY. Every analog block is hand-written SPICE on the kit's devices.

```
           +-----+ up,upb  +------------+ vctrl  +-----+  ring  +------------+
 ref ----->| pfd |-------->| cp  (+ota) |---+--->| vco |---+--->|   clkout   |----> clk_out
           +-----+ dn,dnb  +------------+   |    +-----+   |    | gate, buf  |      (250 fF)
              ^              ^   ^   ^      |     ^  ^     |    +------------+
              |      nsel ---+   |   hold +-----+ |  band  |          ^ clk_en
              |                  |        | lpf | ifix     |          |
              |   +------+       |        +-----+ |  +------+   +------------+
      fb -----+---| divm |<------+----------------|--| div2 |<--+  controller  (not built yet)
                  | 6..8 |<-------- half ---------|--+------+
                  +------+                        |
     bias: beta multiplier -> nbias     iref: k*VDD/R_ref -> iunit (5 uA), ifix (20 uA)
```

## Results

Every figure below is from the schematic (kit transistors and passives, junction areas, estimated wire loads) and names the bench that made it. No figure comes from a model or an extracted layout yet. The runs are `signoff sim signoff/aurtx.toml BENCH --corner CORNER`, except where a note says otherwise.

All figures in this table come from one whole run, `signoff run signoff/aurtx.toml` from `.ci/run` in a clean clone of commit ac09cb0, which ran every bench at every corner in parallel on eight cores and ended in SIGNOFF OPEN.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lock on transistors, peak-to-peak phase error over the last 10 cycles (`lock_typical`, `lock_corners`) | ≤ 10 ps | 0.41 | 0.16 | 0.35 | loop |
| phase error at the first reference edge (`loop_start_error`) | ≥ 500 ps | 1140 | 1099 | 1159 | loop |
| static phase error, nominal devices (`loop_static_phase`) | ±150 ps | 7.1 | 0.7 | 12.4 | loop |
| power of the locked loop at 800 MHz, 250 fF load (`power`, tt only) | ≤ 10 mW | 2.61 | 2.22 | 3.13 | loop |
| lowest frequency covered by two adjacent bands (`vco_cover_low`) | ≤ 600 MHz | 385 | 279 | 567 | vco |
| highest frequency covered by two adjacent bands (`vco_cover_high`) | ≥ 800 MHz | 1283 | 927 | 1837 | vco |
| Kvco/f over every band, vctrl 0.45 to 1.3 V (plan budget, not met) | 0.32 to 0.53 /V | 0.23 to 0.74 | 0.15 to 0.63 | 0.27 to 0.80 | vco |
| step between adjacent bands (plan budget, not met) | 3.5 to 9.5 % | 3.7 to 9.8 | 4.3 to 10.9 | 3.1 to 9.8 | vco |
| duty cycle of the ring output | 45 to 55 % | 49.8 to 50.6 | 50.4 to 51.0 | 48.8 to 50.1 | vco |
| ring error 4.5 us after power-up, filter bypass as in bias and preset (`ifix_settling`) | ±0.5 % | −0.03 | 0.02 | −0.01 | vco |
| coincident UP and DN pulse at zero error | 150 to 400 ps | 222 | 301 | 161 | pfd |
| UP rise minus DN rise at zero error, input buffers included | ±20 ps | −0.03 | −0.04 | −0.02 | pfd |
| up/down current mismatch, vctrl 0.6 to 1.15 V | ≤ 8 % | 0.75 | 0.52 | 0.96 | cp |
| up/down current mismatch, vctrl 0.45 to 1.3 V | ≤ 10 % | 0.90 | 0.85 | 1.07 | cp |
| preset settling of the C1 node to 5 mV | ≤ 1000 ns | 624 | 864 | 440 | cp |
| buffer offset at 0.45 and 1.3 V | ±10 mV | 1.1, −1.6 | 1.2, −3.3 | 1.2, −1.2 | iref |
| divider moduli at nsel 0, 1, 2 | 12, 14, 16 | 12, 14, 16 | 12, 14, 16 | 12, 14, 16 | div |

The loop locks at 800 MHz (N = 16) in band 5 at tt, band 1 at ss and band 12 at ff, with vctrl at 0.829, 0.743 and 0.849 V. The bench estimates the lock voltage from short open-loop runs and starts within 7 mV of it. In that run the 3 us closed-loop simulation took 1738, 1505 and 1764 s of CPU (5.8, 5.0 and 5.8 ms a step at a 10 ps step limit), and the whole bench 32, 27 and 33 minutes a corner on one thread, with up to eighteen simulations sharing eight cores. A second CI run, on commit 794c0f3, gave the same figures in 32, 34 and 37 minutes, and a third, on e831ba8, in 38, 37 and 38 minutes. This misses the 15-minute aim and exceeds 30 minutes, so the two-run form is on the pending list. Run by hand with six simulations on eight cores, the same bench took 29, 25 and 28 minutes. At the ss, 1.71 V, −40 C crossing the detector's reset pulse is 360 ps (pfd bench with `--crossing`, run by hand).

Not measured yet, and on the pending list: jitter, reference spur, phase margin, bandwidth and lock time (the model), the gate's shortest phase through enable, disable and reference loss (gate bench with co-simulated logic), the pump's mismatch sigma and the static-phase goal (pump bench), the detector and pump transfer (pfdcp bench and its drawn cell), and the controller's logic bench and flow.

![Lock transient at tt](doc/lock_tt.png)

![Tuning curves at tt](doc/tuning_tt.png)

Both plots are made by `benches/plots.py` from the run folders of the loop and vco benches (`make loop`, `make plots`).

## Sign-off

The project is judged by `signoff`, a sign-off command that this machine has and that the project needs (`signoff help`). `signoff run signoff/aurtx.toml` runs every bench at tt (1.8 V, 27 C), ss (1.71 V, 125 C, R and C high) and ff (1.89 V, −40 C, R and C low) and holds each figure to the specification's limits, which are copied unchanged into `signoff/aurtx.limits.toml`, and to the project's own block rows in `signoff/aurtx.toml`. Only a last line of SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN at best, because every row that is not met, and every bench, cell and planted fault not built yet, stands in `signoff/pending` with its reason.

## Use

Two commands do all the set-up on a fresh machine (a Python virtual environment under `build/` with the packages pinned in `requirements.txt`):

| command | what it does |
|---|---|
| `make loop` | the typical-corner transistor loop and its lock plot, `doc/lock_tt.png` |
| `make test` | the tests of the measurement code |

Other targets: `make bench BENCH=vco CORNER=ss` runs one bench at one corner, `make plots` remakes the tuning-curve plot, `make signoff` runs the whole sign-off, and `make release` runs it with the release bars. `make loop-full CORNER=ff` runs the whole transistor loop from preset and `make loop-worst CORNER=ff` the transistor step run at the worst pump point, each into `build/signoff/loop-full-CORNER` or `loop-worst-CORNER`. These runs print only some of the loop rows, so `signoff sim` lists the others as not measured and make reports an error after the figures. `.ci/run` installs what it uses, runs `make test`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

ngspice, `signoff` and the SKY130 kit under `$PDK_ROOT` must be installed. The Python packages are numpy, scipy, matplotlib and pytest. numba and cocotb, which the model and the logic bench will use, are not needed yet.

## Blocks

| block | file | ports |
|---|---|---|
| bias | `blocks/bias.spice` | `pd nbias pbias vdd vss` |
| iref | `blocks/iref.spice` | `pd nbias iunit ifix vdd vss` |
| ota | `blocks/ota.spice` | `inp inn out nbias vdd vss` |
| pfd | `blocks/pfd.spice` | `ref fb up upb dn dnb vdd vss` |
| cp | `blocks/cp.spice` | `up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss` |
| lpf | `blocks/lpf.spice` | `vctrl preset vdd vss` |
| vco | `blocks/vco.spice` | `vctrl band0 band1 band2 band3 ifix fast out vdd vss` |
| div2 | `blocks/div2.spice` | `in rst out vdd vss` |
| divm | `blocks/divm.spice` | `in nsel0 nsel1 rst fb vdd vss` |
| clkout | `blocks/clkout.spice` | `in clk_en rst clk_out vdd vss` |
| aurtx | `blocks/aurtx.spice` | `ref clk_out fb band0 band1 band2 band3 nsel0 nsel1 hold preset pd fast clk_en rst vdd vss` |

Logic inputs are active high. `nsel` is 0, 1 or 2 for N of 12, 14 or 16, and sets both the counter's modulus and the pump current (30, 35 or 40 uA from 5 uA units). Band 0 is the fastest band. `fast` bypasses the resistor of the I_fix filter while the controller is in its bias and preset states, so that the ring current has settled when the band search starts.

## Controller

The controller (`rtl/aurtx_ctrl.sv`, with a sequencer, band search, lock detection, loss-of-reference monitor and registers) is not written yet. Besides the plan's state table, it must keep three rules that came from a second reading of the plan:

- The loss-of-reference flag leaves the controller on its own pin, driven from the fb_clk domain, and forces the lock output low while the reference is stopped. The logic bench checks both pins while the reference is still absent.
- In run, a cumulative count of fb edges less reference edges is kept across windows, and lock drops when it moves by two from its value at lock, so a steady frequency error of a few percent is caught.
- The shadow fields of nsel, band and override are compared with the applied values as a level. Any difference returns the sequencer to preset from search, acquire, run or fail, and the gate never opens while they differ.

It also drives `fast` high through its bias and preset states.

## Repository

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a file, with the reason for each device size beside it |
| `benches/` | the command benches that `signoff` runs, the datasheet plots, and behavioural stand-ins of every block for loop development |
| `aurtx/` | measurement code and the ngspice runner |
| `tests/` | tests of the measurement code; `tests/cases/` holds their input files |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes and plots |
