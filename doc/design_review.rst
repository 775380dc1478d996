wispflash design review
=======================

The plan was reviewed before any circuit was designed, and again later by reading the plan
and the specification. Each finding below has a failing case worked by hand, the fix that the
plan took, and the test or run that covers it. The state says what has been run in this
repository so far. Findings S1 to S4 come from the second reading, and T1 to T5 from a
review of the plan as revised after the first cut, with the first cut's netlists and figures.
C1 was found by simulating the drawn slices with the converter's own clock.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - ss, 0 C, 1.62 V, tap 1. With about 15 fF on VS and a pump sized for -0.2 V by voltage,
       VS reaches the pair's cut-off after 5 fC, DP and DN fall only 0.15 to 0.25 V and the
       latch never fires.
     - high
     - VS capacitance from a charge budget, C_VS at least 2 C_D dV_D / dV_S, as a pumped MIM
       plus an unpumped MIM ballast that together pump VS to about -0.2 V.
     - ``slice_delay`` at ss_cold on tap 1 (VS after the pump and at latch release),
       ``ramp`` at ss_cold
     - fixed. VS is still below VSS at latch release at ss_cold (``slice_delay``)
   * - R2
     - Tap 1. Fifteen steps must reach 40 mV with no step above 3 mV, a window of 1.125, while
       I/gm spreads by 1.3 to 1.4 over the corners. A unit sized for 3 mV at ff_cold leaves
       about 33 mV of range at ss_cold.
     - high
     - Unit scaled per tap, complementary arrays. A pump level set by a replica of the input
       pair is the planned remedy if the corners still spread the step.
     - ``trim`` bench over the corners
     - open, listed. On the drawn slices and the converter's clock the largest step of slices 1
       and 7 is 2.1 mV to 2.7 mV at the four corners, but the range each way is 21 mV to 35 mV,
       against 40 mV
   * - R3
     - tt, tap 4, offset -8.9 mV, step 3.0 mV. The search truncates to -2 and leaves -2.9 mV,
       and with 1.7 mV of tap error the decision at tap - 4 mV is wrong.
     - high
     - A half-weight unit on the correction side after calibration centres the residual
       within half a step. The ±4 mV row has an error budget with 1 mV of margin.
     - ``ctrl_bench`` around the real-number model with offsets at 0.1, 0.49, 0.51 and 0.9
       of a step, both signs, and at the ends of the range; ``trim_mismatch`` decisions at
       ±4 mV, and ±1 to ±4 mV in ``make trim_margins``
     - open, listed. The half unit is built and ``ctrl_bench`` gives no failure on the
       nominal model, but ``trim_mismatch`` has 0 to 3 wrong decisions in 9 of 20 samples,
       because the thresholds move between calibration and conversion
   * - R4
     - tt and ss_hot, taps 4 and 5. Seven slices kick in phase, and the ladder's slowest mode
       (6.57 R C) leaves about four times the error of one slice, which calibration cannot see.
     - high
     - Tap capacitors of at least 3 pF sized from the seven-slice case. The ``kickback``
       bench runs all seven slices on the ladder.
     - ``kickback`` at ss_cold and ss_hot
     - fixed. On the drawn slices, after calibration, 0.231 mV at ss_cold and 0.240 mV at ss_hot
       at the next sampling edge
   * - R5
     - Every corner. The d_cosim shim tests bit i with a 32-bit integer, so bits of a wider
       port are garbled and done, cal_en and THERM become copies of trim bits.
     - high
     - Every d_cosim port at most 31 bits, port order taken from the header that vlnggen
       writes.
     - loopback deck that walks a one through every bit of every port
     - fixed. 53 bits walked with none wrong, and a 32-bit port is refused by the build
   * - R6
     - tt, 200 MHz after done. About 80 clocked flip-flops at 46 fJ a cycle draw 0.7 mW, so
       the macro exceeds 1.2 mW.
     - high
     - Calibration registers behind a sky130_fd_sc_hd__dlclkp clock gate that closes at done.
     - flow power after done, logic bench check that no calibration register changes after
       done
     - gate built, and ``ctrl_bench`` sees no register change after done. ``ctrl_flow`` gives
       0.194 mW after done against the 100 uW budget (THERM and its fan-out), so the power
       goal is missed and listed
   * - R7
     - ff, 0 C, 1.98 V. Comparator outputs reset about 0.2 ns after the falling edge while a
       routed clock tree reaches the capture flip-flops 0.2 to 0.3 ns after it.
     - medium
     - A set-reset output latch in the slice holds each decision for the cycle, and the
       controller captures at the next rising edge.
     - ``ramp`` at ff_cold, flow hold slack
     - latch built, and ``ramp`` at ff_cold has no wrong code. ``ctrl_flow`` meets hold
       (0.21 ns) with the cmp input delays from the slices
   * - R8
     - ss, 0 C, tap 1. One-sided trim loading at codes ±15 makes the loaded side fall 19 to
       25% less, so it may never release the latch.
     - medium
     - Complementary trim arrays keep C_DP + C_DN constant. The VS reservoir keeps 20% margin
       at codes ±15.
     - ``slice_delay`` at ss_cold with the trim at +15 and -15
     - fixed. At codes +15 and -15 every drawn slice decides 5 mV beyond its trip points within
       1.92 ns at ss_cold on the converter's clock
   * - S1
     - Slice 1 has a 40 mV offset and calibrates at 0 C, then the die warms to 85 C without a
       reset. The offset stays, but the trim's input-referred value follows I/gm and grows by
       about a quarter, which leaves the threshold about 10 mV off.
     - high
     - A trim step that tracks temperature (for example through the pump level), and a row
       that loads codes found at 0 C into an 85 C run and the reverse, with mismatch.
     - cross-temperature trim run
     - open, listed. A scratch run of the slice at tt, 1.8 V shows the trim's shift growing
       by 1.15 (tap 1) and 1.23 (tap 4) from 0 C to 85 C, so the case holds
   * - S2
     - A fixed unit sized for 3.0 mV at the largest corner gives 2.3 mV at the smallest and
       only 35 mV of range, so the replica-set pump level of R2 is certain to be needed, and
       the slice has no port, budget or start-up row for it.
     - high
     - The compensated pump drive goes into the architecture with its port, power budget and
       start-up row, and a step spread below 1.12 over the corners is required before the
       slice is drawn.
     - ``trim`` bench over the corners, start-up row of the bias block
     - open, listed. Scratch runs give a step spread of 1.54 at tap 1 and 2.6 at tap 7 over
       the four corners, so the case holds
   * - S3
     - The ``trim`` bench measures codes 0, ±1, ±7, ±8 and ±15 only. Bit weights of 1, 2.5, 3.5
       and 8 units give the same five thresholds as an ideal array, while the real step from
       code 1 to 2 is 1.5 units.
     - medium
     - The bench also measures codes ±2, ±3, ±4 and ±14, and takes the largest step from
       adjacent codes only.
     - ``trim`` bench
     - built. The ``trim`` bench measures every code of both signs and takes the largest step
       from adjacent codes only
   * - S4
     - Tap 7 has about three times the pair overdrive of tap 1, so the same trim unit gives a
       step about three times larger. One drawn slice has one fixed unit, so the upper taps
       would miss 3 mV once the extracted slice replaces the schematic.
     - high
     - The trim unit is a parameter of the layout script, which generates a separately named
       slice for each tap, each with its own DRC, LVS and extraction.
     - drawn slices per tap
     - fixed. Seven slice cells are drawn from one routine with each tap's values, and each
       passes DRC and LVS and is extracted
   * - T1
     - The pair's headroom before cut-off is about 0.3 V at tap 1 and 0.9 V at tap 7, so one
       bias level shared by every slice would need about eight times more swing at tap 7 than
       at tap 1 to hold the step, more than the pump's whole depth.
     - high
     - ``wf_bias`` corrects each tap on its own, with the lever chosen from the step's
       measured sensitivity to process, supply and temperature at taps 1, 4 and 7.
     - ``trim`` at slices 1 and 7 over the four corners, ``make trim_all`` for every slice
     - open, listed. Three ``wf_bias`` attempts failed and the block is not in the design. On the
       drawn slices the ``trim`` bench meets the 3 mV step at slices 1 and 7 at every corner on the
       converter's clock, but the range is 21 mV to 35 mV each way against 40 mV
   * - T2
     - ss_hot and ff_cold. A res_high_po copy of the 50 ohm source moves 14% to 19% at the
       resistor corners while the source does not, which leaves 0.6 mV to 1.3 mV of the kick
       shift, and with the tap term the ss_cold budget at tap 4 adds up to 4.1 mV.
     - high
     - The kick is cut at its source by devices in a fixed ratio to the input pair, and the
       budget gives the VIN kick 0.3 mV and the tap term 1.2 mV.
     - ``make cal_conv`` (threshold of every slice in calibration and in conversion, no
       mismatch, four corners), ``trim_mismatch`` at every corner and seed
     - open, listed. Kick cancellers at the source (a copy of the input device on each input,
       driven from CLKB) are in the design; ``make cal_conv`` gives at most 1.9 mV at tt and 6.9 mV at
       ss_cold on the final cells, against the 0.3 mV share
   * - T3
     - ss, 1.62 V, tap 1, calibrated at 0 C with a 2.67 mV step at code 9.5. If the step
       reaches 3.0 mV at 85 C, the threshold moves by 3 mV, and with the residual it lands
       4.5 mV off.
     - high
     - ``wf_bias`` also targets the trim's drift from 0 C to 85 C (at most 5%). A
       cross-temperature run gives the worst error, and the datasheet the temperature change
       after which RST_N must be pulsed.
     - ``make cross_temperature``, ``trim`` at 0 C and 85 C
     - open, listed. The trim drifts 12% to 33% from 0 C to 85 C; the cross-temperature run at tt
       gives 4.07 mV, so the datasheet must ask for a new RST_N pulse after about 83 C of change
   * - T4
     - The power table counted ``wf_bias`` twice and gave the slices less than the first cut
       drew (760 uW against 836 uW measured).
     - medium
     - One line for ``ramp.power_mw`` with ``wf_bias`` in it (950 uW), one for the logic
       (100 uW), and a 30 uA quiescent target for ``wf_bias``.
     - ``ramp`` at tt, the power goal with the logic
     - open, listed. ``wf_bias`` is not built, and ``ramp`` gives 1.553 mW at tt on the compact
       drawing of the slices (1.708 mW on the first drawing), over the 1.2 mW limit, after three
       recorded attempts
   * - T5
     - The CI budget was full before the ``trim``, ``bias_startup``, model and layout runs
       and the faults were counted: about 300 CPU minutes.
     - medium
     - Start-up clocks the slices only over its last 200 ns, faults aim at short benches,
       ``trim_mismatch`` is shortened first, and 60 minutes is the hard limit.
     - a timed CI run on a clean clone
     - open. A clean-clone CI run took 62.5 minutes once the converter benches simulated the
       drawn slices. With KLU in the sign-off configurations, ``ramp`` takes about 20 minutes a
       corner and ``trim_mismatch`` about 11 minutes a sample under full load, and a clean-clone
       CI run took 47.4 minutes. On a slower machine the clean-clone run on 10d5b03 took 70.6
       minutes, so ``trim_mismatch`` now runs only the ±4 mV decisions that its row judges
       (about 11 minutes a sample there) and the 1 mV to 3 mV decisions moved to
       ``make trim_margins``. The run on a6f2c47 then took 68.1 minutes on that machine, 15 of
       them in the model fault, so the 60-minute limit is not met there
   * - C1
     - ss_cold. wf_clkbuf gives CLKC a 343 ps rise, and slice 7 takes 2.27 ns at 5 mV.
     - high
     - wf_clkbuf resized for a 120 ps rise
     - ``slice_delay``, seven slices on wf_clkbuf, 25 ps step, ss_cold and ss_hot
     - fixed
