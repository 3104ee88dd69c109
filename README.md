# AURTX

AURTX is an integer-N charge-pump PLL on SKY130 that makes the 600, 700 or 800 MHz transmit clock of a serial-link PHY from a 50 MHz reference, at 1.8 V ±5 % from −40 to 125 C. A low-glitch phase-frequency detector, whose reset comes from a pass-transistor AND on its flip-flops' true and complementary outputs, drives a current-steered charge pump into a passive R1, C1, C2 filter. The filter tunes a five-stage current-starved ring through a resistor-defined converter, with a 4-bit capacitor bank for its band. A TSPC divide-by-2 and a counter of 6, 7 or 8 give N of 12, 14 or 16, and a synchronised clock gate with an output buffer drives the PHY. A small controller in SystemVerilog sequences start-up, searches the band by counting fb edges against the reference, measures the ring's gain in the found band at two preset levels and trims the pump current to hold the loop's gain, flags lock and loss of reference, and opens the gate only in lock. Every analog block is hand-written SPICE on the kit's devices.

```
           +-----+ up,upb  +------------+ vctrl  +-----+  ring  +------------+
 ref ----->| pfd |-------->| cp  (+ota) |---+--->| vco |---+--->|   clkout   |----> clk_out
           +-----+ dn,dnb  +------------+   |    +-----+   |    | gate, buf  |      (250 fF)
              ^              ^   ^   ^      |     ^  ^     |    +------------+
              |      nsel ---+   |   hold +-----+ |  band  |          ^ clk_en
              |                  |        | lpf | ifix     |          |
              |   +------+       |        +-----+ |  +------+   +------------+
      fb -----+---| divm |<------+----------------|--| div2 |<--+ aurtx_ctrl |<-- ref_clk, fb_clk,
                  | 6..8 |<-------- half ---------|--+------+    | (rtl/)     |    registers
                  +------+                        |              +------------+
     bias: beta multiplier -> nbias     iref: k*VDD/R_ref -> iunit (5 uA x (8 + trim) / 16), ifix (20 uA)
```

## Results

Every figure below comes from one whole sign-off run, `signoff run signoff/aurtx.toml` from `.ci/run` in a clean clone of commit c78f8ca, which ran every bench at every corner on eight cores. `.ci/run` took 106.4 minutes of wall time, against the specification's aim of 30 minutes and inside the 120 after which CI refuses a landing (see Sign-off time below and the pending item `ci_time`). The run ended in SIGNOFF FAIL for two reasons that have been mended since. The rows `pull_in_error` and `model_static_phase` were met at every corner while they still stood on the pending list, and the filter's planted fault gave no margin at tt, because a 1 ns point of the faulted copy's characterisation failed its repeat check (design notes, Characterisation). `signoff run signoff/pfdcp.toml` ended in SIGNOFF PASS. The drawn pfdcp cell (detector, pump and the pump's buffer) is simulated from its extracted netlist in every bench that includes it, and the other blocks from their schematics with junction areas and estimated wire loads. The sign-off's own table calls every figure of this configuration schematic, since it judges the analog top as a configuration of kind models. A model figure comes from the edge-by-edge model and the loop analysis, fitted to block runs made at that corner in the same sign-off run, with the pump and detector taken from the extracted cell. Each of the loop and model benches characterises its corner in its own run folder, so that no bench reads what another bench made. The datasheet gives the same figures row by row, generated from that run.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| lock on transistors, peak-to-peak phase error over the last 10 cycles (`lock_typical`, `lock_corners`) | ≤ 10 ps | 0.28 | 1.36 | 2.04 | loop settling run: extracted pfdcp, filter and references on transistors, ring and dividers fitted |
| phase error at the first reference edge (`loop_start_error`) | ≥ 500 ps | 1004 | 1041 | 1031 | loop settling run |
| ring cycles in each fb cycle, fb edges at each reference edge (`loop_count_low`, `loop_count_high`, `loop_fb_per_ref_low`, `loop_fb_per_ref_high`) | 16, 1 | 16, 1 | 16, 1 | 16, 1 | loop transistor run: every block on transistors, extracted pfdcp |
| correction against a 600 ps reference step has the right sign (`loop_correction_sign`) | 1 | 1 | 1 | 1 | loop transistor run |
| cycles slipped from preset (`loop_cycle_slips`) | 0 | 0 | 0 | 0 | loop settling run |
| static phase error, nominal devices (`loop_static_phase`) | ±150 ps | −25.15 | −39.53 | −12.83 | loop lock run on transistors, started at the transistors' own lock, mean of its ten cycles |
| spread of those ten cycles (`loop_static_settled`, project row, missed at ss, pending) | ≤ 2 ps | 0.46 | 4.45 | 0.96 | loop lock run on transistors |
| model's static phase against the transistors' (`model_static_phase`, project row) | ±10 ps | 4.58 | −3.17 | 1.58 | model and loop lock run on transistors |
| pump offset, sigma of 20 mismatch samples (`pump_offset_sigma`) | ≤ 50 ps | 21.78 | 29.86 | 16.38 | extracted pfdcp, pump |
| static phase plus three pump sigmas (goal) | ≤ 150 ps | | 129.1 | | the two rows above, worst of each |
| model against transistors on a 600 ps phase step (`model_agreement`) | ≤ 20 % | 3.4 | 2.4 | 1.2 | model and loop step run on transistors |
| detector gain, the extracted cell's charge over Icp between its smallest errors at N = 16 (not a row; the loop rows read the local slope) | | 1.010 | 1.079 | 1.036 | model bench's characterisation |
| fitted C1/C2 (`filter_c_ratio`, project row) | 23 to 25 | 24.02 | 24.11 | 23.94 | model bench's characterisation |
| smallest phase margin over every N and band (`phase_margin`) | ≥ 55° | 60.23 | 58.27 | 59.58 | model, at the calibrated trim and the transfer's local slope on each side of each lock point's settled static phase |
| loop bandwidth over every N and band (`bandwidth_min` at the lower local slope, `bandwidth_max` at the higher) | 0.7 to 3 MHz | 1.022 to 1.857 | 0.952 to 1.840 | 1.094 to 1.817 | model, at the calibrated trim |
| the same at ff, 1.89 V and 125 C (`phase_margin_hot_high`, `bandwidth_max_hot_high`, project rows) | ≥ 55°, ≤ 3 MHz | | | 57.95°, 2.399 MHz | model, `margin` bench, at the calibrated trim |
| bandwidth at the lock points the search can end on (`bandwidth_search_min`, `bandwidth_search_max`, project rows) | 1.2 to 1.8 MHz | 1.267 to 1.640 | 1.288 to 1.560 | 1.386 to 1.569 | model, at the calibrated trim |
| least margin at those points (`phase_margin_search`, project row) | ≥ 60° | 61.40 | 60.68 | 60.92 | model, at the calibrated trim |
| largest pull-in error after the release, 24 release phases in every band the search can end on and every N (`pull_in_error`, project row) | ≤ 10 ns | 9.48 | 7.45 | 2.64 | model, at the calibrated trim |
| reset release to lock flag, worst N (`lock_time`) | ≤ 25 us | 20.63 | 21.27 | 20.63 | model with the RTL |
| integrated jitter, 10 kHz to 25 MHz, worst point (`jitter`; stretch 10 ps) | ≤ 15 ps | 9.13 | 8.25 | 8.73 | model (ISF and .noise), at each point's lower local slope |
| reference spur (stretch) | ≤ −35 dBc | −85.2 | −79.3 | −90.1 | model |
| shortest output phase through enable, disable, band write and reference stop (`gate_min_phase`) | ≥ 40 % | 47.38 | 47.34 | 47.32 | extracted pfdcp, gate |
| power of the locked loop at 800 MHz, 250 fF load (`power`, tt only) | ≤ 10 mW | 2.81 | | | loop transistor run |
| controller power at 50 MHz, the flow's estimate (not a row) | | 1.195 | | | the flow, OpenSTA on the routed netlist at the typical Liberty |
| charge per cycle against phase error, 20 ps to 1 ns, at ss, 1.71 V and −40 C (`pfdcp_gain_error`, `pfdcp_monotonic`) | ≤ 25 %, monotonic | | 14.9, 1 | | extracted pfdcp, pfdcp |
| lowest frequency covered by two adjacent bands (`vco_cover_low`) | ≤ 600 MHz | 302 | 229 | 420 | schematic, vco |
| highest frequency covered by two adjacent bands (`vco_cover_high`) | ≥ 800 MHz | 1255 | 919 | 1757 | schematic, vco |
| logic bench failures, scenario runs and unknown outputs after reset, over the fits at tt, ss and ff | 0, ≥ 3, 0 | 0, 129, 0 | | | RTL, logic |
| controller's detailed-route violations in the stock flow (`flow_violations`) | 0 | 0 | | | the flow |
| controller's worst setup and hold slack at the slow and the fast corner, 5 % derate (`flow_setup_slow`, `flow_hold_slow`, `flow_setup_fast`, `flow_hold_fast`) | ≥ 0 ns | slow 0.318, 0.171; fast 2.401, 0.131 | | | the flow: OpenSTA on the routed netlist with extracted parasitics |

The project's block rows, held at every corner in `signoff/aurtx.toml`:

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| narrower and wider coincident UP and DN pulse at zero error | 150 to 400 ps | 295, 299 | 352, 370 | 241, 245 | pfd, extracted pfdcp |
| UP rise minus DN rise with real drivers and the pump as load | ±20 ps | 7.9 | −4.7 | 14.3 | pfd, extracted pfdcp |
| AND high level above the reset input's threshold, and the same at ss and −40 C | ≥ 150 mV | 756 | 731; 500 at −40 C | 863 | pfd, extracted pfdcp |
| largest drawn wiring load on a detector net (`pfd_wiring`) | ≤ 45 fF | 37.7 | 37.7 | 37.7 | pfd, extracted netlist |
| zero-error charge over the small-error slope, as a time (`pfdcp_offset`, and at ss and −40 C, held in `signoff/pfdcp.toml` alone since 90c96e7) | ±50 ps | 32.3 | 48.4; 9.0 at −40 C | 9.9 | pfdcp, extracted pfdcp |
| up/down mismatch, vctrl 0.6 to 1.15 V and 0.45 to 1.3 V | ≤ 8 %, ≤ 10 % | 0.81, 0.91 | 0.52, 0.65 | 1.06, 1.15 | cp |
| current into vctrl with hold set | ≤ 10 nA | 0.003 | 0.28 | 0.003 | cp |
| preset settling of the C1 node to 5 mV | ≤ 1000 ns | 550 | 757 | 389 | cp |
| buffer offset inside the pump at 0.45 and 1.3 V | ±10 mV | 2.5, −5.0 | 3.2, −4.7 | 2.2, −5.4 | cp |
| the same at 1.3 V at ff, 1.71 V and 125 C (`buffer_offset_high_hot_low`) | ±10 mV | | | −7.0 | cp |
| pump trim: monotonic, current ratio from code 31 to code 0, largest step error | 1, 4.63 to 5.12, ≤ 0.5 LSB | 1, 4.85, 0.11 | 1, 4.85, 0.14 | 1, 4.86, 0.11 | iref |
| divider moduli, 1.4 GHz and 200 MHz input, power-up and held release | 12, 14, 16 and 1 | met | met | met | div |
| Kvco/f over every band, vctrl 0.45 to 1.3 V (missed, out of reach of this ring) | 0.32 to 0.53 /V | 0.22 to 0.79 | 0.14 to 0.65 | 0.26 to 0.85 | vco |
| step between adjacent bands at 0.875 V (upper bound missed) | 3.5 to 9.5 % | 5.2 to 12.7 | 5.3 to 13.6 | 4.9 to 12.1 | vco |
| duty cycle of the ring output | 45 to 55 % | 49.9 to 50.8 | 50.5 to 51.3 | 48.8 to 50.3 | vco |
| largest excursion of a ring or bank node beyond a rail | ≤ 200 mV | 56.9 | 54.9 | 54.6 | vco |
| ring error 4.5 us after power-up (`ifix_settling`) | ±0.5 % | −0.030 | −0.008 | 0.019 | vco |
| the same at ss, 1.71 V and −40 C (`ifix_settling_cold`) | ±0.5 % | | −0.037 | | vco |

The controller's search ends on band 4 at tt, band 1 at ss and band 8 at ff for N = 16, and its calibration chooses trim codes 8, 13 and 7 there. In the settling run the loop locks at 800 MHz from the filter's preset at 0.887, 0.768 and 0.874 V, with no cycle slip, and its error falls from the 1.0 ns start at every corner. The lock run on transistors starts at the transistors' own lock, which held runs and short closed runs find, and shows 16 ring cycles in every fb cycle and one fb edge at each reference edge, and the step run beside it a correction of the right sign, at every corner. The lock run's ten cycles miss the project's 2 ps at ss, where a bias of the ring still settles during the run (design notes, Sign-off time). With the gain calibrated, the margin and bandwidth of every lock point meet the specification at tt, ss and ff, at ff, 1.71 V and 125 C, at ff, 1.89 V and −40 C with resistors and capacitors high, and at ff, 1.89 V and 125 C, where the detector's outputs now reach the rail before the reset (design notes, Kink in the detector transfer at ff and 125 C), and the search points meet the project's 1.2 to 1.8 MHz and 60° at tt, ss and ff (model). Kvco/f and the band step miss the plan's budgets, and at the crossings of supply, temperature and the kit's corners the calibrated loop misses some rows (the crossings page). All stand on the pending list.

### Sign-off time

The specification aims CI at 30 minutes on eight cores, and CI refuses a landing whose run passes 120 minutes. The project aims at 200 processor-minutes at most, so that a two-core machine stays inside the 120. `.ci/run` prints the whole run's wall time and the processor time, user and system, of every process that it waited for. Each bench prints the processor time of each of its ngspice runs by name and its totals, and `python3 -m benches.times build/signoff/aurtx build/signoff/pfdcp` tabulates them by bench and corner from a sign-off run.

The CI run of c78f8ca took 106.4 minutes of wall time and 792 processor-minutes, its spec stage 5383 s and its fault stage 975 s. Its benches took these times:

| bench, processor / wall minutes | tt | ss | ff | crossing |
|---|---|---|---|---|
| `loop` | 77.3 / 81.7 | 87.1 / 80.5 | 82.1 / 83.7 | |
| `model` | 37.9 / 32.9 | 36.2 / 31.8 | 40.5 / 34.5 | `margin` 21.2 / 8.9 at ff, 125 C |
| `vco` band sweeps | 20.5 / 18.4 | 19.0 / 17.7 | 23.2 / 20.1 | |
| `ifix` | 7.2 / 10.0 | 6.2 / 8.9 | 11.1 / 15.1 | 6.2 / 8.0 at ss, −40 C |
| `gate` | 12.4 / 25.7 | 10.2 / 18.5 | 13.8 / 17.1 | |
| `pfd` | 2.7 / 3.6 | 2.4 / 3.0 | 4.6 / 6.3 | 3.4 / 4.7 at ss, −40 C |
| `pfdcp` | | | | 19.0 / 15.0 at ss, −40 C |
| `pump`, 20 samples | 22.2 / 4.4 | 21.2 / 2.4 | 23.2 / 2.6 | |
| `div`, `cp`, `iref` | 4.2 / 3.0 | 4.0 / 3.0 | 5.0 / 4.2 | `cp` 0.7 / 1.4 at ff, 1.71 V, 125 C |
| `logic`, `flow` | 8.2 / 8.4 | | | |
| `pfdcp` in `signoff/pfdcp.toml`, two cases at a time | 17.4 / 17.5 | 17.3 / 9.9 | 19.1 / 10.5 | 18.7 / 18.0 at ss, −40 C |

The benches took 716 processor-minutes in the top level and 72 in the `pfdcp` configuration. The loop benches are the longest chain, and the project's rows, the power-up runs among them, start only after the benches of the specification's rows have taken their slots. The filter's planted fault runs the model bench again at every corner, 75.7 processor-minutes of the fault stage. Neither aim is reached. The item stands on the pending list as `ci_time`, and the design notes (Sign-off time) give each cut, each CI run and their figures.

`make loop` runs the loop bench at tt. It took 2846 s of processor time for its transistor runs by hand beside the ss and ff runs, and its characterisation about 1000 s more, so the target takes about 25 minutes on eight cores against the 10 asked (pending item `make_loop_time`). It was not run on a fresh clone. In the CI run of c78f8ca every loop row at tt was met, so the target ends by drawing its lock plot.

![Lock transient at tt](doc/lock_tt.png)

![Phase-step response of the model and the transistors at tt](doc/step_response.png)

![Phase noise by source at tt](doc/phase_noise.png)

![Tuning curves at tt](doc/tuning_tt.png)

The lock and step plots are made by `benches/plots.py` from the loop bench's run folder at tt of the CI run above, with the extracted cell, the tuning plot by the same script from its vco bench's run folder at tt, and the phase noise plot by `benches/phase_noise_plot.py` from its model bench's run folder at tt, whose jitter estimate there is 9.13 ps, with the loop at the detector's lower local slope and the calibrated trim.

## Controller

`aurtx_ctrl` (`rtl/`) runs on the 50 MHz reference, with the loss-of-reference monitor and the fb edge counter on the divided ring clock. Every crossing between the two clocks is launched on the falling edge of its source clock and passes a two-flop synchroniser, except `pd`, which clears the monitor at once and is released through the monitor's own two-stage reset synchroniser on `fb_clk`. `make rtl` lints it with Verilator (`--lint-only -Wall`) and reads it with Yosys `read_slang`, and no warning is waived.

| port | direction | width | function |
|---|---|---|---|
| `ref_clk` | in | 1 | 50 MHz reference |
| `fb_clk` | in | 1 | divider output, the ring over N |
| `rst_n` | in | 1 | asynchronous reset, released through a synchroniser in each domain |
| `reg_write`, `reg_addr`, `reg_wdata` | in | 1, 3, 8 | register write port, sampled on `ref_clk` |
| `reg_rdata` | out | 8 | register read port |
| `pd`, `fast`, `preset`, `hold` | out | 1 each | analog power-down, I_fix filter bypass, filter preset, pump hold |
| `level` | out | 1 | second preset level of the filter, about 0.30 VDD, for the gain count |
| `trim` | out | 5 | pump unit current, 5 uA x (8 + trim) / 16; 8 out of reset |
| `band` | out | 4 | ring band, band 0 fastest; band 15, the slowest, out of reset; changes only while `hold` is high |
| `nsel` | out | 2 | 0, 1 or 2 for N of 12, 14 or 16, and 6, 7 or 8 pump units |
| `div_rst` | out | 1 | divider reset, pulsed for four reference cycles on entry to preset and for one at every edge into acquire |
| `clk_en` | out | 1 | output gate enable |
| `lock`, `lor`, `cal_fail` | out | 1 each | lock flag, loss of reference (from the `fb_clk` domain), failed band search |

| address | register | bits |
|---|---|---|
| 0 | control | 0 enable, 2:1 nsel, 3 band override, 4 restart (write one, self-clearing). A write of nsel = 3 is refused whole: it sets write_error and changes no field, nor restarts. |
| 1 | band | 3:0 band for the override (write), 7:4 band found by the last search (read); both reset to band 15, the slowest |
| 2 | status (read) | 0 lock, 1 lor, 2 cal_fail, 3 clock on, 4 write_error, 5 trim clamped by the last calibration |
| 3 | trim | 4:0 code (write: the override's code; read: the code on the pins), 5 trim override; the written code resets to 8 and acts at once |
| 4 | gain (read) | the last calibration's count difference D, held at 255 |

nsel, band and override are shadow fields. They reach the pins in preset, one reference cycle after `clk_en` has fallen, and any difference between a shadow field and its applied value returns the sequencer to preset from search, acquire, run or fail and keeps the gate closed.

| state | length | pins | leaves for |
|---|---|---|---|
| reset | until enable | `pd` high (after `clk_en` has been low for a cycle), `div_rst` high | bias |
| bias | 100 cycles (2 us) | `fast` and `preset` high, the found band (15 out of reset) | preset |
| preset | 50 cycles (1 us) | `preset` and `fast` high, `hold` high, `div_rst` for the first 4 cycles | search, or calibrate with the override set |
| search | 4 or 5 trials of 75 cycles, a trial restarted while the reference is lost, then one cycle with the found band on the pins | `preset` and `hold` high | calibrate, or fail if no band reaches 64 fb edges in 64 reference cycles |
| calibrate | two counts of 12 N cycles with settling, about 7 to 9 us, restarted while the reference is lost | `preset` and `hold` high, `level` high for the second count | acquire, with the chosen code on `trim` |
| acquire | up to 500 cycles (10 us) | `div_rst` and `hold` high in the first cycle, then the loop closed | run at lock, preset once on a time-out, then fail |
| run | while locked | `clk_en` high | acquire on loss of reference, preset when lock drops |
| fail | until enable is cleared or a write | `cal_fail` high | preset on a write or restart |

The search keeps a trial band when it counts at least 64 fb edges in 64 reference cycles, so it ends on the slowest band at or above the target with vctrl held at the preset voltage. The calibration then counts fb edges over 12 N reference cycles with the filter preset at 0.486 VDD and again at 0.30 VDD, and takes the difference D, which measures the ring's gain in the found band alone since the window scales with N. It raises the trim code from 0 by repeated addition to the code at which D (8 + code) lies nearest 540, and flags a code clamped at 0 or 31. The pump current stays proportional to N through nsel, so the loop's gain holds near one value over corners, bands and N. At the edge into acquire the divider and the pump are held for one reference cycle and released just after a reference edge, and the divider's reset state puts its first fb edge on the ring's first rising edge after the release, plus the divider's delay, whatever the divider's phase was in the search. Lock is set after four consecutive 32-cycle windows with exactly 32 fb edges. In run, a window off by two, or a running count of fb edges less reference edges that moves by two from its value at lock, drops lock, so a steady frequency error of a few percent is caught. The monitor counts reference edges in a 6-bit Gray code, samples the count on `fb_clk` and flags a lost reference after five fb cycles in which the count stands still; it clears the flag after 32 fb cycles that each saw the count move, so after 32 returned edges or more. It runs in every state from bias on, since the filter is preset from bias on and the ring runs near its preset frequency: the count cannot alias while fb runs above 0.81 MHz, and the slowest fb that the controller selects, band 15 at the preset voltage at ss over N = 16, is 16.6 MHz, while five quiet samples need fb above four times the reference, and the fastest, band 0 at ff over N = 12, is 2.9 times (fits made by `make fits`). `pd` clears it, since the ring stops. A reference that stops in the four cycles of `div_rst` at the start of preset stops fb with it, so that stop raises no flag: the controller waits in preset with `hold` and `preset` high. While the flag is set, `lock` is forced low, the gate closes and `hold` rises; in search the trial restarts and its count is taken only if the flag has not risen by the cycle after the count ends, since the flag reaches the reference domain two edges after the reference returns.

The `logic` bench closes the controller's RTL in Icarus Verilog around the edge-by-edge model, cycle by cycle through cocotb, and runs its 43 scenarios around each of the three committed fits that `make fits` made at tt, ss and ff, so `logic_scenarios` counts 129 runs and `logic_failures` the failures over all of them. The scenarios are the cold start at each N; fb with a duty cycle of 40 and 60 % and with a skew of ±500 ps; the reference stopped in run, bias, preset, fail and at eight points of the search; a reset during the search; a search that cannot succeed, near 0.96 and 0.6 of the target; an acquisition that times out twice; nsel, band, override and restart written in search, acquire and run; a steady frequency error after lock; refused nsel = 3 writes; enable cleared in run; the calibration at each N, whose code must be one that the model's twin (`model/calibration.py`) gives for the count read; a ring gain of 0.15 and 4 times the fit's, which clamp the code at 31 and 0 and set the flag; the reference stopped at four points of the calibration; and the divider's restart into acquire at N = 12 and 16, whose first fb edge must come within one ring period and the divider's delay after the release, with no loss of reference and no lock within four windows of the edge into acquire. Rules checked at every reference edge in every scenario fail, among others, `clk_en` high without lock, a band or nsel change with the gate open or with `hold` low, and a flag with lock or `clk_en` high. Each fit names the sources it was made from, and a test fails when one is stale. The bench also runs the Icarus reset test, which counts unknown output bits after reset.

The controller goes through the kit's stock OpenROAD flow on sky130hd by one script, `flow/run.sh`, with its configuration in `flow/config.mk` and its constraints in `flow/aurtx_ctrl.sdc`. The RTL is read through slang. ref_clk is timed at 20 ns and fb_clk at 5.6 ns, the ring's fastest band 0 at ff (2132 MHz with vctrl at the supply, `vco` bench) over the smallest N. In lock fb_clk runs at 50 MHz with its rising edge on that of ref_clk, so a second clock on the fb_clk port times every crossing launched on a falling edge as a half-cycle path against ref_clk, while the fastest fb_clk is asynchronous to ref_clk. The `flow` bench runs the flow and times the routed netlist with its extracted parasitics at the slow corner (ss, 1.60 V, −40 C, the slowest hd Liberty at a supply below 1.71 V) and the fast corner (ff, 1.95 V, −40 C), each loaded alone, with a 5 % derate.

## Drawn cell

The detector, the pump and the pump's off-side buffer are one drawn cell, `pfdcp` (`blocks/pfdcp.spice`), which the analog top places in their stead. `layout/pfdcp.py` draws it with `klayout.db`, taking each device's size and nets from the schematic. It is 225.4 by 122.3 um, 27,570 um² (DRC and LVS of `signoff run signoff/pfdcp.toml` in the CI run of c78f8ca, which ended in SIGNOFF PASS), in five strips of an n row and a p row around a routing channel, every other strip mirrored so that neighbours share a rail. The pump's current sources are interleaved in two rows inside guard rings, with vss tracks between their gate lines and the switched nodes. The detector's ref and fb halves are mirrored about their shared vss rail, with the AND and its dummy face to face, and the off-side buffer and its two MIM capacitors sit beside the steering switches. Every bench that includes the cell (`pfd`, `pump`, `pfdcp`, `model`, `loop`, `gate`) simulates its extracted netlist, with capacitance only.

![Layout of the pfdcp cell](doc/pfdcp_layout.png)

The picture is made from the built GDS by `layout/picture.py` (`make layout-picture`).

The first drawing of the cell slowed the detector, whose devices were sized without its wiring: its coincident pulses at zero error widened from 226 to 232 ps on the schematic to 587 to 594 ps on the extracted cell at tt. The detector was redrawn for its wiring, and again for the kink of its transfer at ff and 125 C, with a wider q set stack, output drivers twice as wide and a wider fb clock driver. Every row of the cell is met at tt, ss and ff (the block rows above), and the rows at the crossings stand on the pending list with their figures. The design notes give the drawings.

## Sign-off

The project is judged by `signoff`, a sign-off command that this machine has and that the project needs (`signoff help`). `signoff run signoff/aurtx.toml` runs every bench at tt (1.8 V, 27 C), ss (1.71 V, 125 C, R and C high) and ff (1.89 V, −40 C, R and C low), with 20 fixed-seed mismatch samples for the pump's offset and the model bench's characterisation and margin analysis (`margin`) again at ff, 1.89 V and 125 C, where the detector is fastest against its outputs, and holds each figure to the specification's limits, which are copied unchanged into `signoff/aurtx.limits.toml`, and to the project's own block rows in `signoff/aurtx.toml`. It also plants each fault of `tests/faults/` in a copy of the project and requires the row it names to fail. `signoff/pfdcp.toml` judges the drawn detector-and-pump cell alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match by Magic and Netgen, and its transfer rows on the extracted netlist. It also plants the layout fault of `tests/faults/`. Only a last line of SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN at best, because every row that is not met, and every bench, cell and planted fault not built yet, stands in `signoff/pending` with its reason.

Each block's shortest bench was also run outside the sign-off at the crossings of the specification's ranges: ss at 1.71 V and −40 C, ff at 1.71 V and 125 C, and ss and ff with the kit's resistor and capacitor corners the other way round. `make crossings` runs them and writes every figure, failures included, into `doc/crossings.rst`. Two blocks were mended there, and each case is now a project row: the pump buffer's offset at 1.3 V at ff, 1.71 V and 125 C (`buffer_offset_high_hot_low`), and the I_fix settling at ss and −40 C (`ifix_settling_cold`). The crossings page was made before the detector's kink was mended, and the pending items `detector_crossings` and `model_crossings` give the detector's and the calibrated loop's figures at the crossings since, from runs by hand. The datasheet, `doc/datasheet.rst`, takes its figures from the last whole sign-off run through `make datasheet`.

The loop is judged in the specification's two-run form. The settling run starts from the filter's preset in the band that the controller's search picks at that corner, with the detector, pump and filter on transistors and the ring and dividers as behavioural blocks fitted to their benches at that corner. Every other run has every block on transistors at a 10 ps step. Two held runs find the vctrl at which the ring runs at N times the reference, and two short closed runs the phase at which the error holds there. From that state the lock run reads ten reference cycles, with the count, the static phase and its spread, and the step run beside it moves the reference 600 ps later and reads twelve cycles, which the model repeats. The whole transistor run from preset is a make target outside CI.

## Use

Two commands set up a fresh machine and run the main job. Each first makes a Python virtual environment under `build/` with the packages pinned in `requirements.txt`:

| command | what it does |
|---|---|
| `make loop` | draws the pfdcp cell and runs the loop bench at tt, the lock from the filter's preset, and the lock and step on transistors, with its lock plot `doc/lock_tt.png` (about 25 minutes on eight cores, see Sign-off time) |
| `make test` | the tests of the measurement code and the model |

`make bench BENCH=vco CORNER=ss` runs any other bench at one corner.

| target | what it does |
|---|---|
| `make rtl` | lints the controller with Verilator and reads it with Yosys |
| `make flow` | takes the controller through the stock OpenROAD flow into `build/flow` and prints its slacks, route violations and power |
| `make layout` | draws the pfdcp cell into `build/gds/pfdcp.gds` |
| `make fits` | characterises the blocks, with the pfdcp cell extracted, at tt, ss and ff into the logic bench's fits `tests/cases/fit_tt.json`, `fit_ss.json` and `fit_ff.json`, each with a digest of the sources that it was made from (17 to 19 minutes side by side on eight cores beside other benches, in the run that made the committed fits) |
| `make layout-picture` | the same and its picture, `doc/pfdcp_layout.png` |
| `make plots` | the tuning curves at tt, `doc/tuning_tt.png` |
| `make phase-noise` | the model bench at tt and its phase noise by source, `doc/phase_noise.png` |
| `make step` | the loop bench at tt and the model's and the transistors' step responses, `doc/step_response.png` |
| `make loop-full CORNER=ff` | the whole transistor loop from preset, into `build/signoff/loop-full-CORNER` |
| `make loop-worst CORNER=ff` | the transistor step run at the worst pump point, into `build/signoff/loop-worst-CORNER` |
| `make crossings` | each block's shortest bench at the four crossings of supply, temperature and the kit's corners, into `build/crossings`, and the record `doc/crossings.rst` |
| `make datasheet` | the datasheet's figures, `doc/datasheet_figures.rst`, from the last whole sign-off run in `build/signoff` |
| `make signoff`, `make release` | the whole sign-off, and the same with the release bars |

The two long loop runs print only some of the loop rows, so `signoff sim` lists the others as not measured and make reports an error after the figures. `.ci/run` installs what it uses, runs `make layout`, starts `signoff run` on each configuration in `signoff/`, runs `make test` and `make rtl` beside them, prints `signoff/pending` and then each configuration's output.

ngspice, Icarus Verilog, Verilator, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, `signoff` and the SKY130 kit under `$PDK_ROOT` must be installed. The Python packages are numpy, scipy, numba, matplotlib, cocotb, pytest and klayout.

## Blocks

| block | file | ports |
|---|---|---|
| bias | `blocks/bias.spice` | `pd nbias pbias vdd vss` |
| iref | `blocks/iref.spice` | `pd nbias iunit ifix vdd vss` |
| ota | `blocks/ota.spice` | `inp inn out nbias vdd vss` |
| pfd | `blocks/pfd.spice` | `ref fb up upb dn dnb vdd vss` |
| cp | `blocks/cp.spice` | `up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss` |
| pfdcp | `blocks/pfdcp.spice` | `ref fb up upb dn dnb nsel0 nsel1 hold vctrl iunit nbias vdd vss` (up, upb, dn and dnb are pins for test only) |
| lpf | `blocks/lpf.spice` | `vctrl preset vdd vss` |
| vco | `blocks/vco.spice` | `vctrl band0 band1 band2 band3 ifix fast out vdd vss` |
| div2 | `blocks/div2.spice` | `in rst out vdd vss` |
| divm | `blocks/divm.spice` | `in nsel0 nsel1 rst fb vdd vss` |
| clkout | `blocks/clkout.spice` | `in clk_en rst clk_out vdd vss` |
| aurtx | `blocks/aurtx.spice` | `ref clk_out fb band0 band1 band2 band3 nsel0 nsel1 hold preset pd fast clk_en rst vdd vss` |

Logic inputs are active high. `nsel` is 0, 1 or 2 for N of 12, 14 or 16, and sets both the counter's modulus and the pump current (30, 35 or 40 uA from 5 uA units). Band 0 is the fastest band. `fast` bypasses the resistor of the I_fix filter while the controller is in its bias and preset states, so that the ring current has settled when the band search starts. The controller's `div_rst` drives the dividers' `rst`.

## Repository

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a file, with the reason for each device size beside it |
| `rtl/` | the controller, one module a file |
| `model/` | the edge-by-edge model, its fit and the loop analysis |
| `benches/` | the command benches that `signoff` runs, the logic and gate testbenches, the plots, and behavioural stand-ins of every block |
| `aurtx/` | measurement code and the ngspice runner |
| `tests/` | tests of the measurement code and the model; `tests/cases/` holds their input files and `tests/faults/` the planted faults |
| `layout/` | the drawing script of the pfdcp cell and the picture script |
| `flow/` | the controller's stock OpenROAD flow: its configuration, constraints and timing scripts |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, crossings record, design review table, design notes and plots |
