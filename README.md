# Kakvec

Kakvec is a chopped, current-mode instrumentation amplifier hard macro on SKY130 (sky130A, 1.8 V devices). It is the lock-in front end of a gas and impedance readout chip. Two second-generation current conveyors (CCIIs) copy the input difference across R1 and mirror that current into R2, so the differential gain is R2/R1 (1, 12, 20 or 40). The cascodes of the output mirrors are gain-boosted by simple differential pairs whose offset is chopped away by S3 and S4. Switch matrices around the mirrors make the macro a chopper amplifier for DC inputs or a square-wave demodulator for lock-in work. A small logic block divides the 10 MHz bench clock into the switching clock and decodes the static gain and trim pins. A 5-bit trim of R2 in 0.25 % steps is set in production by the procedure in `trim/trim.tcl`.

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

## Results

RESULTS_TABLE

## Running it

The project needs ngspice 45 with its XSPICE code models and `ivlng.vpi` (d_cosim), Icarus Verilog 13, Tcl 8.6, the sky130A PDK under `PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make demo` | builds the logic and runs the whole macro demodulating at 78.125 kHz at tt, printing I, Q, magnitude and phase |
| `make test` | builds everything and runs `signoff run` on each configuration in `signoff/` (the CI test command) |
| `make thresholds` | the one-device threshold table of the design notes |

`.ci/run` installs the Debian packages it uses and runs `make test`.

## Files

| folder | contents |
|---|---|
| `ip/` | hand-written SPICE, one block a file; `kakvec_amp` is the analog top |
| `rtl/` | `kakvec_ctrl` and its single-vector wrapper for d_cosim |
| `benches/` | ngspice decks, one for each row, and the trim search |
| `trim/` | the tester's trim procedure |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, design review, design failures |
