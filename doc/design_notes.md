# Kakvec design notes

## Device thresholds

We measured the threshold of each device flavour with a one-device operating point before sizing (W = 4 um, L = 1 um, |Vgs| = |Vds| = 0.6 V, source at its rail, BSIM `vth` read back). The last three rows put the source at 0.8 V with the body at ground, which is where the booster and CMFB pairs sit. The table is what findings 2 and 3 of the design review rest on.

| flavour | tt, 27 C | ss, -20 C | ff, 85 C |
|---|---|---|---|
| nfet_01v8 | 0.594 V | 0.652 V | 0.527 V |
| nfet_01v8_lvt | 0.485 V | 0.547 V | 0.412 V |
| nfet_g5v0d10v5 | 0.812 V | 0.904 V | 0.706 V |
| pfet_01v8 | -1.014 V | -1.098 V | -0.913 V |
| pfet_01v8_lvt | -0.442 V | -0.631 V | -0.231 V |
| pfet_01v8_hvt | -1.079 V | -1.177 V | -0.964 V |
| pfet_g5v0d10v5 | -0.966 V | -1.108 V | -0.801 V |
| nfet_01v8, Vsb = 0.8 V | 0.760 V | 0.814 V | 0.697 V |
| nfet_01v8_lvt, Vsb = 0.8 V | 0.619 V | 0.679 V | 0.551 V |
| nfet_g5v0d10v5, Vsb = 0.8 V | 1.066 V | 1.157 V | 0.963 V |

The run is `make thresholds` (deck `benches/thresholds.sp`).

## Blocks as built

Every block is hand-written SPICE in `ip/`, one block a file. `kakvec_amp` wires the blocks. The core is drawn and extracted, and only the chopper and OTA input nets keep estimated wire loads (10 to 15 fF a net).

| block | what it is |
|---|---|
| kakvec_ota | folded cascode, lvt pairs in weak inversion, tail switched to the n pair at a replica of its floor (0.57 to 0.59 V), regulated n and p cascodes |
| kakvec_bias | weak-inversion beta multiplier (K = 8) for the OTA currents, started by a trickle from ibias, plain mirrors for the rest |
| kakvec_cmfb | five-transistor amplifier with an lvt pair, VDD/2 from a 600 kOhm divider, output into a diode-connected nfet |
| kakvec_core | M1 to M4 with cascodes and their bias copies, A_N and A_P boosters swapped by S3 and S4, S1 and S2, the R1 and R2 arrays with their force, sense and tap switches, the gain-select inverters, dummy units (drawn) |
| kakvec_comp | Miller Rc and Cc, the switched gain-1 and gain-12 capacitor, Rz and Cz, the R1 centre network, its own select inverters (schematic) |
| kakvec_chop | S_IN, four lvt pass gates |
| kakvec_clkdrv | make-before-break and break-before-make phases from two opposite RC delays sensed by lvt inverters |

The core is built from small subcircuits: the resistor unit and strings of 3 to 10 units, four pass-gate sizes, a tap cell with its own select inverter, the booster swap (S3 or S4 for one booster) and the two boosters. It departs from the architecture in these places:
- Every resistor is one unit of the kit's fixed-width res_high_po_2p85, 2.8 um long (448 Ohm), the device its layout generator draws. R1 is 6 units at gain 40 and R2 121 units a side at code 16, so R_out is about 60 kOhm and the output pole near 2.1 MHz with 1.24 pF.
- M1 and M2 are 30/1.4 on seven units of source degeneration each. Degeneration cuts the copy pair's mismatch, which the trim removes, and its drift with temperature. W/L 21 keeps the M1 gate near 1.48 V at ff_hot (ccii_loop, CI run of d7413bb), where the OTA output stage needs its p cascodes boosted (see OTA input crossover).
- A_N regulates each M22 source at the M11 source of the side whose M2 it serves, rather than at a fixed vrefn, so M2's drain follows M1's. A_P senses through a pfet_01v8_lvt follower into an nfet_01v8_lvt pair. Every nfet body is at vssa.
- The CMFB diode mirrors into M4b at a quarter of its size, so the CMFB steers about 0.9 uA a side.
- The Miller network is split: 0.25 pF with 140 kOhm always in, 3.9 pF with 19 kOhm switched in at gains 1 and 12, and a common-mode-only 58 pF with 0.5 kOhm on the centre of the R1 string. Above gain 1 Cz hangs on an always-off device, so it never loads the gate node.
- R1 couples the two CCII loops into a differential loop, which sees R1/2 at each X node, and a common-mode loop, which sees R1/2 + 2 Rcm + 2/(s Ccm). ccii_loop breaks both gates and drives them in antiphase and in phase, and the locked CCII row takes the worse of the two margins. The common-mode capacitor is two 29 pF MIM layers stacked in the 14,400 um2 that one layer took, so that the two parts of that impedance are equal at 2.3 MHz at gain 40 and 1.5 MHz at gain 20, below the common-mode crossover (3.6 to 5.7 MHz at those gains). Over the four gains and three corners the common-mode margin is 51.8 to 99.8 degrees, least at ff_hot and gain 40, and the differential margin 79.5 to 100.0 degrees (CI run of 7cea3c1).
- R2 has 115 units from cm to the trim section a side, which puts the typical part near code 15 (ten samples at tt need codes 12 to 23).

## OTA input crossover

Each OTA hands its tail from the p pair to the n pair below the operating band, so the trim's common mode (0.9 V) is served by the n pair alone at every corner. Near the handoff the OTA's offset is a blend of the two pairs' offsets, and its slope against the common mode is a gain error of the X follower that chopping cannot remove. The switch reference is an lvt diode at the n pair's density (Xmnr) on a resistor (Xrr) that carries a copy of the OTA's PTAT bias current. The resistor drop rises with temperature as the diode falls, and the ratio to the bias resistor cancels the resistor corner, so the n tail keeps 63 to 71 mV over vdsat with the input at vref at every corner.

| corner | vref | n tail over vdsat, input at vref | p pair's share at 0.9 V | OTA gain | phase margin | gm spread |
|---|---|---|---|---|---|---|
| ss_cold | 0.593 V | 63 mV | 0.09 % | 102.5 dB | 68.8 deg | 8.7 % |
| tt | 0.580 V | 69 mV | 0.17 % | 109.3 dB | 65.6 deg | 6.0 % |
| ff_hot | 0.568 V | 71 mV | 0.35 % | 101.1 dB | 58.2 deg | 5.7 % |

These are from `benches/ota.sp` with the kit's corner files (hand runs). With the switch forced low (hand runs of the OTA and its bias alone, kit corner files), the n tail reaches vdsat with the whole tail current at an input of 0.56 V at ss_cold, tt, ff_hot, ss at 85 C and ff at -20 C, which is the lower edge of the window. The upper edge is set by the p pair's share at 0.9 V. With vref 35 mV higher the worst sample drifted by 0.023 % at tt (design failures, OTA input crossover).

The M1 gate sits only 0.50 V below vdda at ff, 85 C (operating point of the whole macro, schematic). There the OTA's unboosted p cascode had 0.215 V and the OTA's gain in the circuit fell to 3,900 (signoff sim of a copy of the follower deck that also prints the gate swing, ff_hot at 85 C), which the gate's nine-fold swing against Y turned into a follower error of -0.24 %. The p cascodes are now lvt devices regulated by one-transistor lvt boosters (Xmqb), whose Vsg moves with the M1 gate over the corners. The replica cascode bias is gone.

### Follower sweep

`make follower` runs `benches/follower.sp` (static differential gain of the sense taps against Y at 15 mV in, gain 40, code 16, clocks held, schematic) at 1.62, 1.8 and 1.98 V and at -20, 27 and 85 C, with no mismatch at every corner and over ten fixed-seed samples at tt, and prints `benches/follower_table.tcl`'s tables. Each sample's drift is taken against its own reading at 27 C and 1.8 V. The before column is the same deck and sweep run by signoff sim on the previous OTA netlist (switch at a VDD/2 divider, replica-biased p cascodes).

| tt, ten samples | before | after |
|---|---|---|
| follower error at 0.9 V, 27 C, 1.8 V | -0.467 to +0.654 % | -0.039 to +0.019 % |
| largest drift at 0.9 V over the nine conditions | 0.408 % (-20 C, 1.62 V) | 0.011 % (85 C, 1.98 V) |
| largest drift at 1.62 V, 27 C | 0.362 % | 0.004 % |
| largest drift at 85 C, 1.98 V | 0.213 % | 0.011 % |
| error peak over the input range, 27 C, 1.8 V | -0.467 to +0.654 % at 0.9 V | -1.192 to +0.810 % at 0.6 V |

With no mismatch, the largest drift at 0.9 V over the nine conditions is 0.0017 % at tt, 0.0010 % at ss_cold and 0.0092 % at ff_hot (ff, 85 C, 1.98 V). Before the change ff read -0.107 % there (the same deck and sweep on the previous netlist).

The error peak has moved below the band and grown. We have not isolated why it grew (a sharper handoff at the lower switch point is our guess), and the samples of the two netlists are not the same devices. It is the pairs' offset difference times the handoff's slope, and it is what the gain change across the input range sees with mismatch. The chopped cm_sweep bench over ten samples (signoff sim, reduced extraction) reads 0.27 to 1.07 % at ss_cold and 0.15 to 0.94 % at ff_hot, against 0.09 and 0.16 % with no mismatch (CI run of 7cea3c1). These samples are not the devices of the OTA runs above either, because a device added to the common-mode network moves the kit's draws (design failures, CCII common-mode margin). One sample at ss_cold is over the 1 % of the row, which is the pending row cm_sweep_mismatch.

### Drift from the trim point

The trim bench prints `drift_pct`, the chopped gain at the default code at the row's conditions against its reading at 27 C and 1.8 V. With no mismatch (signoff sim of the trim bench, reduced extraction):

| corner | -20 C | 85 C |
|---|---|---|
| tt | +0.031 % | -0.027 % |
| ss_cold | +0.029 % | -0.028 % |
| ff_hot | +0.064 % | -0.010 % |

In the CI run of the drawn core the same averages over ten samples were +0.03 and -0.02 % at tt, -0.03 and -0.07 % at ss_cold and +0.04 and -0.18 % at ff_hot. The ff_hot, 85 C end was the follower's static error, and with it gone no corner moves by more than 0.064 %. The chop-edge loss 4 f_chop (tau0 - tauz) is still in these figures, since tau0 - tauz stays near 100 ns against the 40 ns we aim at (pending row ccii_f0), but it no longer sets the row.

## Targets of our own

The specification binds the rows in `signoff/kakvec.limits.toml`. We hold the design to a few targets of our own as well, each because a binding row or the CI limit depends on it.

| target | value | reason |
|---|---|---|
| output pole at gain 40 (row output_pole) | 2 MHz or more | keeps the 250 kHz magnitude within 0.5 dB and the 78.125 kHz phase within 6 degrees at every corner, and gives the 1.25 MHz stretch row a chance |
| CCII f0 at gain 40 | 4 MHz or more, with tau0 - tauz under 40 ns | the chop-edge loss 4 f_chop (tau0 - tauz) must move by under 0.05 % over temperature inside the trimmed-gain budget |
| OTA output at the M1 gate level | 100 mV over vdsat on every output-branch device, 80 dB of OTA gain, every corner | keeps the loop-gain share of the trimmed-gain budget at 0.02 % |
| X follower error at 0.9 V | within 0.02 % of its 27 C, 1.8 V value over supply and temperature, every sample | the follower share of the trimmed-gain budget |
| CCII common-mode loop (row ccii_cm_phase_margin) | 45 degrees or more at gains 1, 12, 20 and 40, every corner | the two CCII loops are coupled through R1 and its centre network, and the in-phase loop is printed on its own beside the locked row |
| whole signoff run | 90 CPU-minutes, no transient over 60,000 time points | a 2-core machine must finish CI inside its 120-minute limit; the specification aims CI at 30 minutes |

## Layout

`make layout` runs `layout/kakvec_core.tcl` in Magic and writes the core's cells and GDS under `build/layout`. The script draws three part cells from the kit's device generators, one file each, stacks them and joins them through two wiring channels. Each net of a channel has its own metal3 track. Pins of the part below rise on metal4 from a stacked via and pins of the part above drop on metal2, so the two sides never meet on one layer.

| part | file | holds | size |
|---|---|---|---|
| kakvec_core_res | layout/res.tcl | R1, R2 and trim strings, degeneration, dummies, 64 tap cells, force and sense switches, select inverters | 228 x 147 um |
| kakvec_core_mos | layout/mos.tcl | bias inputs and copies, Rtop, M1 and M2, X and output branches, S1, S2 | 240 x 140 um |
| kakvec_core_boost | layout/boost.tcl | A_N and A_P boosters with their MIM capacitors, S3 and S4 | 177 x 46 um |

The whole core is 90,734 um2. The matching is as follows.
- R1 and R2 of the two sides alternate ABBA along eight rows, with a dummy unit tied to vssa at each end of every row. Adjacent units are joined by metal1 bridges across their heads.
- The four degeneration strings are interleaved ABCD DCBA in one row.
- M1 and M2 of both sides are 24 fingers of 5/1.4 in the order ABCDDCBA three times, with a dummy finger at each end.
- M3, M4a and Mnb are 76 fingers of 4/16 in a seven-row bank, in quads of a finger and its point reflection about the bank centre. The middle row is shifted by half a finger and holds the odd fingers of M4a, so all five centroids lie on the bank centre (within 1 nm, from the finger positions the script places). The bank replaces the one row of the architecture, because 76 fingers of L = 16 would be about 1.3 mm long.
- The cascodes, S1 and S2 are mirrored about the centre line, and the boosters and swap cells too, with their pairs ABBA.
- Force and sense lines reach each R1 tap apart, so the force current drops nothing on the sense path.
- The l and r trim tap strings share two tap rows. Units 0 to 17 of each string lie in its own row and the rest in the other, column for column, so the two whole strings have one centroid in x and lie 0.69 um apart in y. The part of a string up to a given tap is not centred: at code 16 the l and r parts are still about 19 um apart in y. The row change adds roughly 20 to 25 Ohm between units 17 and 18 of each side (an estimate from the via count), so the step between codes 13 and 14 is about 5 % larger than the others.

The layout cell's picture is `doc/kakvec_core_layout.png`, written by `make layout-png` (layout/render.py, KLayout).

## Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, with the kit's corner files in a header like the one signoff writes (hand runs, schematic, with the OTA as the input crossover section describes it). The other blocks' benches hold no OTA. The core's is `benches/core.sp` with the compensation leaf and both OTAs, at gain 40 and code 16. Only kakvec_clkdrv takes logic levels, so only it was run with vccd apart from vdda, at tt and 27 C with typical passives.

| block | figure | budget | ss 85 C 1.62 V, passives high | ff -20 C 1.98 V, passives low | ss -20 C 1.62 V, passives low | ff 85 C 1.98 V, passives high | vccd 1.62 / vdda 1.98 | vccd 1.98 / vdda 1.62 | ff 85 C 1.62 V, low | ss -20 C 1.98 V, high |
|---|---|---|---|---|---|---|---|---|---|---|
| kakvec_ota | least DC gain over three input common modes | 80 dB | 108.3 | 108.9 | 82.7 | 102.2 | | | 101.3 | 110.0 |
| kakvec_ota | gm spread over the input range | 20 % | 9.1 % | 6.4 % | 8.8 % | 6.2 % | | | 5.4 % | 8.7 % |
| kakvec_ota | pair overlap | 100 mV | 217 | 147 | 186 | 196 | | | 186 | 196 |
| kakvec_bias | OTA current | | 4.77 uA | 5.58 uA | 4.95 uA | 5.16 uA | | | 6.14 uA | 4.29 uA |
| kakvec_cmfb | transconductance at VDD/2 | | 78 uS | 98 uS | 92 uS | 81 uS | | | 79 uS | 97 uS |
| kakvec_core | DC gain, both chop states | 40.36 at tt | 40.374 | 40.348 | 40.374 | 40.354 | | | 40.371 | 40.352 |
| kakvec_core | core supply current | | 84.0 uA | 84.3 uA | 84.1 uA | 84.5 uA | | | 84.2 uA | 84.3 uA |
| kakvec_core | output common mode | | 0.810 V | 0.979 V | 0.811 V | 0.977 V | | | 0.803 V | 0.985 V |
| kakvec_chop | largest Ron | 2 kOhm | 1.11 | 0.39 | 1.75 | 0.44 | | | 0.67 | 0.63 |
| kakvec_clkdrv | S1 to S4 overlap | 2 to 5 ns | 4.36 to 4.55 | 2.41 to 2.52 | 2.88 to 3.07 | 4.04 to 4.14 | 3.11 to 3.24 | 3.40 to 3.55 | 2.78 to 2.93 | 3.73 to 3.85 |
| kakvec_clkdrv | S_IN gap | 2 to 5 ns | 4.29 to 4.55 | 2.38 to 2.49 | 2.85 to 3.17 | 3.98 to 4.07 | 3.07 to 3.20 | 3.33 to 3.58 | 2.72 to 2.90 | 3.70 to 3.85 |

Every block works at every crossing and meets its budget. The core's DC gain moves by 0.07 % across them, and its straight and crossed gains agree within 1e-5. The least OTA gain, 82.7 dB at ss, -20 C, 1.62 V with low passives, is at 0.5 V input common mode, where the n cascode of the output branch sits 12 mV into triode. At ss, 85 C and at both ff, 85 C columns the overlap begins at the first point of the sweep (0.5 V), so those figures are lower bounds. The OTA's offset search needs a fourth, 2 nV step at these gains: with three steps it missed the output level by 1.6 mV at ff, -20 C, 1.98 V and printed 0 dB. The full-swing headroom of the core at ss, 85 C, 1.62 V is the one case it misses, listed in the pending rows.

## Real-number model

`model/kakvec.sv` models the macro at gain 40 in Icarus at a fixed 5 ns step. The differential output is

vd = G(code) P(s) c(t) H(s) [c_in(t) vin]

with H = (1 + s tauz) / (1 + s tau0) the CCII current transfer, P = 1 / (1 + s R_out C_out) the output pole, c(t) the output chopper (+1 while ck is high, -1 while it is low), c_in = c in lock-in mode and 1 in vector mode, and G(code) = G16 (1 + step (code - 16)) the R2 taps. ck follows the counter of kakvec_ctrl on the 10 MHz grid, so every chop edge falls on a step boundary. Each one-pole section is updated exactly for an input linear over the step. The lead-lag is tauz/tau0 of its input plus the rest through one pole. The lock-in takes I = (2/T) integral(vd sin psi) and Q = (2/T) integral(vd cos psi) over whole chop periods after one period of settling, with psi the input's phase, and the window must hold whole signal periods. The chop-edge loss 4 f_chop (tau0 - tauz) comes out of H and c(t) without a term of its own.

The model bench (`benches/model.tcl`, row model_agreement) takes the parameters at its corner from block simulations of the same netlist:

| parameter | simulation |
|---|---|
| G16 | DC gain at code 16 from +-15 mV, each chop state held in turn, the two states averaged |
| step | DC gain at codes 0 and 31 the same way, (G31 - G0) / (31 G16) |
| tau0, tauz | `benches/ccii_loop.tcl` at gain 40: f0 of the X follower and tau0 - tauz of the whole transfer at 10 kHz |
| R_out, C_out | differential output impedance a side in the crossed state at code 16, its low-frequency value and its -3 dB point |

It then runs the model at 78.125 kHz (32 chop periods), 250 kHz and 1.25 MHz (2 each), and the transistors in lock-in mode at 78.125 kHz with the chop clock from a source whose edges are the model's. It prints the in-phase output of both against the input's phase and their difference (`inphase_err_pct`), and the model's own magnitude and phase errors, which rows of our own judge. The figures below are from the CI run of 7cea3c1. Run alone at tt, the bench took 400 s on this machine (design failures, CI time).

| corner | G16 | tau0 | tauz | R_out | C_out | model I | transistors I | difference |
|---|---|---|---|---|---|---|---|---|
| tt | 40.383 | 105.8 ns | 4.3 ns | 61.3 kOhm | 1.674 pF | 397.53 mV | 396.52 mV | +0.25 % |
| ss_cold | 40.417 | 118.7 ns | 9.3 ns | 77.9 kOhm | 1.595 pF | 396.64 mV | 396.66 mV | -0.005 % |
| ff_hot | 40.377 | 100.7 ns | 3.3 ns | 53.3 kOhm | 1.656 pF | 398.12 mV | 397.28 mV | +0.21 % |

The step is 0.2479 % at every corner, since it is a ratio of one resistor unit. The model leaves out the second output pole near 2 MHz, the booster doublet, charge injection and chop residue, the source impedance, noise and offset, and the gains other than 40. Against the transistor rows of the same run it reads 0.006 to 0.020 dB lower at 250 kHz, 0.06 to 0.08 degrees less phase lag at 78.125 kHz, and 0.20 to 0.39 dB lower at 1.25 MHz. We have not traced the difference at 1.25 MHz.

`make sweep` runs the model alone from 10 kHz to 2 MHz at each corner, its parameters taken the same way (bench `model_sweep`, a mode of the same script), and writes `build/sweep/CORNER.txt`. A frequency whose model run fails stays in the table as a failed row, and the target then fails. The datasheet's lock-in plot is drawn from these tables.

The model's correlation, one-pole update and parameter file reading have tcltest cases in `tests/model.test` (a sine of known amplitude and phase, a step and a ramp through one pole, a flat path at gain 20, an output pole at the signal frequency, vector mode in phase and in quadrature, a window of part of a signal period, and ten parameter files that must fail), and so do the bench's fits.

## Logic bench and flow

`benches/logic.tcl` (bench `logic`) compiles `rtl/kakvec_ctrl.sv` with two testbenches in Icarus and prints their figures:
- `benches/logic/kakvec_ctrl_tb.sv` compares kakvec_ctrl with a cycle model of its timing on every clk cycle (9,656 cycles) and prints `failures`. A monitor also fails any change of ck, ckin or sync away from a rising clk edge outside reset. The cases are the first period after reset at the pins' k, ck_i and ck_q edges for k = 2, 3, 4, 5, 8, 13, 32 and 100 in both quad and chop settings, div 0 and 1 acting as 2, div 127, div changed within a period (32 to 10 at count 100, 10 to 32, a change in the last cycle, two changes in one period, 127 to 0), quad and chop taken at the wrap alone, reset asserted within a period and in its last cycle, and every gain and trim decode.
- `benches/logic/kakvec_ctrl_reset_tb.sv` checks every output for X or Z under reset with the clock stopped, at the end of every reset and on every clk cycle after release, over six pin sets (1,647 checks), and prints `unknown_outputs`.

The planted logic fault `wrap_equality` replaces the wrap's `>=` with `==`. The count that reset leaves is then no wrap, so the first period after reset runs at k = 2 without sync, and the bench counts 152 failures. A terminal taken from the pins instead of the held k fails the div 32 to 10 case.

`flow/kakvec_ctrl.tcl` (bench `flow`) takes kakvec_ctrl through OpenROAD-flow-scripts on sky130hd from an empty folder under the run folder, with `flow/config.mk` and `flow/kakvec_ctrl.sdc`:
- CORNERS = slow fast, with ss_n40C_1v60 and ff_n40C_1v95. At 1.60 V the cold slow view is the slower one for this block (0.44 ns less setup slack than ss_100C_1v60), and ff_100C_1v95 differed by 3 ps of hold slack.
- clk at 100 ns, a derate of 0.95 early and 1.05 late, HOLD_SLACK_MARGIN = 0.1, and every static pin and rst_n as an ordinary input at 0 to 20 ns, so hold is checked with no credit from the driver outside.
- Route violations are the flow's own detailed-route DRC count. The slacks come from OpenSTA on the routed netlist and its SPEF with one corner's Liberty loaded at a time. A missing report, an OpenSTA error or warning, or an infinite slack fails the script.

The block holds 410 cells with fill and tap in 7,298 um2 at 0.42 utilisation, and the flow takes about 2.5 minutes on two cores.

## Logic in the benches

The whole-macro benches run kakvec_ctrl as its Yosys gate netlist (`make logic` writes `build/ctrl/kakvec_ctrl.spice`), on XSPICE digital cells in `benches/gates.inc` whose pin order `benches/gates.il` fixes. XSPICE cells keep their state in event memory that ngspice backs up with a rejected step, which d_cosim could not. The bench clock is an XSPICE digital oscillator. The outputs reach the macro through dac_bridges with 1 ns edges at the vccd level. The Icarus build of the RTL still serves the logic's own bench (`benches/ctrl_cosim.sp`).

Every whole-macro bench has a post script that reads the run's log and data, counts the clk cycles of every ck period inside its windows, checks the log for "behind vtime" and "time reversal", and prints the figures only when all of that holds.

## Lock-in measurement

The top benches run the specification's operation: chop = 1, div = 125 (ck at 20 kHz), gain 40, code 16, and a 10 mV, 30 degree sine through the fixture's 1 kOhm a side. t0 is the clk edge on which `sync` rises at the start of the window. The post script correlates vd = v(outp) - v(outn) with sin and cos of 2 pi f (t - t0) over 32 chop periods at 78.125 kHz and 2 at 250 kHz and 1.25 MHz, so every window holds whole chop and signal periods. The in-phase reference is in phase with ck_i and the quadrature one leads it as ck_q does. The magnitude is judged against 40 A and the phase against the input's phase at t0.

Vector mode (chop = 0, S1 to S4 switching at the signal frequency) keeps its own benches at 78.125 kHz and 1.25 MHz, with rows of our own in `signoff/kakvec.toml`.

## Simulation settings

- Every ngspice run uses one thread.
- The whole-macro benches simulate the core as `make pex` writes it: Magic's extraction with parallel fingers merged into one kit device (m and mult) and couplings under 1 fF grounded at both ends, except those to the chopper clocks. It runs 2.7 times faster than Magic's netlist. On top_250k at tt it read -0.187 dB against -0.177 dB, and on output_pole 1.55 MHz against 1.63 MHz (signoff sim). The grounded couplings count at both ends, so the figures lean low. kakvec_core.toml still judges Magic's own netlist.
- Chopped DC benches use a 200 ns maximum step. Against 20 ns the averaged outputs agree within 2e-5 relative, with a fifth of the time points. The offset and drift benches average one chop period after 24 us of settling. Against two periods the offset moved by under 0.2 uV on two samples at tt, and the drift by about 0.015 uV/C.
- The trim decks run at reltol = 5e-4 with a 1 us maximum step. Against reltol = 1e-4 the gain readings agree within 0.002 % on one sample at each corner. At the default reltol they moved by up to 0.13 % with the step limit.
- The lock-in benches use a maximum step of 320 ns at 78.125 kHz, 40 ns at 250 kHz and 20 ns at 1.25 MHz. Against half those steps they read within 0.02 dB and 0.01 degree at 78.125 kHz, 0.003 dB and 0.01 degree at 250 kHz and 0.03 dB at 1.25 MHz (signoff sim at tt). The vector benches use a fiftieth of the signal period. At 1.25 MHz they settle for 15 periods and take windows of 8, which read within 0.001 dB of 30 and 16 at tt.
- The start-up bench uses 100 ns, which read a settling time of 3.876 us at ss_cold against 3.877 us at 50 ns. Its run ends 160 us after the ramp. Against a run to 240 us it read 3.46 us against 3.88 us at ss_cold, because the final value that the averages are held to moves with a slow tail.
- The lock-in benches settle for one chop period before their windows. At ss_cold, top_250k read the same magnitude and phase error as with two.
