Kakvec design review
====================

The plan was reviewed before design work started, by readers who had no part in
it and who worked concrete cases through it by hand. A second reading of the plan
and the specification added rows S1 and S2. The first build on transistors was
then reviewed by reading its netlists, benches and notes and by running its
benches at the corners and crossings, which gave rows 11 to 18. The drawn core
and the plan for the OTA handoff were reviewed in the same way (rows 19 to 22
and H1 to H4). Every fix below is in the design, except where the row says that
the case stays open. The last column names the bench, run or test that covers the
case.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, gain 40, inputs at 0.9 V, power-up. With Y on the OTA's non-inverting
       input and M1 inverting gate to X, the CCII loop is positive and X latches at
       a rail.
     - high
     - Y goes to the OTA's inverting input and the R1 sense tap to its
       non-inverting input.
     - ``ccii_loop`` prints the DC sign of the loop gain beside the phase margin;
       ``function_typical`` at tt
   * - 2
     - ss_cold. An nfet_01v8 pair in A_N has a threshold near 0.74 V with body
       effect while a strongly inverted pfet_01v8_lvt M22 needs about 1.0 V of
       Vgs, so the booster output cannot reach the M22 gate and M2 falls into
       triode.
     - high
     - Simple pairs kept. The input device's threshold must exceed abs(Vgs(M22))
       by 50 mV, met by device choice or a level shift, with M22 and M44 in weak
       inversion and their wells tied to their sources. Thresholds measured per
       flavour before sizing (design notes).
     - ``booster_loop`` prints each booster input device's saturation margin at
       every corner; top benches at ss_cold
   * - 3
     - ss_cold. A pfet_01v8 M1 puts its gate near 0.27 V, below the folded
       cascode's output floor, so the OTA gain collapses and the trimmed gain
       drifts by about 1 %. The lvt input pairs also lose their overlap.
     - high
     - M1 and M2 as pfet_01v8_lvt with the area for a 0.4 % copy sigma, OTA output
       reaching the M1 gate with 100 mV spare, OTA gain of 80 dB or more at every
       corner, pairs overlapping by 100 mV at ss_cold.
     - ``ccii_loop`` prints the OTA DC gain and output margin; ``cm_sweep`` at
       ss_cold; ``gain_trimmed``
   * - 4
     - Any corner, a common-mode disturbance. The boosted output node and a
       high-impedance vcmfb node give two low poles, so the CMFB loop has almost
       no phase margin.
     - high
     - The CMFB amplifier drives a diode-connected nfet that mirrors into a
       quarter of M4, so vcmfb is low impedance and the output capacitance is the
       one dominant pole.
     - ``cmfb_loop``; ``startup``
   * - 5
     - ss_cold, trim code 16. Trim pass gates in series with R2 give a 0.6 % step
       from code 15 to 16 and drift from the trim point, and wide switches leak at
       ff_hot.
     - high
     - outp and outn are taken from R2 taps through sense switches that carry
       only the load current. All resistors come from one unit geometry.
     - ``trim`` prints the steps from the chosen code to both neighbours;
       ``gain_trimmed``
   * - 6
     - Every sample, trimmed at 27 C and checked at -20 C and 85 C. The error
       shares added to 0.32 % against 0.3 %, and one temperature end adds to the
       quantisation.
     - medium
     - Steps within 0.23 to 0.27 %, shares of 0.135, 0.08, 0.05 and 0.02 %.
     - ``gain_trimmed`` with the untrimmed error printed beside it
   * - 7
     - tt, gain 40. With a 12 uA OTA, f0 is near 1.5 MHz and fz lies above it; the
       chop-edge loss 4 f_chop (tau0 - tauz) moves with temperature and across the
       common-mode range.
     - high
     - No f0 = fz target at gain 40; f0 of 4 MHz or more with fz at or above it;
       OTA pairs biased from a constant-gm reference, gm within 20 % across the
       input range, 2 x 25 uA for the OTAs.
     - ``gain_trimmed``; ``cm_sweep``; ``ccii_loop`` prints f0, fz and
       tau0 - tauz
   * - 8
     - top_78k with a 30 degree test phase. With ck_q lagging, atan2(Q, I) reads
       -30 degrees, and an undefined phase reference hides a clock period of
       latency.
     - medium
     - ck_q leads ck_i by 90 degrees; the phase is the input's at the clk edge on
       which ck_i rises; later delay counts as error; benches use 30 degrees.
     - ``top_78k`` and ``top_250k`` phase figures; the ``logic`` bench checks the
       ck_i and ck_q edges against clk for k = 2 to 100 in both quad settings
   * - 9
     - Lock-in sweep, div changed from 32 to 10 at count 100. An equality compare
       runs the counter to 511 and freezes S1 to S4 for 41 us; div = 0 stops
       chopping.
     - medium
     - div, quad and chop are taken at the counter's wrap with a compare of
       count >= 4k - 1, and k below 2 acts as 2.
     - ``logic`` bench cases for div changed mid-run (32 to 10 at count 100 and
       four more), div 0 and 1, reset mid-run; the planted fault
       ``wrap_equality`` (an equality compare at the wrap) is caught by that
       bench with 152 failures
   * - 10
     - CI on a 2-core machine. About 67,000 time points for top_78k and two to
       three CPU-hours in all approach the CI time limit.
     - medium
     - The whole signoff run stays under 90 CPU-minutes, no transient over
       60,000 time points, block benches drive ck directly.
     - every transient bench prints its time points; the CI log prints the run's
       wall time
   * - S1
     - Lock-in benches demodulate inside the amplifier, so the required 20 kHz
       chopped operation with a digital lock-in on the output never reaches the
       lock-in rows, and the output pole (half of R2 with 1 pF and strays) drops
       out of every figure.
     - medium
     - The top benches run 20 kHz chopping with a sine and cosine correlation of
       the output over whole chop periods (see row 11).
     - ``top_78k``, ``top_250k``, ``top_1m25``
   * - S2
     - No pin shows the phase of ck. After reset or a change of div the new period
       starts at a wrap that the user cannot see, worth up to 22.5 degrees at
       78.125 kHz.
     - medium
     - A registered output ``sync`` is high for the clk cycle in which ck_i rises,
       and t = 0 is defined by it. While rst_n is low the held settings follow
       the pins, so the first period after reset already has the pins' k. The top
       benches take their phase reference from ``sync`` alone.
     - top benches; the ``logic`` bench checks sync on every clk cycle and the
       first period after reset at the pins' k; ``logic_reset``

Review of the first build
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Lock-in rows in the specification's operation, gain 40: the output pole
       (R_out 155 to 204 kOhm with 1.2 pF, 644 to 870 kHz) gave -0.92 dB at
       250 kHz and -9.8 degrees at 78.125 kHz at ss_cold, with under 0.1 dB and
       0.3 degree of margin.
     - high
     - The top benches run lock-in mode. Every resistor is one unit of a third the
       value, so R_out is about 60 kOhm. M1 and M2 are smaller and degenerated, Cc
       is halved and Cz no longer loads the gate above gain 1 (design failures,
       Output pole and copy drift). Vector mode keeps rows of its own.
     - ``top_78k``, ``top_250k``, ``top_1m25`` at every corner; rows
       ``vector_mag_78k``, ``vector_phase_78k``, ``vector_mag_1m25``
   * - 12
     - Whole-macro transients with the logic through d_cosim: ck periods one clk
       short and "time is behind vtime" in the log, so the figures did not count.
     - high
     - kakvec_ctrl is synthesised by Yosys into generic gates that run as XSPICE
       digital cells, whose state backs up with a rejected step. Every whole-macro
       bench counts the clk cycles of each ck period in its windows and checks
       its log, and prints no figure otherwise.
     - every top and vector bench and ``startup``; ``top_78k`` at test phases of
       120 and 250 degrees
   * - 13
     - booster_loop measured a hand copy of the core with stale sizes.
     - high
     - The loop benches are command benches that split the loop's net in the
       netlist that signoff hands them.
     - ``ccii_loop``, ``cmfb_loop``, ``booster_loop``; ``core_booster`` in the
       core's own configuration
   * - 14
     - startup could pass on a reference that never started or a loop stuck at a
       rail.
     - high
     - settle_us is the whole run unless the final differential output is within
       2 % of 40 times the input and the output common mode within 30 mV of
       VDD/2.
     - ``startup`` at every corner; 1 ms ramps at ss_cold and ff_hot (hand
       runs on the 42/1 cut of the core, both settled within the bands)
   * - 15
     - Loop benches printed 180 + phase at the first crossing whatever the DC sign.
     - medium
     - The printed margin is the worst over every crossing, and -180 when the DC
       loop gain is negative or below 1.
     - the three loop benches; a swapped OTA input in a copy printed -180
   * - 16
     - M33, M44 and the nfet cascode replica had their bodies at their sources,
       which needs a deep n-well.
     - medium
     - Every nfet body in the core is at vssa.
     - the headroom figures of the core at the corners and crossings (design
       notes); LVS of the drawn core (``signoff/kakvec_core.toml``), whose
       nfets all sit on the one substrate net
   * - 17
     - The core netlist was written by a script, flat, with no dummy units.
     - medium
     - The core is hand-written SPICE with small subcircuits (resistor unit,
       strings, pass gates, tap cell, booster swap, boosters) and its dummy units.
       The compensation network is a schematic leaf of its own, ``kakvec_comp``.
     - LVS of the drawn core against it (``signoff/kakvec_core.toml``)
   * - 18
     - gain_trimmed at ss_cold and 85 C read -0.56 % over ten samples, while the
       same corner without mismatch moved -0.16 %.
     - high
     - Sensitivity runs show the copy pair as the mismatch that drifts. M1 and M2
       are degenerated by seven resistor units and sized so that the gate keeps
       the OTA in its range at ff_hot (design failures, Output pole and copy
       drift).
     - ``gain_trimmed`` with the untrimmed error printed; the copy pair turned
       out not to be what drifted (row 22), and the row is met since the OTA
       change


Review of the drawn core
------------------------

The drawn core was reviewed by reading its netlists, benches, pending list and
notes, by running CI on a clean clone, and by running variants of the lock-in,
start-up and trim benches on the reduced extraction. Rows 19 to 22 came from it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The trim bench kept the 27 C reading of one run in a file beside the run
       folders and the run at the other temperature read it back (30 of 60 runs
       in CI), a result shared between runs.
     - medium
     - Every trim run makes its own reading at 27 C and 1.8 V. The CI time this
       costs is in the design failures (CI time).
     - ``trim`` at every corner and sample, each run folder with its own
       ``trim_point`` deck and log
   * - 20
     - The pending list and the design failures spoke of other documents as the
       owners of targets (CI time, OTA output margin, CCII bandwidth, copy
       sigma).
     - low
     - Targets of our own are stated with their reasons in the design notes
       (Targets of our own), and the pending rows and failure notes name them as
       ours.
     - reading ``signoff/pending`` and the design failures
   * - 21
     - The crossings table predated the last OTA change and was not run again.
     - medium
     - Each block's shortest bench ran again at the eight crossing columns after
       the OTA change, and the table was replaced.
     - the crossings table in the design notes
   * - 22
     - gain_trimmed at -0.452 % (ss_cold, -20 C, 4 of 60 outside). The OTA
       handed its tail between its pairs at VDD/2, so at the trim's common mode
       of 0.9 V the blend of the pairs' offsets was a gain error of the X
       follower (-0.47 to +0.65 % at tt over ten samples) that moved with the
       supply. The copy ratio moved under 0.04 %.
     - high
     - The switch point sits below the operating band, on a replica of the n
       pair's floor (design notes, OTA input crossover).
     - the follower sweep before and after (``benches/follower.sp``, design
       notes); ``gain_trimmed`` over its 60 values, met

Review of the OTA handoff plan
------------------------------

The plan's section on the OTA input crossover was reviewed with the
specification and the OTA netlist, by sweeping the OTA with its bias alone with
the switch gate on the divider and on a fixed source. Rows H1 to H4 came from
it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The routes are not equal. A handoff wide enough to cut the worst sample's
       drift would be wider than the input range at 1.62 V, larger pairs would
       need 100 times the area, and a degenerated switch buys about 2x.
     - high
     - The switch point sits below the operating band. Larger pairs were tried
       as a supplement and rejected, because at four times the area the CCII
       margin fell to 32 degrees.
     - ``make follower`` with no mismatch at three corners and over ten
       samples at tt, each at three supplies and three temperatures (design
       notes, OTA input crossover); ten samples at ss_cold and ff_hot were not
       run
   * - H2
     - The low window is narrow: the n tail leaves saturation near 0.55 V at
       ss_cold. The error peak stays inside the input range.
     - high
     - The switch reference is an lvt diode at the n pair's density on a
       resistor carrying a PTAT copy of the bias, 0.568 to 0.593 V over the
       corners, with 63 to 71 mV of n tail margin at the switch point. The gain
       change across the range with mismatch stays a listed miss (pending row
       ``cm_sweep_mismatch``).
     - ``ota.sp`` prints ``vref_v``, ``ntail_margin_mv`` and
       ``p_share_0v9_pct``; ``cm_sweep`` over ten samples at ss_cold and
       ff_hot (runs outside CI, design notes)
   * - H3
     - Temperature alone moves the handoff's slope, so a check against supply
       alone would miss part of the drift.
     - medium
     - The follower sweep runs at -20, 27 and 85 C and at 1.62, 1.8 and 1.98 V
       against each sample's own 27 C, 1.8 V reading.
     - ``make follower``
   * - H4
     - The no-mismatch drift at ff_hot and 85 C was mostly static: the follower
       error moved by -0.10 to -0.21 % from 27 C to 85 C at ff.
     - medium
     - Traced to the OTA's gain in the circuit, which fell to 3,900 at ff and
       85 C because the M1 gate sits 0.5 V below vdda and left the p cascode
       0.215 V. The p cascodes are now lvt devices regulated by one-transistor
       boosters, which took that gain to about 60,000.
     - ``make follower`` with no mismatch at ff; the trim bench's
       ``drift_pct`` with no mismatch at each corner and both temperatures
       (design notes); ``gain_trimmed``

Review of the CCII loops
------------------------

The CCII loop bench was run with both gates broken at once.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ff_hot, gain 40. The two CCII loops in phase had 37 degrees, which the
       one-sided break hid.
     - high
     - Ccm doubled by a second MIM layer stacked over the first.
     - ``ccii_loop`` in both modes; row ``ccii_cm_phase_margin``
