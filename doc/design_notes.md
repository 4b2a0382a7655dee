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

Every block is hand-written SPICE in `ip/`, one block a file, except the core's netlist, which is written by its generator because of its resistor arrays. `kakvec_amp` wires the blocks with estimated wire loads (10 to 20 fF a net from a 150 um by 200 um floor plan). The logic `kakvec_ctrl` runs beside it in ngspice through d_cosim with Icarus.

| block | what it is |
|---|---|
| kakvec_ota | folded cascode, lvt pairs in weak inversion, constant gm by current switching at VDD/2, regulated n cascodes |
| kakvec_bias | weak-inversion beta multiplier (K = 8) for the OTA currents, started by a trickle from ibias, plain mirrors for the rest |
| kakvec_cmfb | five-transistor amplifier with an lvt pair, VDD/2 from a 600 kOhm divider, output into a diode-connected nfet |
| kakvec_core | M1 to M4 with cascodes, A_N and A_P boosters swapped by S3 and S4, S1 and S2, Miller Rc and Cc, Rz and Cz, the R1 and R2 arrays with their force, sense and tap switches |
| kakvec_chop | S_IN, four lvt pass gates |
| kakvec_clkdrv | make-before-break and break-before-make phases from two opposite RC delays sensed by lvt inverters |

The core departs from the plan in these places:
- A_N regulates each M22 source at the M11 source of the side whose M2 it serves, rather than at a fixed vrefn, so M2's drain follows M1's.
- A_P senses through a pfet_01v8_lvt follower into an nfet_01v8_lvt pair, because a thick-oxide pfet pair left 0.13 V for its tail at ss_cold.
- The CMFB diode mirrors into M4b at a quarter of its size, so the CMFB steers about 0.9 uA a side. At a one-to-one mirror the CMFB loop crossed over near 5.8 MHz, just above the boosters, with 22 degrees of margin.
- M1 and M2 are 48/3.5. The first cut's 68/9.8 gave a 0.4 % copy sigma but about 6 pF on gl and gr, and a gain-40 f0 of 0.26 MHz. A quarter of the area at twice the W/L gives f0 near 3.1 MHz and lifts the M22 sources by 0.11 V at ss and 85 C. The copy sigma is about 0.9 % by estimate (0.66 % was measured at 34/4.9 on 150 mismatch runs of one pair); the production trim removes the static part.
- The Miller network is split: 0.5 pF with 140 kOhm always, 3.9 pF with 19 kOhm switched in at gains 1 and 12, and a common-mode-only 29 pF with 0.5 kOhm on the centre of the R1 string.
- M3, M4a and M4b run at twice the length of their first cut at the same W/L, for flicker noise.

Block figures from the block benches, by hand at tt, ss_cold and ff_hot (schematic):

| block | figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| kakvec_ota | DC gain at the M1 gate level | 91.0 dB | 89.9 dB | 81.9 dB | ota.sp |
| kakvec_ota | unity-gain frequency, phase margin | 11.0 MHz, 67 deg | 8.6 MHz, 69 deg | 13.6 MHz, 64 deg | ota.sp |
| kakvec_ota | gm over the input range | 61 to 64 uS | 48 to 53 uS | 71 to 77 uS | ota.sp |
| kakvec_bias | OTA current | 5.01 uA | 3.72 uA | 6.76 uA | bias.sp |
| kakvec_cmfb | transconductance at VDD/2 | 88 uS | 92 uS | 81 uS | cmfb.sp |
| kakvec_chop | largest Ron over the input range | 0.63 kOhm | 1.72 kOhm | 0.44 kOhm | chop.sp |
| kakvec_clkdrv | S1 to S4 overlap | 3.2 to 3.4 ns | 4.3 to 4.5 ns | 2.6 to 2.7 ns | clkdrv.sp |
| kakvec_clkdrv | S_IN gap | 3.2 to 3.3 ns | 4.2 to 4.6 ns | 2.6 to 2.7 ns | clkdrv.sp |

These were taken on the first cut of each block. The row figures of the macro are in the README and come from the whole signoff run.

## Logic in the benches

`rtl/kakvec_ctrl_cosim.sv` packs the pins into one input vector and two output vectors, because the Icarus shim in ngspice holds at most 32 bits a port. `make cosim` builds it twice: with Icarus for the logic's own bench (`benches/ctrl_cosim.sp`), and with Verilator (`ngspice vlnggen`) for the whole-macro benches, because the Icarus shim voids a run whenever ngspice rejects an analog step after the logic has advanced. The bench clock is an XSPICE digital oscillator, which adds no analog time point at its edges. The outputs reach the macro through dac_bridges with 1 ns edges, and the 0.4 ns delay of the d_cosim instance stands for the registers' clock-to-output time.

The top benches take their phase reference from `sync` alone. They measure the time of the chosen `sync` rising edge, take the clk edge just before it as t = 0, and compare the measured phase with the input's phase at that edge.

## Lock-in measurement

The top benches run the lock-in mode of the plan: S_IN straight, S1 to S4 switching at the signal frequency, and the output averaged over whole ck periods (in-phase, then quadrature after `quad` is taken at a wrap). The specification's operation, 20 kHz chopping with a digital sine and cosine correlation of the output over whole chop periods, is not simulated yet. In that mode the signal crosses R2 at its own frequency, and half of R2 with the 1 pF load puts a pole near 965 kHz (near 643 kHz with 0.5 pF of strays), worth about 0.6 dB at 250 kHz and 4.3 dB at 1.25 MHz. The chopped-mode benches, and a budget for the output pole that scales R1 and R2 down together, are on the pending list.

## Simulation settings

- Every ngspice run uses one thread.
- Chopped DC benches use a 200 ns maximum step. Against 20 ns the averaged outputs agree within 2e-5 relative, with a fifth of the time points.
- The lock-in benches use a maximum step of a fiftieth of the signal period, and the start-up bench 50 ns.
