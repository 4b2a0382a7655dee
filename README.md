# Kakvec

Kakvec is a chopped, current-mode instrumentation amplifier hard macro on SKY130 (sky130A, 1.8 V devices). It is the lock-in front end of a gas and impedance readout chip. Two second-generation current conveyors (CCIIs) copy the input difference across R1 and mirror that current into R2, so the differential gain is R2/R1 (1, 12, 20 or 40). The cascodes of the output mirrors are gain-boosted by simple differential pairs whose offset is chopped away by S3 and S4. Each CCII's OTA hands its tail from its p pair to its n pair below the operating band, at a replica of the n pair's floor, so the trim's common mode is served by one pair at every corner. Switch matrices around the mirrors chop the signal at 20 kHz, so a sine passes through at its own frequency to a digital lock-in on the output. The same matrices can also demodulate in the amplifier (vector mode). A small logic block divides the 10 MHz bench clock into the switching clock and decodes the static gain and trim pins. A 5-bit trim of R2 in 0.25 % steps is set in production by the procedure in `trim/trim.tcl`. A real-number SystemVerilog model (`model/kakvec.sv`) carries the gain, bandwidth and lock-in demodulation for records too long for the transistors, with its parameters taken from block simulations at each corner. The datasheet is `doc/datasheet.md`.

```
 inp --[S_IN]-- yl -->(-)OTA_L--gl--+                      +--< R2 taps --> outp (1 pF)
 inn --[S_IN]-- yr -->(-)OTA_R--gr--+--> kakvec_core ------+--< R2 taps --> outn (1 pF)
       R1 sense taps sl, sr -->(+)  <---+   M1..M4, cascodes, |
                                            boosters, S1..S4, +--> cm --> CMFB --> vcmfb --> M4
                                            R1, R2, tap switches
 ibias --> BIAS --> bias currents for OTA, core, CMFB
 clk, rst_n, div, chop, quad --> kakvec_ctrl --> ck, ckin, sync --> CLKDRV --> switch phases
 gain[1:0], trim[4:0] ------> kakvec_ctrl --> gain select (4), trim tap select (32), static
```

## Pins

| pin | direction | function |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | logic supply, same range |
| inp, inn | in | differential input, 1 kOhm source a side, common mode 0.5 V to VDD - 0.5 V |
| outp, outn | out | differential output, 1 pF each, common mode VDD/2 |
| ibias | in | 5 uA bench current sourced into the pin |
| clk | in | 10 MHz bench clock |
| rst_n | in | asynchronous reset, active low |
| div[6:0] | in | static, k from 2 to 127 (0 and 1 act as 2), ck = clk / 4k |
| chop | in | static, 1 chops S_IN with ck |
| quad | in | static, 0 in-phase, 1 quadrature |
| gain[1:0] | in | static, 00 gain 1, 01 gain 12, 10 gain 20, 11 gain 40 |
| trim[4:0] | in | static, R2 output taps, about 0.25 % a code, 16 nominal |
| sync | out | high for the clk cycle in which ck_i rises; the clk edge that starts it is t = 0 of the phase |

div, quad and chop are taken at the counter's wrap. After reset the first clk edge is a wrap, so the first period already runs at the pins' k, and `sync` marks its start. The input phase is read at the clk edge on which `sync` rises, and everything after that edge counts as phase error.

## Results

Every figure below is from one whole `signoff run` of each configuration in a clean clone (the CI run of commit 7cea3c1), at tt, ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 85 C). The whole-macro configuration simulates the core from a reduced form of its Magic extraction (`make pex`: parallel fingers merged, couplings under 1 fF grounded except those to the chopper clocks), and the other blocks from their schematics. signoff's table calls this "on the schematic" because the other blocks are schematics. kakvec_core.toml judges Magic's own netlist. The worst corner is given. Rows that name a frequency run in lock-in mode (chop = 1, 20 kHz, digital correlation of the output over whole chop periods) unless the row says vector mode.

| row | limit | figure | bench | worst at | status |
|---|---|---|---|---|---|
| demodulated magnitude error, 250 kHz | within 1 dB | -0.274 dB | top_250k | ss_cold | met |
| demodulated phase error, 78.125 kHz | within 10 deg | -6.61 deg | top_78k | ss_cold | met |
| trimmed gain error, 10 samples, -20 C and 85 C, at 0.9 V input common mode | within 0.3 % | -0.206 % (60 values from -0.206 to +0.184 %) | trim | ss_cold, -20 C, sample 7 | met |
| untrimmed gain error (printed, the trimmed reading scaled by the static gain ratio of the two codes) | none | -1.91 to +1.05 % | trim | | |
| chopped offset, mean + 3 sigma, 30 samples | 100 uV | 22.3 uV | offset | tt | met |
| output change over input common mode | 1 % | 0.165 % | cm_sweep | ff_hot | met |
| input-referred noise at 10 kHz (estimate) | 80 nV/rtHz | 70.9 nV/rtHz | noise | ss_cold | met |
| analog supply current | 180 uA | 169.2 uA | supply | tt | met |
| magnitude error, 1.25 MHz (stretch) | within 3 dB | -5.16 dB | top_1m25 | ss_cold | missed |
| offset drift, 10 samples (stretch) | 1 uV/C | -0.057 uV/C | drift | tt | met |
| whole circuit at 78.125 kHz, tt | within 1 dB | -0.029 dB | top_78k | tt | met |
| whole circuit at 78.125 kHz, every corner | within 1 dB | -0.035 dB | top_78k | ss_cold | met |
| start-up after a 10 us ramp | 100 us | 3.3 us | startup | ss_cold | met |
| CCII loop phase margin, gains 1 to 40, the worse of the differential and common-mode loops | 45 deg | 51.8 deg | ccii_loop | ff_hot, gain 40 | met |
| CCII loops in phase, gains 1 to 40 (own row) | 45 deg | 51.8 deg | ccii_loop | ff_hot, gain 40 | met |
| CMFB loop phase margin | 45 deg | 63.8 deg | cmfb_loop | ff_hot | met |
| A_N booster phase margin | 45 deg | 72.9 deg | booster_loop | tt | met |
| A_P booster phase margin | 45 deg | 62.4 deg | booster_loop | ff_hot | met |
| output pole at gain 40 (own row) | 2 MHz | 1.28 MHz | output_pole | ss_cold | missed |
| vector mode, magnitude error at 78.125 kHz (own row) | within 1 dB | 0.207 dB | vector_78k | ss_cold | met |
| vector mode, phase error at 78.125 kHz (own row) | within 10 deg | -2.67 deg | vector_78k | ss_cold | met |
| vector mode, magnitude error at 1.25 MHz (own row, stretch) | within 3 dB | -0.40 dB | vector_1m25 | ss_cold | met |
| real-number model against the transistors, in-phase output at 78.125 kHz | within 1 % | +0.25 % (-0.005 to +0.25 %) | model | tt | met |
| model's magnitude error at 250 kHz (own row) | within 1 dB | -0.29 dB | model | ss_cold | met |
| model's phase error at 78.125 kHz (own row) | within 10 deg | -6.53 deg | model | ss_cold | met |
| model's magnitude error at 1.25 MHz (own row, stretch) | within 3 dB | -5.55 dB | model | ss_cold | missed |
| logic testbench against its cycle model | 0 failures | 0 | logic | | met |
| unknown outputs after reset (Icarus) | 0 | 0 | logic | | met |
| route violations, stock OpenROAD flow on sky130hd | 0 | 0 | flow | | met |
| setup slack with a 5 % derate | 0 ns or more | 56.871 ns slow, 59.164 ns fast | flow | slow | met |
| hold slack with a 5 % derate | 0 ns or more | 0.203 ns slow, 0.114 ns fast | flow | fast | met |
| core alone, smaller booster margin (`signoff/kakvec_core.toml`, Magic's extraction) | 45 deg | 62.2 deg | core_booster | ff_hot | met |
| core alone, DRC (KLayout and Magic) and LVS | zero errors, match | zero errors, match | drc, lvs | | met, SIGNOFF PASS |

The noise figure is an estimate from `.noise` of the circuit with its switches held, because ngspice has no periodic noise analysis and its devices are silent in a transient. Every whole-macro figure counts only because its bench counted the clk cycles of every ck period in its windows and found no rejected-step message in its log. The model bench runs the transistors with the chop clock from a source on the model's edges, so it has no logic whose timing it must check. Four planted faults are caught: a CMFB pair with its inputs swapped (the CMFB loop bench at tt prints -180 degrees), a channel track pitch equal to the track width in the layout script (LVS), Miller capacitors drawn 110 um long instead of 11 um (the model bench at tt takes f0 of 0.36 MHz from the block simulation, and the model's magnitude error at 250 kHz reads -1.92 dB, in a signoff sim of a patched copy), and an equality compare at the logic's counter wrap (152 failures in the logic bench of a patched copy). That CI run took 59.4 minutes of wall time and 318 CPU-minutes on 8 cores, against the specification's 30 minutes and our own 90 CPU-minutes (pending row `ci_time`). The earlier CI runs of 0be2acd and 37a4fe0 took 27.3 and 22.8 minutes and 150 and 119 CPU-minutes, and the model and trim benches of f315315 run no faster than today's on this machine (design failures, CI time). The M1 to M2 copy mismatch, which the trim removes, is measured outside CI by `make copy-sigma` (1.14 to 1.33 % a side, run before the OTA change). The X follower error against input common mode, supply and temperature is printed by `make follower`, outside CI, and its tables are in the design notes. Over ten samples the gain change across the input range reaches 1.07 % at ss_cold on one sample (signoff sim of cm_sweep on the reduced extraction), which stands in the pending list as `cm_sweep_mismatch`. The locked cm_sweep row, with no mismatch, is met. The datasheet (`doc/datasheet.md`) takes its characteristics table from the same run.

## Running it

The project needs ngspice 45 with its XSPICE code models and `ivlng.vpi` (d_cosim), Yosys with `read_slang`, Icarus Verilog 13, Magic 8.3 for the core layout (with Netgen and KLayout, which `signoff` calls for LVS and DRC), OpenROAD with OpenROAD-flow-scripts (sky130hd platform) and OpenSTA for the logic's flow, Tcl 8.6, Python 3, the sky130A PDK under `PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make demo` | builds the logic and runs the whole macro in lock-in mode at 78.125 kHz at tt, printing I, Q, magnitude and phase |
| `make layout` | draws the core in Magic from `layout/kakvec_core.tcl` and writes its cells and GDS under `build/layout` |
| `make pex` | extracts the core with `signoff extract` and writes the reduced netlist that the whole-macro benches simulate, `build/pex/kakvec_core.spice` |
| `make copy-sigma` | runs the M1 to M2 copy at 30 fixed seeds a corner on the schematic core and prints the sigma of each side |
| `make follower` | runs the X follower error against input common mode at three supplies and temperatures, with no mismatch at every corner and over ten samples at tt, and prints its tables (`FOLLOWER_SAMPLE_CORNERS` adds corners) |
| `make layout-png` | redraws `doc/kakvec_core_layout.png` from that GDS with KLayout (needs `PYTHON_EXE`) |
| `make test` | builds the logic, the layout and the reduced extraction, runs the tcltest cases in `tests/` (follower table, trim procedure, lock-in measurement, loop modes, flow reports, model, datasheet table) and then `signoff run` on each configuration in `signoff/` (the CI test command) |
| `make sweep` | runs the model's lock-in magnitude and phase from 10 kHz to 2 MHz at each corner, its parameters from block simulations of the reduced extraction, into `build/sweep/CORNER.txt` (failed frequencies stay in the table and fail the target) |
| `make trim-codes` | the static gain at every trim code at each corner (`benches/trim_codes.sp`, reduced extraction) |
| `make plots` | redraws the datasheet's lock-in and trim plots (needs `make sweep` and a signoff run; installs matplotlib from PyPI into a venv under `build/`) |
| `make datasheet-table DATASHEET_RUN="..."` | rewrites the datasheet's characteristics table from signoff's `spec/table.md` and `spec/values.csv` of a run |
| `make thresholds` | the one-device threshold table of the design notes |

`.ci/run` installs the Debian packages it uses and runs `make test`. It takes OpenROAD-flow-scripts from `FLOW_HOME`, or from `/opt/orfs/flow` where that is unset. `make demo` prints `i_mv`, `q_mv`, `mag_mv` and `phase_deg` for a 10 mV, 30 degree input (ideal magnitude 400 mV), with the errors against them.

A tester runs the trim as `tclsh trim/trim.tcl readings.txt`, where the file holds the two chopped readings at code 16 as lines of `vin vout` in volts. It prints the code to set, the measured gain and the code needed before clamping, or an error for a garbled reading.

The block benches `ota.sp`, `bias.sp`, `cmfb.sp`, `core.sp`, `chop.sp`, `clkdrv.sp` and `ctrl_cosim.sp` are run by hand with a header that loads the models at a corner; `ctrl_cosim.sp` builds its own Icarus model.

## Files

| folder | contents |
|---|---|
| `ip/` | hand-written SPICE, one block a file; `kakvec_amp` is the analog top |
| `layout/` | the core's Magic script, one file for each of its three parts, and the picture's renderer |
| `tests/faults/` | planted faults, each a patch that a `[[fault]]` entry applies to a copy |
| `rtl/` | `kakvec_ctrl` and its wrapper for d_cosim (one input vector, two output vectors) |
| `model/` | the real-number model |
| `benches/` | ngspice decks, one for each row and one for each block, the trim search, the model bench, and the logic testbenches (`benches/logic/`) |
| `flow/` | the OpenROAD flow script of kakvec_ctrl, its configuration and constraints |
| `tests/` | tcltest files, their inputs in `tests/cases/`, the model's testbench in `tests/model/` |
| `trim/` | the tester's trim procedure |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet and its generator and plots, design notes, design review, design failures |
