# Design failures

Each entry is a failure met while designing, with its cause and its fix. The entries are the record of attempts for any row that stays unmet.

## Logic and clocking

- **d_cosim output wider than 32 bits.** A 39-bit output vector crashed ngspice and a 33-bit one hung it. The Icarus shim holds one 32-bit word a port. The wrapper now has two output vectors (`dout[6:0]` and `tsel[31:0]`) and one input vector.
- **Bridge width mismatch.** An adc_bridge with 18 inputs and 17 outputs crashed with no message. The vector lengths now match.
- **Missing .vvp runs on silently.** ngspice only prints "Unable to open input file" and runs with every logic output at 0. The logic is built by `make logic`, and the benches measure from impossible start values, so a dead logic block shows in the figures.
- **Clock driver leakage at ff_hot.** pfet_01v8 at L = 0.15 um leaked about 1 uA. Logic pfets are now L = 0.25 um, and the lvt sense pfet L = 1 um.
- **Clock driver gap spread.** One RC stage with standard inverters gave a 1.94 ratio between ss_cold and ff_hot gaps. Two opposite-moving RC sections with lvt sense inverters bring it to 1.69.
- **Edge times off by 0.4 ns** at the default reltol. `benches/clkdrv.sp` runs at reltol = 1e-4.
- **Time reversal in the Icarus shim.** Whole-macro transients reported "Error: time reversal ... in Icarus Shim VPI" whenever ngspice rejected an analog step after the logic had advanced to a clk event. Icarus cannot step back, and the message voids the run. We tried three fixes, each on `top_78k` and `startup` at tt: reset released 10 us after the ramp (the message moved to later ck edges), Gear integration with `itl4 = 100` (clean in `startup`, message at 134.9 us in `top_78k`), and a 100 ns Verilog time unit, which raises the shim's tolerance but stopped the logic. The whole-macro benches now run the same wrapper built by Verilator through d_cosim, which has no such check. The Icarus build still serves the logic's own bench.

- **Gate netlist pin order guessed.** Without blackbox cells Yosys's write_spice guessed the port order and wrote `__NOT_` as (Y, A). `benches/gates.il` declares each generic cell with a fixed order.
- **Undriven constant nets.** Unused counter bits came out as buffers driven from a net that nothing drives. `splitnets` and `opt_clean -purge` remove them, and the build stops on any constant net or on a cell that `benches/gates.inc` lacks.
- **Vector quadrature window without its last ck edge.** ck_q rises three quarters of a period after sync, so the run ended before the edge that closes the window and the post script printed nothing. The vector benches run one more period.
- **Start-up figure refused.** A settle time of 0.0048 us at ff_hot looked to signoff like a missing unit prefix. The startup bench lists settle_us as printed.

## OTA, bias and CMFB

- **OTA gain 69 dB at tt.** The lvt pfet cascode had a gm ro of about 30. Standard pfet cascodes, and later regulated cascodes, fixed it.
- **OTA gain 65 to 72 dB at ff_hot.** The standard pfet's output conductance rises steeply below about 0.3 V of Vsd. The fold sources now sit one IR drop (about 0.2 V) below vdda from a replica bias.
- **OTA noise 78 nV/rtHz.** Flicker from the nfet_01v8 mirror was 45 nV/rtHz a side. The mirror is now lvt with about 18 kOhm of degeneration.
- **OTA phase at unity gain of -176 degrees.** W = 32, L = 4 cascodes loaded the fold nodes. They are now L = 1 (n) and L = 1.5 (p).
- **OTA gain 62 to 78 dB at low input common mode.** The degenerated mirror went into triode. Its cascodes are regulated by single-transistor boosters.
- **OTA gm spread 40 %** across the input range, because the n pair has more gm than the p pair at equal current. The n tail is mirrored at 0.72.
- **OTA phase margin 32 degrees with the n pair on.** Only 1.25 uA was left in the top cascode. The fold sources were raised to 6.25 uA.
- **Bias reference stayed off** on the supply ramp at tt and ss without help. About 0.13 uA of ibias is pulled out of its pfet diode.
- **OTA gain 78.3 dB at ff, 85 C, 1.62 V, passives low, 0.5 V input common mode.** The 0.6 uA cascode-bias copy (Xmnbp, 0.42/12) was out of saturation at every 1.62 V corner, so the fold sources got 0.23 V instead of 0.28 V. Xmnbn and Xmnbp went to 1.5/12, Xmpbn to W = 7 and the replica resistor to l = 383: 80.7 dB there, 0.3 uA less OTA current (crossing runs of ota.sp).
- **OTA output margin, attempt 2 (kept): longer boosters.** On the drawn core the degenerated mirror drain sat 26 mV from triode at ff_hot, with 79.1 dB of OTA gain, because the lvt booster that holds it has its lowest Vgs there (ccii_loop, CI run). Attempt 1 was M1 and M2 at 30/1.4 (see the output pole section). The boosters went from 4/1 to 1/4, which raises their Vgs. The least margin at ff_hot rose to 119 mV, now on the p side, and the mirror read 190 mV there after attempt 3, which changes only the p side. ss_cold stayed at 87 mV on the fold source (signoff sim of ccii_loop at each corner).
- **OTA output margin, attempt 3 (kept): more replica drop.** The replica resistor went from l = 383 to 408, for about 15 mV more drop under the fold sources. The least margin is now 98.5 mV at ss_cold (fold source), 100.9 mV at ff_hot (p cascode) and 118.6 mV at tt, with 91.7, 79.05 and 91.0 dB of OTA gain. The p side of the fold shares about 240 mV at ff_hot between its source and its cascode, so the replica only moves margin from one corner to the other. The CCII margins stay at 60.2 degrees or more, the CMFB at 63.8 and the boosters at 62.4 at ff_hot, and the noise at ss_cold reads 67.6 nV/rtHz.
- **CMFB loop phase margin 22 degrees** at tt (crossover 5.8 MHz, just above the boosters' unity-gain frequency). The CMFB diode mirrors into M4b at a quarter (W = 0.5 against 2), so the CMFB steers about 0.9 uA a side and M4a carries the rest. The margin is now 60 degrees at tt.

## OTA input crossover

The figures here are from `benches/follower.sp` (static differential gain of the sense taps against Y at 15 mV in, clocks held, schematic) and `benches/ota.sp`, both run with `signoff sim` or with the kit's corner files.

- **Trimmed gain missed on the drawn core (-0.452 % at ss_cold and -20 C, 4 of 60).** The OTA switched its tail from the p pair to the n pair at vref, a VDD/2 divider, so the handoff sat at the trim's common mode of 0.9 V and moved 90 mV with each supply end. The blend of the two pairs' offsets then acts as a gain error of the X follower (at tt and 1.8 V, -0.47 to +0.65 % at 0.9 V over ten samples, the follower deck on the previous netlist). The review's run that isolated it held the netlist and moved only the common mode: the same samples drift by under 0.1 % from 1.8 V to 1.62 V at 0.6 V or 1.15 V.
- **Attempt 1 (kept): switch reference on a replica of the n pair's floor.** vref is an lvt diode at the n pair's density on a resistor that carries a copy of the PTAT bias current, so the resistor drop rises with temperature as the diode falls. It reads 0.619 V at ss_cold, 0.612 V at tt and 0.608 V at ff_hot (ota.sp). With the input at vref the n tail has 85 to 104 mV over vdsat, and at 0.9 V the p pair keeps 0.2 to 0.8 % of the tail. With the switch forced low, the n tail reaches vdsat at an input of 0.56 V at all five corners tried, which is the floor that vref must stay above. At tt over ten samples the follower error at 0.9 V fell to -0.041 to -0.007 % (signoff sim of the follower deck), but every sample moved by about -0.03 % from 27 C to 85 C, and ff, 85 C still read -0.24 % with no mismatch.
- **The static term at ff, 85 C (finding H4).** The follower error is the M1 gate swing over the OTA gain, and the gate moves about 9 times the Y signal. At ff, 85 C the OTA's gain in the circuit (gate swing over OTA input error) fell from 21,000 at 27 C to 3,900 with the n pair on, because the M1 gate sits only 0.50 V below vdda there and left the p cascode 0.215 V of Vds against 0.115 V of vdsat. The run that isolated it changed only the p cascodes and their gate drive (attempt 4), with the gate level, the pairs and the fold sources as they were, and took the 85 C gain to 59,000.
- **Attempt 2 (rejected): longer devices.** With the OTA gain read at ff, 85 C, the p cascodes at 48/3 gained 2.8 dB, the n pair at 80/4 2.6 dB, and the fold sources at 160/8 lost 0.4 dB (signoff sim of the follower deck at three common modes). None comes near the 13 dB needed.
- **Attempt 3 (rejected): p cascode boosters at 20/0.5.** A one-transistor lvt pfet booster holds each fold node one Vsg below vdda. At 20/0.5 that Vsg was 0.104 V at ff_hot and put the fold source in triode (vdsat 0.122 V, operating point of the whole macro), so the gain at 85 C did not move (signoff sim of the follower deck at three common modes).
- **Attempt 4 (kept): boosters at 12/1 with lvt cascodes.** The booster Vsg follows the M1 gate over corners, since both are lvt pfets, and leaves the fold source 0.124 V and the cascode 0.11 V over vdsat at the worst corner (ff, 85 C), with the booster sinks 91 mV over vdsat at ss_cold (operating points at seven corners). The cascodes are lvt so that the booster output stays above its sink at ss_cold. The replica cascode bias went. The OTA gain at ff, 85 C is 59,000 to 63,000 in the circuit, and the follower error there is -0.016 % against -0.007 % at 27 C. OTA alone (ota.sp): 101 to 109 dB, phase margin 58 to 69 degrees, gm spread 5.5 to 8.9 %.
- **Follower drift at 0.9 V over ten samples, attempt 4.** At tt the worst sample moved by 0.023 % from 27 C, 1.8 V to 85 C, 1.98 V, over the 0.02 % line, because the p pair still kept 0.4 to 0.8 % of the tail at 0.9 V and its share grows with temperature (make follower, stopped after the tt samples). Attempt 5, which moved only the switch point, halved it.
- **Attempt 5 (kept): switch point 30 to 40 mV lower.** The replica resistor went from l = 230 to 190. vref reads 0.593 V at ss_cold, 0.580 V at tt and 0.568 V at ff_hot, the n tail keeps 63 to 71 mV over vdsat with the input at vref, and the p pair keeps 0.09 to 0.35 % of the tail at 0.9 V (ota.sp). The worst drift at tt fell to 0.011 % (signoff sim of the follower deck, ten samples, 27 C and 85 C at 1.8 V and 1.98 V).
- **Gain change across the input range with mismatch (open).** The handoff still leaves a follower error peak near 0.6 V of -1.26 to +0.85 % over ten samples at tt (make follower), against about 0.7 % expected. Our guess is that the lower switch point makes the handoff sharper, but no run has isolated it, and the samples are not the same devices as the review's, because the OTA netlist changed. With attempt 4, the chopped cm_sweep bench over ten samples read 0.31 to 1.23 % at ss_cold (one sample over the 1 % row) and 0.17 to 0.76 % at ff_hot. Its nominal figure is the locked row, and that holds (0.10 % at ss_cold). Three attempts, each a run of cm_sweep over the same ten seeds at ss_cold:
  - Pairs at four times the area (p 160/4, n 80/4): 0.28 to 0.95 %, but the CCII phase margin fell to 31.8 degrees at ss_cold and 35.3 at ff_hot (ccii_loop), which we put on the larger pair drains at the fold nodes without a run that isolates it. Rejected.
  - n tail at twice and four times the width, for a lower floor: 0.31 to 1.21 % and 0.32 to 1.19 %. No change, so the tail's saturation is not what sets it. Rejected.
  - The lower switch point of attempt 5: 0.29 to 1.03 %, the same sample still just over the row, and 0.17 to 0.96 % at ff_hot. Kept for the follower drift.
  The peak is the pairs' offset difference times the handoff's slope, and the slope that keeps the 0.9 V tail small is the one that raises the peak. A degenerated switch with a lower centre is the next thing to try.

## Core

- **No model bin.** pfet_01v8_lvt needs L of 0.35 um or more.
- **Gain error of +0.8 % at gain 40 and +2.2 % at gain 1.** M1 sat close to triode and its drain moved with the M11 gate-source voltage while the M2 drain was held at a fixed vrefn. A_N now takes the M11 source of its side as its reference, and M11 is 120/0.5.
- **+0.3 % at gain 1** from the X-side nfet cascode's output resistance. M33 is 80/2 and M3 has L = 8.
- **A_P 60 mV off at ss_cold.** Its pfet_01v8 load diode put the pair in triode. The loads are lvt, 4/4.
- **Thick-oxide A_P pair** left 0.13 V for the tail at ss_cold. A_P uses a pfet_01v8_lvt follower that shifts the sensed level into an nfet_01v8_lvt pair.
- **Booster phase margin 28 degrees (A_N) and 13 degrees (A_P)** with unity gain near 55 MHz. 0.4 pF MIM capacitors at the booster outputs bring the unity gain near 8 MHz.
- **CCII common-mode loop unstable** with Cc = 1.8 pF. Cc = 6.3 pF and Rc = 19 kOhm.
- **DC convergence failed** with the Cz plate floating, and a standard pfet keeper leaked into Rz at ff_hot (0.5 % of gain). A weak lvt keeper to gl holds the plate.
- **CCII bandwidth far below our target.** f0 at gain 40 is 0.20 to 0.33 MHz against 4 MHz, because of the gate area chosen for a 0.4 % copy sigma (about 6 pF on gl and gr), Cc and the 64 uS OTA gm. In chopper mode this costs 3.6 to 6.3 % of gain at the chop edges, more than the trim range, and it gives -15 degrees of phase error at 78.125 kHz. M1 and M2 went to a quarter of the gate area at the same W/L (34/4.9), and the Miller network was split: 0.5 pF with 140 kOhm always in, 3.9 pF with 19 kOhm switched in at gains 1 and 12, and a 29 pF, 0.5 kOhm common-mode network on the centre of the R1 string. The chopped-gain loss at tt fell to 1.06 % and the lock-in phase error at 78.125 kHz to -3.8 degrees (hand runs at tt).
- **Cc from the gate to the R1 centre only** made gain 1 unstable (-15 degrees differential, -49 common mode), because at gain 1 the differential loop needs Miller pole splitting. A direct Miller capacitor is switched in at gains 1 and 12.
- **A larger Rc on one shared Miller capacitor** made gain 1 unstable at ss_cold and ff_hot (-28 and -4 degrees), because the gate node turns resistive. The gain-1 capacitor has its own 19 kOhm Rc.
- **Gain 12 common mode at ss_cold** had 40.4 degrees without the switched capacitor, which is now in at gain 12 as well.
- **A 5 to 20 pF centre network** left the common-mode margin at 31 to 38 degrees, with its zero near 1 MHz. 29 pF with the 140 kOhm Rc on the 0.5 pF Cc brings it above 45.
- **CCII common-mode margin 37 degrees at ff_hot, gain 40.** ccii_loop broke the left gate alone, so the right CCII held its own X node, the left X node saw R1 as a plain resistor, and the one-sided margin (57.86 degrees there) mixed the two modes. The entry above does not record how its 29 pF margin was taken. With both gates broken and driven in phase, the common-mode loop read 36.98 degrees at ff_hot, gain 40 (crossover 5.0 MHz), 43.84 at ff_hot, gain 20, 44.07 at tt, gain 40 and 44.77 at ss_cold, gain 40, while the differential loop kept 79.5 degrees or more (signoff sim of ccii_loop at every gain and corner). In common mode each X node sees R1/2 + 2 Rcm + 2/(s Ccm). At gain 40 (R1 of 2.7 kOhm) the two parts were equal near 4.7 MHz, where that loop crosses, so it had some 45 degrees less phase than the differential loop.
- **Common-mode margin, attempt 1 (rejected): Rcm tripled.** Three 0.5 kOhm pieces in series with Ccm at 29 pF gave 39.18 degrees at ff_hot, gain 40 and 32.28 at gain 20, with the crossover up at 8.4 and 9.6 MHz (signoff sim of ccii_loop). Which poles take the phase there was not isolated.
- **Common-mode margin, attempt 2 (kept): Ccm doubled.** A second MIM layer (cap_mim_m3_2, 120 by 120 um) stacked over the first takes Ccm to 58 pF in the same area. With nothing else changed, the common-mode margin went from 36.98 to 51.82 degrees at ff_hot, gain 40 and from 43.84 to 55.35 at gain 20, and read 57.7 degrees or more at tt and ss_cold at those gains and 62.0 degrees or more at gains 1 and 12 (signoff sim of ccii_loop at every gain and corner). The differential margins, f0 and tau0 - tauz did not move. cm_sweep over the same ten samples, with the new capacitor at 1 by 1 um against 120 by 120 um so that every other device keeps its draw, read 0.275 to 1.067 % and 0.274 to 1.067 % at ss_cold, and 0.163 to 0.935 % and 0.153 to 0.941 % at ff_hot (signoff sim). The added device shifts the kit's mismatch draws of every later device, so the ten samples of cm_sweep_mismatch are other draws than before (0.29 to 1.03 % at ss_cold).
- **Supply figure counted the bench current.** The 5 uA ibias came from the vdda source, so the supply bench read 5 uA above the pin's own current. The bench current now has its own source.

## Output pole and copy drift

The figures in this section are from hand runs of an AC deck of the whole macro with its clocks held (differential source through the 1 kOhm fixture, 1 pF loads), which read within 0.1 dB and 0.1 degree of the lock-in figures on the first core: magnitude at 250 kHz and phase at 78.125 kHz against the 1 kHz gain. Sensitivities are from operating points in both chop states at ss, with a 1 mV source in series with one gate.

- **Output pole at 754 kHz (first core).** R_out was 176 kOhm a side with 1.20 pF, so the 250 kHz figure read -0.66 dB at tt and -0.87 dB at ss_cold, and the 78.125 kHz phase -8.7 and -9.9 degrees. R_out is half of R2, so every resistor moved to one unit of a third the value (res_high_po 2.85 by 2.8 um, 463 Ohm), keeping R1, R2 and the trim taps as they were in units.
- **Attempt 1 (rejected): the small unit with M1 and M2 at 30/1 on 14 units of degeneration.** R_out fell to 60.8 kOhm with 1.24 pF (2.11 MHz), but the CCII slowed: -1.40 dB at 250 kHz at tt and -2.05 dB at ss_cold, with a 0.42 MHz bandwidth. gm R1 fell fivefold, and the gate node still carried 1.9 pF, most of it Cz through its on keeper.
- **Attempt 2 (kept): Cz parked by an off device above gain 1.** The keeper that held Cz at the gate level loaded the gate with 1 pF up to a few MHz. A keeper from Cz to vdda leaked through the off Cz switch at ff_hot and cost 1.6 % of gain, so Cz now hangs on an always-off nfet to the gate, which holds it at the gate level by leakage alone. The same fix on the first core gave -0.50 dB at tt. With attempt 1 it gave -0.34 dB and -5.8 degrees at tt, -0.57 dB and -7.5 degrees at ss_cold.
- **Attempt 3 (kept): half the degeneration and half of Cc.** With the gate node light, Cc set the bandwidth. Seven units (50 mV) and Cc of 0.25 pF with the same 140 kOhm give -0.11 dB and -4.0 degrees at tt and -0.17 dB and -5.0 degrees at ss_cold (M1 42/1), with every CCII margin at 59 degrees or more at all gains and corners.
- **Attempt 4 (kept): M1 and M2 at W/L 21 (30/1.4).** At 42/1 the M1 gate sat at 1.49 to 1.55 V at ff_hot, the OTA output stage lost its headroom (70 dB), and the static gain fell 0.38 % from ff, 27 C, 1.8 V to ff, 85 C, 1.98 V, so every ff_hot sample missed the trimmed row (-0.16 to -0.63 %). At 30/1.4 the gate sits at 1.41 V and that drift is -0.09 %, for -0.19 dB and -5.2 degrees at ss_cold.
- **Headroom at full swing on the second cut (open).** Operating points of the whole macro at +-20 mV in (+-0.8 V out), both chop states and both ends of the input common mode: M1 and M2 keep 4 to 15 mV of Vds - Vdsat at every corner, and M22 on the high Z side is 10 mV into triode at ss_cold and 187 mV at ss, 85 C, 1.62 V. The M11 source moves about 40 mV with the input common mode through M11's output conductance, and S1 and Mdp drop 38 mV each. The gain at full swing moves by under 0.13 % against +-1 mV. In hand runs, S1 and Mdp at 12/0.35, M22 at 120/0.5, M11 at 240/1 (Mcr 40/1) and Mtop at 2/1.4 give M1, M2 and M22 22 mV or more everywhere but ss, 85 C, 1.62 V, where Z reaches 1.23 V and M22 stays 83 mV short. Not applied yet: the loop margins must be run on it first.
- **Headroom, attempt 2 (rejected): the hand-run sizes applied.** S1 and Mdp at 12/0.35, M22 at 120/0.5, M11 at 240/1 with Mcr at 40/1 and Mtop at 2/1.4 kept every CCII, CMFB and booster margin (ccii_loop 60 to 101 degrees, booster_loop 77.5 and 66.7, cmfb_loop 61.6, tt), and the DC gain in both chop states (40.35), but top_250k read -18.3 dB and 2.4 degrees of phase at tt (signoff sim). The margins and the DC point do not show it, so the loss is in the chopped transient. We did not trace it further.
- **Headroom, attempt 3 (kept): S1, Mdp and M22 alone.** With M11, Mcr and Mtop as before, S1 and Mdp at 12/0.35 and M22 at 120/0.5 give -0.102 dB in top_250k at tt, as before the change (signoff sim). This takes two thirds of the S1 and Mdp drop off the M1 and M2 drains. Operating points of benches/core.sp at +-20 mV in (+-0.81 V out), both chop states, input common mode at vdd/2 only, give M1 and M2 31 mV or more of Vds - Vdsat at every corner (31 at ss_cold, 35 at ss, 85 C, 1.62 V), M22 42 mV at ss_cold but 55 mV into triode at ss, 85 C, 1.62 V, and M44 82 mV there (hand runs with the kit's transistor corners and typical passives). The ends of the input common-mode range were not run.
- **Which mismatch drives the trimmed gain (finding 18).** On the first core a 1 mV step on one M2 moved the gain by -0.265 % at 27 C and 0.035 % less at 85 C, an A_N offset by -0.02 %, and M3, M4, M22, A_P, the M11 bias and the OTA offset by under 0.001 % each. The static gain with no mismatch moved only +0.02 % from 27 C, 1.8 V to 85 C, 1.62 V, so the -0.16 % of the nominal part is dynamic (chop-edge loss). Forty fixed seeds gave a pair sigma of 1.05 mV for 48/3.5, 2.2 mV for 30/1 and 2.97 mV for 21/1, and 1.4 % for a pair of resistor units. The copy pair is therefore the mismatch that drifts. Degeneration cuts its sensitivity (-0.103 %/mV at 21/1 on seven units), but the smaller gate that the bandwidth needs gives most of it back. Later measurement (finding 22 of the design review) showed that the copy is not what drifts: at ss, 27 C the static gain moved -0.31 to +0.16 % from 1.8 V to 1.62 V over ten samples, the X follower moved with it within 0.04 % on every sample, the Z to X copy ratio moved under 0.04 %, and a netlist with M1 and M2 exchanged drifted the same within 0.06 %. The drift was the OTA handing its tail between its pairs at VDD/2 (see OTA input crossover below).
- **Trimmed gain on the second cut, attempt 4 of that row (M1 and M2 42/1, kept only until attempt 5).** Ten samples a corner (signoff sim): met at tt (-0.26 to +0.18 %), -0.42 % at ss_cold and -20 C (3 of 20 outside), and -0.16 to -0.63 % at ff_hot and 85 C (7 of 20), where the static gain fell 0.38 % with no mismatch.
- **Copy mismatch measured.** The copy sigma was an estimate of 0.24 % (0.110 %/mV on a 2.2 mV pair). `make copy-sigma` runs benches/copy.sp on the schematic core with 30 fixed seeds a corner and reads the M2 to M1 drain current ratio of each side at gain 40 and code 16, clocks held. The sigma is 1.22 and 1.24 % at tt, 1.32 and 1.33 % at ss_cold, and 1.14 and 1.17 % at ff_hot (left and right). That is three times the 0.4 % we first aimed at. We have not split it between the devices and the degeneration units. The trim takes the copy error out at 27 C. What it leaves is the drift that gain_trimmed measures. Later measurement (finding 22 of the design review) showed that the copy is not what drifts: at ss, 27 C the static gain moved -0.31 to +0.16 % from 1.8 V to 1.62 V over ten samples, the X follower moved with it within 0.04 % on every sample, the Z to X copy ratio moved under 0.04 %, and a netlist with M1 and M2 exchanged drifted the same within 0.06 %. The drift was the OTA handing its tail between its pairs at VDD/2 (see OTA input crossover below).
- **Trimmed gain, attempt 5 (kept): 30/1.4 on seven units.** tt -0.12 to +0.16 %, ss_cold -0.456 % at -20 C (3 of 20 outside), ff_hot +0.350 % at -20 C (2 of 20), untrimmed -1.78 to +1.06 % (the CI run). The ff_hot drift is gone. What remains is the copy pair's drift at -20 C on a few samples (the 21/1 to 30/1.4 pair sigma is about twice that of 48/3.5) and the chop-edge loss, since tau0 - tauz is still 76 ns at tt against the 40 ns we aim at. The next step is a larger copy area at the same W/L with the gate capacitance paid back by the OTA, or more degeneration once the M1 stack has the headroom. Later measurement (finding 22 of the design review) showed that the copy is not what drifts: at ss, 27 C the static gain moved -0.31 to +0.16 % from 1.8 V to 1.62 V over ten samples, the X follower moved with it within 0.04 % on every sample, the Z to X copy ratio moved under 0.04 %, and a netlist with M1 and M2 exchanged drifted the same within 0.06 %. The drift was the OTA handing its tail between its pairs at VDD/2 (see OTA input crossover below).

## Rows still open

- **Noise, attempt 1 (kept).** 81.3 nV/rtHz at ss_cold and 75.0 at tt against 80. The OTAs gave 64 nV/rtHz of it and the core's M3 and M4 sinks 48, mostly flicker. M3, M4a and their bias copies went to twice the length at the same W/L (M3 72/16, M4a 68/16, M4b 1/4). The noise is now 74.0 nV/rtHz at ss_cold, 69.4 at tt and 71.5 at ff_hot at gain 40 (hand runs of the noise bench). The CMFB loop margin fell from 59.7 to 56.6 degrees at tt through the larger M4b gate.
- **Noise, attempt 2 (reverted).** The OTA mirror degeneration doubled to 36 kOhm gave 65.3 nV/rtHz at tt, but at ff_hot the mirror left saturation, the OTA gain fell to 75 dB and the closed-loop gain to 69.9. The booster holds the mirror drains only 26 mV above saturation at ff_hot, so any larger degeneration needs more headroom there first.
- **Trimmed gain, attempt 1 (kept).** -2.86 % at ss_cold, 85 C, sample 2. The unchopped offset of that sample (about -150 mV at the output in each chop state) added to the 0.6 V reading took one Z node to 1.20 V, while the M22 sources sat at the M11 source level of 1.145 V, because M1 needed 0.44 V of Vds at 85 C. M22 went into triode and the A_N output hit its floor. The trim procedure itself added under 0.01 % (measured steps 0.247 to 0.254 %). M1 and M2 went to twice the W/L at the same gate area (48/3.5), which lifts the M22 sources by 0.11 V. The point reads -0.47 % (hand runs of the trim decks on two samples), f0 at gain 40 rises to 3.1 MHz, and the CCII margins stay at 59.5 degrees or more.
- **Trimmed gain, attempt 2 (rejected).** The same W/L at twice the gate area, to halve the mismatch part of the drift, gave -0.51 %: the larger gate capacitance raised the chop-edge loss.
- **Trimmed gain, attempt 3 (rejected).** Rc halved on top of attempt 1 gave -0.47 %, unchanged, so Rc does not set the edge loss. What remains is mostly the drift of the chop-edge loss from 27 C to 85 C (-0.19 % against a budget share of 0.05 %), because f0 at gain 40 is below the 4 MHz we aim at and M1's bias does not track temperature.

## Layout

- **Resistor unit not the drawn device.** The schematic unit was the generic res_high_po at w = 2.85, which Magic extracts as res_high_po_2p85, a device of another name and model. The unit is now res_high_po_2p85 with l = 2.8 (448 Ohm, with its end and body capacitance), and Rtop res_high_po_0p35 with l = 16.4. top_250k read -0.104 dB at tt on both models (signoff sim, schematic).
- **Compensation moved out of the core.** With Cc and the gain-1 pole in a leaf of their own, ccii_loop broke the gate net between the OTA and the core alone, so the Cc path crossed the break and the margins read 50.7 to 396.8 degrees at tt. The split now keeps the compensation leaf on the core side, which gives the earlier 68.8 to 101.3 degrees.
- **Extracted core 2.7 times slower than the schematic.** Magic's netlist keeps every finger as its own device (627 transistors, 384 once merged) and has 5,409 capacitors. Their couplings tripled the matrix fill-in and the factor time, and the fingers doubled the load time. `make pex` now runs layout/parasitics.py, which merges parallel fingers into one kit device with m and mult (so the mismatch keeps the fingers' sigma), drops shorted dummies and grounds couplings under 1 fF at both ends. Couplings to the chopper clocks are kept whatever their size, because grounding them all removed the offset that they inject. top_250k at tt took 132 s on the result and 352 s on Magic's netlist, and read -0.187 dB against -0.177 dB (signoff sim). A grounded coupling counts at both ends, so the reduced netlist carries 6.27 pF against Magic's 5.54 pF and reads slightly low.
- **Output pole on the drawn core.** At tt the output pole reads 2.11 MHz on the schematic (61.3 kOhm with 1.23 pF), 1.63 MHz on Magic's extraction (1.59 pF) and 1.55 MHz on the reduced one (1.67 pF) (signoff sim of benches/output_pole.sp). The layout adds about 0.35 pF a side, from the tap strings and the output tracks through the channels. The lock-in rows still pass on it. Attempts 1 to 4 above were on the schematic.
- **Supply port label off its track.** The first whole-core LVS found vdda with no devices. The top script put each channel port's label at the leftmost pin of that net in any part, which lay beyond the end of the channel's own track, so the label sat on a metal3 island. Labels now sit at the left end of their own track.

## CI time

The specification aims CI at 30 minutes. We aim the whole signoff run at 90 CPU-minutes on 8 cores (Targets of our own in the design notes). The CPU-minutes are the user and system time of `.ci/run` on a clean clone, build included.

- **Drawn core, first CI runs.** 46.6 and 60.3 minutes, 316 and 399 CPU-minutes. Every whole-macro transient ran about 2.5 times slower on Magic's netlist, and the trim bench's 60 runs took 28 minutes of wall time.
- **Attempt 1: the reduced extraction.** With `make pex` (see Layout) the kakvec configuration alone took 19.2 minutes (signoff run by hand, CPU time not taken), and its trim runs added up to about 68 minutes. With the first trim changes of attempt 2 it took 16.6 minutes and 113 CPU-minutes.
- **Attempt 2: the trim bench.** The reading at 27 C and 1.8 V is one deck for both temperatures of a sample, so the first run to finish it leaves its log for the other (30 of 60 runs took it so in CI). The untrimmed gain comes from static ratios instead of two more chopped readings, and the decks run at 1 us steps with a tighter reltol. CI took 15.9 minutes and 92 CPU-minutes. A second CI run of the same work with the OTA margin attempts and 320 ns steps at 78.125 kHz took 16.5 minutes and 99.9 CPU-minutes, so the CPU time of one run moves by several percent on this machine.
- **Attempt 3: shorter runs.** One settling chop period ahead of the lock-in windows, one averaged chop period in the offset and drift benches, a start-up run to 160 us after the ramp, and reltol 5e-4 in the trim decks (each checked against the longer form, see the design notes). CI took 15.2 minutes and 93.6 CPU-minutes. The trim bench was still about 43 of them, and half of its check decks went to eight operating points that each started from scratch with gmin stepping.
- **Attempt 4: one DC sweep a code.** The trim check reads its static gains from a two-point DC sweep of the input at each code, which needs one operating point from scratch where two separate points needed two. The figures of three samples at tt and 85 C are unchanged to the fifth digit. CI took 16.1 minutes and 96.3 CPU-minutes, inside the spread of the runs before, so the saving does not show against this machine's run-to-run variation. The bench figures were the same as in attempt 3. What is left is mostly the 60 trim runs and the kit's model files, which every ngspice start parses in about 7 s (about 150 starts in a run).
- **Model bench and OpenROAD flow added.** The model bench takes about 2.2 CPU-minutes a corner and its planted fault one more at tt, and the flow 2.7 CPU-minutes (`/usr/bin/time` of `signoff sim ... flow`). The CI runs of 01226cd, 0be2acd and 37a4fe0 took 23.5, 27.3 and 22.8 minutes and 136, 150 and 119 CPU-minutes, against 93.6 for d7413bb. The new benches account for about 12 CPU-minutes of the rise. We have not traced the rest, and the spread between the three runs of the same benches is 31 CPU-minutes.
- **CI run of 7cea3c1.** 59.4 minutes and 318 CPU-minutes, with the trim bench at about 150 s a run (151 CPU-minutes for its 60 runs) and the model bench at about 390 s a corner. The change in that commit is not the cause. Run alone at tt, the model bench took 400 s on the netlist and benches of f315315 and 397 s on those of 7cea3c1, and the trim bench took 200 and 207 CPU-seconds for two samples at tt and 85 C, side by side. top_250k at tt took 157 s alone, against the 132 s recorded with the reduced extraction (see Layout). We have not traced why the same benches run slower here than in the earlier CI runs. At 318 CPU-minutes a 2-core machine would need about 160 minutes, over CI's 120.
- **Trim readings no longer shared (design review, finding 19).** Every trim run makes its own reading at 27 C and 1.8 V again, which adds 30 chopped decks to a CI run. The CI run of d7413bb, which also carries the OTA change, took 15.2 minutes and 93.6 CPU-minutes, inside the spread of the runs before, so the added decks do not show against this machine's run-to-run variation.

## Benches

- **Trim readings moved with the step limit.** At the default reltol one chopped reading (ss_cold, -20 C, sample 10, code 11) gave a gain of 39.987 with 50 ns steps, 40.008 at 100 ns, 39.986 at 200 ns, 40.043 at 500 ns and 40.037 at 1 us. That spread of 0.13 % is half a trim step. At reltol = 1e-4 the three step limits tried (50 ns, 200 ns and 1 us) agree within 0.0001 %. The trim decks now run at 5e-4 with 1 us steps, which read within 0.002 % of 1e-4 on one sample at each corner, in about 60 % of the CPU time of the old 200 ns decks.

- **Loop gain with the wrong sign of Ti.** The first double-injection formula took the current into the core as the returned one, and gave phase margins near 270 degrees. Worked through a driver with output impedance Zo and load Zl: Ti must be the current into the driver over the current into the load, so that T = A Zl/(Zl + Zo). The loop benches now use that form.
- **Measures on `v(outp,outn)`.** In a `.control` run, `meas` found no such vector, and a `.meas` line with `param='-x*1e6'` gave no value. The benches compute `vd = v(outp) - v(outn)` and their figures with `let` after the run.
- **Vectors across plots.** After a second analysis, vectors of the first plot were out of reach (`max` also clashes with the kit's two-argument function). The benches print a figure in the plot where it is made, or carry it in a `set` variable.
- **Start-up never settled by a filtered output.** Each chop edge dips the output by several percent even after a 2 us filter, so a band on the filtered output was never met. The bench now takes the chop-period average for every start time, which the repeating edge transients leave flat.
- **`alterparam` with `reset` fails on the kit's models** (`swx_nrds` undefined). The trim search alters the select and input sources instead, which keeps the mismatch sample.
- **A_P margin overstated by a hand copy.** booster_loop.sp copied one side of the core with stale sizes and gave 68.5 degrees at tt and 66.8 at ff_hot. Broken in the core that signoff hands the bench, the same cells give 66.6 and 64.6. The loop benches now split the loop's net in the handed netlist (finding 13).
- **CCII f0 misread.** The old ccii_loop printed the unity-gain frequency of the left loop, broken alone, as f0 (3.2 MHz on the first core). The CCII current transfer gives f0 of 1.5 MHz and tau0 - tauz of 99 ns on the first core, and 2.0 MHz and 76 ns at tt on the second. ccii_loop now prints both from the transfer.
- **DC loop gain read at 10 Hz.** At gain 1 that understated the loop gain by 14.7 dB. The loop sweeps now start at 0.1 Hz and check that the phase there lies near the real axis before the sign is read.
- **Common-mode CCII loop off the axis at 0.1 Hz.** With both gates broken and driven in phase, ccii_loop stopped at gains 1 and 12 with a loop phase of -55 to -77 degrees at 0.1 Hz. The phase puts the common-mode loop's first pole at 25 to 70 mHz there. Our reading is that in common mode the X node has no resistive path to ground at low frequency, which no run has isolated. The ccii_loop sweep starts at 1 mHz.
- **OTA offset search missed the level at the new gain.** With 101 to 117 dB of OTA gain, the last 0.1 uV step of ota.sp's search moved the output by about 78 mV, so at ff, -20 C, 1.98 V it stopped 1.6 mV from the level and the bench printed 0 dB at 0.5 V input common mode (crossings run). A fourth step of 2 nV lands within 0.002 mV.
- **NaN taken as a number.** Tcl's `string is double` accepts NaN, so the first follower table script would have tabled a NaN reading. Its tcltest case for a garbled value caught it, and the script now takes only plain decimal numbers.
- **wrdata files in the project root.** A command bench starts in the project root, so relative output paths landed there. The loop benches run ngspice in $SIGNOFF_DIR.
- **NaN and an empty window in the lock-in reading.** The tcltest cases of `benches/measure.tcl` found that `read_table` and `read_params` took nan, inf and 0x10 as numbers, and that `check_periods` counted one period in a window of no length. A NaN would have stopped the correlation later with a Tcl error that names no file. Both readers now take only plain finite decimals, and a window whose end is not after its start fails. No printed figure moved, because no run had met either case. The check is now the one procedure `is_number` in `benches/measure.tcl`, which the loop benches, the model bench's fits, the follower table and the flow's report reading call as well. The loop benches and the model fits had still taken 1e400 and 0x10.
- **An overflowing trim reading.** The trim procedure's `number` took 1e400, which Tcl turns into Inf and which then gave code 0 with no error. Its tcltest case caught it, and the procedure now takes finite decimal numbers only.
- **out_of_reach given as text.** The output pole row took its three attempts as sentences in `out_of_reach`, which signoff reads as paths to record files, so the CI run of 01226cd stopped its spec check with a file name too long. The row went back to the pending list without the key, as before.
- **Test inputs dropped by .gitignore.** The OpenSTA logs that tests/flow.test reads were first written as .log files, which the repository ignores, so a clean clone would have lacked them. `git status --ignored` showed it before the first commit, and they are .txt files now.
- **Vector-mode model test read 0.07 % low.** With no output pole the chopped output jumps at each ck edge, and the trapezoid of the lock-in spreads the jump over one step. At a 5 ns step the in-phase output read 110.19 mV against 110.27 mV, and at 1 ns 110.25 mV, with nothing else changed. The test keeps the 5 ns step and a 0.2 mV tolerance, which still catches a factor of 2 or sin and cos exchanged. The model bench's paths all have an output pole near 100 ns, so their output has no jump.
