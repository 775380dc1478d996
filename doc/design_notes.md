# wispflash design notes

Each entry records a design failure met while building the macro: what failed, its cause and its fix. Attempts at a limit that is still missed are recorded here too, with the run that measured them.

## Slice

**The trim step depended on TRIM_S at code 0.** The threshold moved by 2.5 mV when only the sign changed. The NAND pull-up that drove each trim control line changed strength with TRIM_S, and DP and DN couple strongly into those lines through the capacitors' off capacitance (about half the on value). Every control line is now driven by an inverter fed from a NOR, so its drive does not depend on the sign.

**The trim was too weak (about 50 mV for a whole unit of ΔC/C).** VS rose to 0 V during evaluation, and the pair went near weak inversion (the lvt threshold is about 0.5 V to 0.55 V at L=0.15). The VS reservoir was made larger and pumped deeper, and the trim unit wider.

**Wrong decision at ss_cold, code 0, 5 mV below the tap.** The cascode nodes XP and XN kept a charge that depended on the previous decision, because the pair alone could not empty them during reset. Reset switches were added on XP and XN.

**signoff rewrote `.param` lines inside a subcircuit.** Expressions were moved into the instance lines. In control blocks, `>` and `<` in a `let` parse as redirections, so `gt` and `lt` are used.

**The calibration switch missed its 500 ohm limit (15 kohm at 0.9 V, ss, 1.62 V).** With 1.62 V of gate drive, an input near mid-rail leaves both devices of a standard-threshold transmission gate near their thresholds. The switches are now nfet_01v8_lvt 20 um and pfet_01v8_lvt 40 um at L=0.35, which gives 443 ohm at 0.9 V and 0 C (scratch DC sweep, ss, 1.62 V).

**The set-reset latch's stacked pfet node reached 2.14 V at ff_cold.** A gate kicked the floating node between the series pfets above VDD. The output latch is now a cross-coupled inverter pair with one set and one reset nfet, and has no stacked devices.

**Dropping the dummy inverter on Q moved the threshold by 9.5 mV.** Q and QB were loaded unequally, and the imbalance fed back into the latch. The dummy stays.

**NAND-driven trim lines made the step asymmetric (+2.0 mV and -4.0 mV at tap 1).** A NAND's pull-up strength depends on TRIM_S. One inverter drives each line.

**Small trim units starved DP and DN at the upper taps.** Scaling the unit down to reach a 3 mV step left the comparator without gain: at tap 6 a unit of 0.3 gave 9.0 mV and 0.15 gave 11.2 mV, and below about 0.08 no threshold could be found. The step at the upper taps cannot be set by the unit alone.

**Overvoltage at ff_cold (not yet mended).** When the trim code changes from +15 to -15 during calibration, the control lines kick DP above VDD and a DP trim capacitor sees 2.44 V from gate to bulk. In conversion, LT is kicked above VDD when CLKB rises and a latch pfet sees 2.09 V. Weaker line drivers let the disabled lines overshoot to 2.19 V while DP precharges, and a 2 um precharge pfet traded one case for the other (2.11 V and 2.31 V), so both were reverted. A series switch under each trim capacitor, so that the control lines see only switch gates, is the likely fix.

**The offset before trim came from the latch side (sigma 39 mV at tap 1).** A scratch study over 16 seeds (tt, code 0, threshold by bisection) gave 39 mV with the first comparator, 33.5 mV with a pair four times larger and 12.6 mV once the release transistors and the latch devices were enlarged as well. The latch's own mismatch is referred to the input through the preamplifier's low gain at the moment of release. The pair is now 8 um by 0.3 um, the release transistors 4 um by 0.3 um and the latch 2 um and 4 um by 0.3 um, which gives 6.6 mV at tap 1.

**The upper taps lost their gain (tap 7 sigma 64 mV, 3 of 16 seeds with no threshold within 100 mV).** The VS reservoir was sized from the charge budget at tap 1, where VS may rise only about 0.3 V before the pair cuts off. At tap 7 VS can rise about 0.9 V, so the same reservoir let the pair empty both DP and DN onto VS (both fell to about 0.23 V by 0.8 ns at tt) before the latch resolved, and the input lost control of the decision. Fixed DP/DN loads helped only partly. The reservoir (pumped MIM and ballast together, so the pump depth is kept) now scales per tap, from 1.5 at tap 1 to 0.24 at tap 7. Tap 7's sigma fell to 9.2 mV and every tap's threshold is monotonic in the code at all four corners (scratch bisection, codes 0, ±1, ±7, ±8, ±15).

**The reservoir cannot scale below 0.227.** The pump capacitor then reaches the kit's 2 um minimum side, so taps 5 to 7 keep a small fixed load on DP and DN (`load` 3 to 7) in place of a smaller reservoir.

**Tap 1 at ss_cold and tap 7 at ff_cold are short of trim range (attempt 1 at decisions_after_trim).** With the per-tap reservoir, the downward range is 25.3 mV at both, against 3.5 sigma of 26.1 mV (tap 1) and 32.3 mV (tap 7). At tap 7, ff_cold, a heavier load stops DP at about 1.03 V so the latch never releases, and more reservoir raises the ss_hot step (reservoir 0.25 with load 7 gives 30.2 mV at ff_cold but a 6.09 mV step at ss_hot). Making the pump independent of the ballast, so that the upper taps can have a smaller reservoir, is the next step.

**Widths of 5 um to 7 um in the trim array abort ngspice at ff_cold.** A load of 5 (5.42 um) and a unit of 0.4 (a 5.86 um trim device) fell into the kit's bad nfet bin. The chosen values avoid it, and `wf_trim` says so.

**The switched trim left the channel side of each capacitor floating.** In the first cut of the switched trim, each capacitor (gate on DP or DN) had its channel side grounded through an nfet switch and left floating while it was out. A switch that opens while DP already sits at VDD leaves its channel charge behind, which takes the channel side below VSS, and the capacitor then holds more than 1.98 V (2.09 V from DN to the channel side of a weight-1 capacitor, scratch stress run at ff_cold). A minimum pfet now shorts each capacitor to DP or DN while it is out, so no trim node floats. Its well sits on DP or DN. A switch that opens while DP is still low can take the channel side a little below VSS, and with the well on VDD the pfet's drain junction then saw 2.15 V (scratch run).

**The shorted trim loaded DP with its junctions.** A capacitor that is out hangs its channel-side junctions on DP. With 0.15 um gates the trim switched only 40% of the old trim's charge for the same unit (scratch charge study at tt). With 0.5 um gates and a base capacitor on every weight it switched as much, but put 60% more charge on DP and DN, and tap 7's latch then resolved too slowly at tt for its thresholds to be monotonic. Dropping the base on the weights of 4 and 8 gives 2.3 mV to 3.1 mV at tap 1, tt, with a unit of 1.0, and a clock-to-output of 1.29 ns at ss_cold (scratch, where a unit of 1.75 gave 2.74 ns; `slice_delay` gives 1.342 ns on the final cells). The step at tap 1 stays below 2.8 mV, because a unit of 1.25 gave only 2.5 mV for 1.53 ns.

**Tap 7 stopped deciding at ff_cold with a DP/DN load.** With a load of 4, or of 2 once the kick cancellers were in, DP and DN fell only to about 0.9 V at ff_cold, the latch resolved about 2 ns after the edge and the thresholds were not monotonic in the code. Tap 7 has no load now, and its unit is 0.34. In the trim bench its steps are 1.9 mV to 2.9 mV at ff_cold and 2.2 mV to 4.6 mV at tt. At ss_cold they are 6 mV to 8 mV near code 0 and grow to 32 mV on the DP side, where code +15 sits 226 mV above the tap, so the side that the trim loads hardly releases the latch there. The old trim with a load of 7 gave 4.5 mV to 8.4 mV near code 0 at ss_cold, and its code +15 also lay beyond 80 mV (scratch search).

**The weight of 4 came out light without a base.** Without a base the switch and short junctions of the weights of 4 and 8 no longer cancel. In the trim search at tt the weight of 4 was 0.3 of a step light at tap 1 and 0.8 at tap 7, so the step from code 3 to 4 was 1.7 mV at tap 1 and 0.8 mV at tap 7. Both capacitors of those weights are now 0.16 um wider, which gives 2.4 mV and 3.3 mV. With the final units the trim bench at tt gives steps of 2.1 mV to 2.7 mV at slice 1 (range +38.8 mV and -34.6 mV) and 2.2 mV to 4.6 mV at slice 7, whose largest step is from code 14 to 15 (range +56.4 mV and -44.3 mV).

**LT was kicked above VDD when CLKB rose.** The tail pfet's overlap and channel charge pushed the floating LT to 2.04 V as it opened at the start of reset, and QN followed it to 2.05 V (scratch stress run). An nfet on CLKB now holds LT at VSS in reset, which leaves the clock-to-output at ss_cold unchanged (1.316 ns against 1.315 ns, scratch). QN now falls faster at the start of reset and pulls QP to -0.05 V through the latch pfet's gate, which puts 2.03 V from QP to its well. Weaker pull-downs (0.5 um and 1 um long) let the falling CLKB take LT to -0.06 V and -0.17 V instead, so the minimum device stays.

**The slice misses the 1.98 V rule at ff_cold (row stress).** The `stress` bench runs slice 1 at ff_cold through trim codes 0, +15, -15, +15, -15, +15 in calibration and 10 conversion cycles with full-scale input steps, and takes every device and terminal of the slice from the simulated netlist.

| Run | Largest voltage | Held for 100 ps | Where |
|---|---|---|---|
| Scratch, cells before the switched trim | 2.361 V | 2.314 V | DP against VSS as the code changes from +15 to -15 |
| `stress`, ff_cold, schematic, switched trim and LT hold | 2.317 V | 2.166 V | CAL_EN against VDD as VIN falls by 0.8 V in conversion |
| The same run, calibration only | 2.138 V | | the half-unit decode node PP in the trim as TRIM_S rises |
| The same run, without the calibration switch and CAL_EN | 2.138 V | 2.035 V | held: the channel side of the weight-8 capacitor under its switch |

What remains comes from edges, not from floating nodes. A full-scale VIN step couples through the calibration switch's gate capacitance and takes CAL_EN to -0.34 V and CALB to 2.18 V. In the trim, the sign mux node PP or PN is briefly undriven while TRIM_S changes (2.14 V), and the channel side of a capacitor that is in dips below VSS while DP falls, under a switch gate held at VDD (2.05 V). Inverter outputs with light loads overshoot by 20 mV to 70 mV on their input edges (CLKP, OUT, the dummy output QD, CLKB), as does CLKC from the clock buffer (2.015 V). A plain chain of kit inverters at ff_cold overshoots to 2.04 V to 2.08 V and undershoots to -0.04 V (scratch run), so no switching node can meet the rule as an instantaneous limit at a 1.98 V supply.

**The trim misses its step and range rows (trim_step, trim_range).** The `trim` bench puts each chosen slice on the ladder at its own tap, with VIN through 50 ohm, and finds its threshold by bisection to 0.02 mV at codes ±0, ±1, ±2, ±3, ±4, ±7, ±8, ±14 and ±15. After calibration the half unit follows TRIM_S, so +0 and -0 sit one step apart, and the threshold at code 0 is their mean. The step is the largest difference between adjacent codes, and the range each way runs from code 0 to ±15. Each decision is a transient of its own, with a lead-in cycle far below the tap, and the threshold is read against the tap's level at the deciding edge. With the switched trim (units 1.0 at tap 1 to 0.42 at tap 7, reservoir 1.5 at tap 1, no DP/DN load) the schematic gives:

| Corner | Slice 1 step | Slice 1 range, up and down | Slice 7 step | Slice 7 range, up and down | `step_mv` | `range_mv` | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 3.11 mV | 38.8 mV, 34.6 mV | 4.83 mV | 60.3 mV, 48.2 mV | 4.83 mV | 34.6 mV | 170 s |
| ss_cold | 2.67 mV | 32.2 mV, 28.5 mV | 32.5 mV | 225.8 mV, 69.9 mV | 32.5 mV | 28.5 mV | 227 s |
| ss_hot | 3.19 mV | 37.0 mV, 33.3 mV | 36.6 mV | 268.5 mV, 83.0 mV | 36.6 mV | 33.3 mV | 252 s |
| ff_cold | 2.95 mV | 39.4 mV, 34.9 mV | 3.08 mV | 40.1 mV, 34.3 mV | 3.08 mV | 34.3 mV | 142 s |

At ss_hot and ff_cold slice 7 was run again alone with these cells, and the CPU times are those of the runs of both slices.

At tap 1 every step lies between 1.8 mV and 3.2 mV, and the largest is always the carry from 7 to 8 (3.11 mV at tt against 2.1 mV to 2.7 mV for the others), so the weight of 8 is heavy against the smaller ones. Tap 1 is short of range at every corner, most of all downwards. At tap 7 the upward steps grow with the code at the slow corners (7 mV or more near code 0, and 32 mV to 37 mV from 14 to 15, at ss), so its threshold runs away once DP carries most of the trim.

**The first trim search read the tap wrong by up to 0.22 mV at 85 C.** The tap was taken from the operating point, where the lead-in held VIN 0.2 V below the tap, and the off calibration switch leaked onto the tap. The lead-in now starts after the operating point, and every threshold is taken against the tap at its deciding edge.

**Sensitivity of the trim step.** Each factor was moved alone from tt, 1.8 V, 27 C, with the same cells (schematic, `trim` with slices 1, 4 and 7 in a scratch configuration that adds the corners). The table gives the largest step and the range up and down, in mV.

| Factor | Setting | Tap 1 | Tap 4 | Tap 7 |
|---|---|---|---|---|
| Process, 1.8 V, 27 C | ss | 2.60; 33.0, 29.5 | 2.50; 33.8, 30.0 | 4.08; 51.4, 42.8 |
| | tt | 3.11; 38.8, 34.5 | 3.21; 39.5, 35.1 | 6.85; 60.3, 48.3 |
| | ff | 3.62; 45.2, 40.2 | 3.18; 45.7, 41.0 | 6.06; 71.9, 54.2 |
| Supply, tt, 27 C | 1.62 V | 3.00; 36.4, 32.6 | 2.95; 41.7, 37.1 | 25.8; 197.5, 68.4 |
| | 1.98 V | 3.11; 40.2, 35.5 | 2.58; 35.4, 31.6 | 3.43; 45.8, 39.0 |
| Temperature, tt, 1.8 V | 0 C | 2.90; 36.6, 32.5 | 2.65; 37.2, 32.9 | 5.66; 58.0, 46.0 |
| | 85 C | 3.51; 43.1, 38.7 | 3.14; 44.3, 39.6 | 6.89; 74.5, 53.9 |

Process is the largest term at taps 1 and 4: from ss to ff at 1.8 V the range at ±15 grows by 37% at tap 1 and 35% at tap 4. Temperature comes next, with 18% to 20% from 0 C to 85 C against the 5% that the design target allows, and supply moves taps 1 and 4 by 4% to 10%, in opposite directions. Both large terms move the input pair's threshold, so a level that follows an lvt threshold can act on both. At tap 7 supply dominates: at 1.62 V the upward trim runs away (197.5 mV at +15, a 25.8 mV step), as it does at ss_cold and ss_hot, while at 1.98 V it is 45.8 mV. Process then gives 40% and temperature 28% upwards. The threshold at tap 7 near +14 is not monotonic in VIN at tt, so two searches with the same cells took different paths and gave 52.5 mV and 54.5 mV there, and the largest step as 6.85 mV and 4.83 mV.

**Attempts at the step window with `wf_bias` (trim_step, trim_range).** The lever was chosen from a scratch sweep of ideal levels at tt on slices 1 and 7, with the trim before the series switches. Raising the VS reset level by 50 mV cut the range by 13% at tap 1 and 21% at tap 7, lowering the pump's drive level from 1.8 V to 1.4 V cut it by 15% and 18%, and a cascode gate level of 1.4 V in evaluation stopped tap 7 deciding. At 85 C a reset level of 60 mV brought both taps back within 1.4% (tap 1) and 4% (tap 7) of their range at 0 C, so the temperature term can be held by a level that rises by about 0.7 mV/K. A reset level must take the charge that the pair dumps on VS every cycle (about 8 uA a slice at tap 1), which no follower within the 30 uA budget can sink, so each attempt moved VS with a level that is only ever sourced, or only drives gates. All three are scratch runs at tt, 0 C and 85 C, with the range up and down in mV.

| Attempt | Circuit | Tap 1, 0 C | Tap 1, 85 C | Tap 7, 0 C | Tap 7, 85 C |
|---|---|---|---|---|---|
| None | trim before the series switches, with kick cancellers | 32.9, 30.8 | 37.0, 34.8 (+12%, +13%) | 45.1, 38.5 | 59.9, 48.0 (+33%, +24%) |
| 1 | One lvt follower (40 um by 0.5 um) from TAP1 with a 21 kohm sink and 3.6 pF, driving the bottom plate of every slice's ballast in evaluation | 32.5, 30.0 | 36.9, 35.3 (+14%, +17%) | 35.8, 31.5 | 44.2, 37.8 (+23%, +20%) |
| 2 | An lvt clamp (20 um by 0.3 um) from VSS to VS, its gate at an ideal 0.35 V, so the pump cannot take VS more than a threshold below the gate | 31.2, 29.1 | 35.0, 32.9 (+12%, +13%) | 51.1, 42.8 | 74.1, 53.1 (+45%, +24%) |
| 3 | One lvt follower (200 um by 0.5 um) from VREFN for each slice, driving its own ballast plate, units 1.3 times larger | 27.2, 25.2 | 31.1, 28.7 (+14%, +14%) | 31.4, 30.9 | 36.8, 35.8 (+17%, +16%) |

Attempt 1 shared one level among the slices in the bench, and each decision started from the operating point, so the level held its unclocked value. At ss_hot it left tap 7 with a 9.3 mV step, and at ff_cold tap 1 with 25.0 mV of range. Attempt 2 checked the clamp with an ideal level before a divider was built, and the clamp changed little, because the pair's current, not the pump's depth, sets how far VS has risen when the latch releases. In attempt 3 each level was settled in a 300 ns clocked run and then set as the initial condition of every decision. VB1 rose from 97 mV to 153 mV and VB7 from 128 mV to 202 mV between 0 C and 85 C, but only 0.85 of that reaches VS, and the plate is driven through a switch while the pair is already discharging. Tap 7's drift fell by half, tap 1's did not move, both ranges fell below 32 mV, and slice 7 took a 17 mV offset at code 0 because its kick canceller was sized for the unshifted VS. No attempt holds the drift at code ±15 within 5% at both taps or narrows the spread over the corners, so `wf_bias` stays out of the product and the rows stay open with the figures of the first table.

**The weights of 4 and 8 came out light on the drawn slice.** The trim search (`signoff sim ... trim`, tt) on the extraction gave the weights of 1, 2, 4 and 8 as 1.00, 1.97, 3.02 and 7.40 steps at slice 1 and 1.00, 1.84, 2.06 and 5.83 at slice 7, so the code 3 to 4 carry went backwards at slice 7, and the schematic without wiring gave 1.00, 2.0, 3.9 and 8.0. Going from clear to set, a weight without a base trades its whole capacitor against the node of its half capacitor, whose strap and junctions stay on the other side, so it loses a fixed 1.5 fF or so, which is half of the weight of 4 at tap 7. The whole capacitor of those weights now has a base of 0.4 um, and the weight of 4 is drawn at 4.3. With the compact layout the search gave 0.99, 1.99, 3.74 and 8.13 at slice 1 and 1.00, 1.88, 3.78 and 7.55 at slice 7 at ff_cold before the weight of 4 was raised, and afterwards the largest step at ff_cold fell from 3.28 mV to 2.55 mV.

**Larger units for trim_range (scratch, not kept).** With the weights corrected, the largest step at ff_cold was 2.55 mV at slice 1, 2.19 mV at slice 2, 2.08 mV at slice 6 and 1.77 mV at slice 7, so the units of those taps were raised to 1.08, 1.0, 0.52 and 0.48 to bring each near 2.75 mV. The trim search gave 3.58 mV, 2.81 mV, 3.41 mV and 3.26 mV at ff_cold instead, and 3.51 mV at slice 1 at tt. The step does not scale with the unit, because the capacitors of weight 8 at slice 1 pass 4.5 um and split into two fingers, and slice 7's threshold at code 0 moved from -0.6 mV to +4.1 mV with the heavier DP and DN, which brought back a reversed step. The units were returned to their values in the tap table. The range at slice 7 with the larger unit was 18.4 mV at ff_cold and 25.5 mV at ss_cold.

**Slice 2 missed clock-to-output at code -15.** Once every slice was timed at codes -0, +15 and -15, 5 mV beyond its own trip points, slice 2 took 2.086 ns to a falling output at -15 at ss_cold with the new clock buffer (2.062 ns with the first one), while every other slice stayed below 1.92 ns. At -15 DN carries the whole trim and must win the release, and slice 2's reservoir (0.9) was the smallest against its unit (0.87) of the lower taps. With the reservoir at 1.2 slice 2 gave 1.716 ns at -15 and 1.729 ns at -0, and at 1.5 it gave 1.818 ns and 1.905 ns (scratch `signoff sim` of `slice_delay` at codes -15 and -0, ss_cold, drawn cells). The reservoir of tap 2 is now 1.2, drawn and extracted.

**The middle taps stopped resolving at ff_cold once the clock buffer was faster.** With the new buffer, the `model` bench found 13 decisions of the schematic slices 3 to 6 still unresolved at the end of the cycle at ff_cold, at 2 mV, 5 mV and even 10 mV, against 4 at 2 mV with the first buffer, and on the extraction slices 3 to 5 gave trip points 11 mV to 22 mV apart after decisions of either sign (scratch `signoff sim` runs). At tap 4 VS rose to 0.39 V and cut the pair off with DP and DN still at 1.1 V, so the release devices held both latch sides down and the latch barely released. With the first buffer DP and DN stopped about 20 mV lower, and 5 mV decisions still resolved, in up to 2.61 ns from the CLK pin. The reservoirs of taps 3 to 6 were raised, which lets DP and DN fall further before the pair cuts off, until the slow corner's collapse of both sides set the upper end (extracted slices, `slice_delay` at the three codes, longest of each slice):

| Reservoirs of taps 3 to 6 | ff_cold, slices 3 to 6 | Trip points apart at ff_cold | ss_cold, slices 3 to 6 |
|---|---|---|---|
| 0.65, 0.48, 0.38, 0.29 | 2.39, 2.37, 2.29, 2.01 ns | 19.8, 22.3, 11.4, 2.0 mV | 1.86, 1.74, 1.65, 1.72 ns |
| 0.78, 0.58, 0.46, 0.35 | 1.65, 1.65, 1.43, 1.23 ns | 0.8 mV or less | 1.67, 1.69, 1.80, 1.96 ns |
| 0.85, 0.62, 0.49, 0.38 | 1.33, 1.37, 1.23, 1.06 ns | 0.6 mV or less | 1.74, 1.76, 1.90, 2.11 ns |

The design takes 0.85, 0.62, 0.46 and 0.32. The shortest decision, at 300 mV and ff_cold from the CLK pin, fell from 0.56 ns to 0.48 ns with the faster buffer, so the controller's SDC now gives cmp a minimum input delay of 0.45 ns.

## Ladder and clock buffer

**The clock buffer's power budget could not be met at the planned load.** Sized for 40 fF a slice, the first buffer drew 263 uW at tt, and the 330 fF load alone costs 214 uW at 1.8 V and 200 MHz. The slice's CLKC input was measured at 11 fF, and the output stage was sized for it, which gives 109 uW at tt and 158 ps (rising) and 177 ps (falling) from CLK to CLKC at ss_hot. A slice whose clock input grows past about 25 fF needs the buffer resized.

**Slice 7 missed clock-to-output and the trim step with the converter's own clock edge.** The clock-to-output bench and the trim search drove CLKC from a 50 ohm source with 100 ps edges, timed slice 1 only, and measured 6 of the 15 steps of each sign. In a scratch run of all seven drawn slices on the ladder, with CLKC from wf_clkbuf and its 50 fF wire, each slice's input from its own 50 ohm source and every code at +3, CLKC rose in 343 ps (10% to 90%) at ss_cold. Slice 7 then took 2.266 ns to a falling output and 2.003 ns to a rising one, 5 mV beyond trip points that lay 4.8 mV apart, against 1.848 ns, 1.555 ns and 1.9 mV with the ideal edge. The buffer had been sized for a slice clock input of 11 fF, while each drawn slice takes 75 fC from CLKC on an edge at ff_cold (38 fF), so CLKC rose too slowly for the cascodes at tap 7, which conduct only once CLKC is well above the tap.

The buffer was sized again by hand, at ss, 1.62 V, 0 C, before any simulation:

| Item | Hand figure | Simulated |
|---|---|---|
| CLKC load: seven slices of 38 fF, the 50 fF wire and about 10 fF of the buffer's drains | 330 fF | |
| Rise wanted, so that tap 7 comes within about 30 ps of the ideal edge | 150 ps | 145 ps (`slice_delay`, ss_cold) |
| Mean pull-up current over the rise, 330 fF times 1.3 V in 150 ps | 2.9 mA | |
| Output pfet at 85 uA/um to 117 uA/um (pfet_01v8, ss_cold, Vgs of 1.62 V, Vds of 0.81 V to 1.62 V) | 25 um to 34 um, 35 um taken for CLKB's own edge | |
| Output nfet at 330 uA/um, for the same current | 9 um, 12 um taken | fall 116 ps |
| CLKB load: 47 um of gate and the input stage's drains | 70 fF | |
| Input nfet for CLKB to fall in about 70 ps, and input pfet for it to rise as fast | 4 um and 15 um, 5 um and 12 um taken | |
| Power at tt: 330 fF on CLKC and 70 fF on CLKB at 1.8 V and 200 MHz | 259 uW | 260 uW (scratch, seven slices, buffer supply alone) |

The variants below were run in the scratch bench above (ss_cold, every code at +3, slice 7's falling output is its slower edge); the widths are those of the input nfet and pfet and the output nfet and pfet.

| Widths (um) | CLKC rise | Slice 7 | Buffer at tt |
|---|---|---|---|
| 2, 4.8, 4.8, 14 (the first buffer) | 343 ps | 2.266 ns | 221 uW |
| 6, 4.8, 4.8, 35 | 144 ps | 1.932 ns | 245 uW |
| 4.8, 12, 12, 28 | 180 ps | 2.050 ns | 253 uW |
| 8, 12, 12, 42 | 124 ps | 1.964 ns | 270 uW |
| 5, 12, 12, 35 (the second buffer) | 147 ps | 1.872 ns | 260 uW |
| ideal 100 ps source through 50 ohm | 83 ps | 1.848 ns | |

The rise time alone does not set the figure. The first variant rises as fast as the one in the design but leaves CLKC's falling edge slow, which shortens the reset of DP and DN, and the fastest rise (124 ps) gave 1.964 ns, for a cause that was not studied. Four lead-in cycles in place of one moved the trip points by at most 0.35 mV and the delays by at most 6 ps (scratch). The second buffer added about 40 uW to `ramp.power_mw` (1.595 mW at tt against 1.553 mW, scratch `signoff sim` before the change at tap 2 below), and its input gates load the CLK pin with about 20 fF.

**The trim search's thresholds at the ends of the range were off by up to 1.4 mV with a 50 ps step.** With slices 1 and 7 searched on the whole converter deck, bisection to 0.1 mV at ss_cold after a lead-in from below (scratch runs of the CI run's deck), slice 7's threshold at +15 came out at 25.23 mV above its tap with a 50 ps step, 26.63 mV with 25 ps, 26.51 mV with 50 ps and reltol 1e-4, and 25.69 mV with 200 ps. At -15 the 50 ps and 25 ps steps gave -24.58 mV and -25.69 mV. Slice 1 moved by at most 0.18 mV, and at code 0 all the settings agree within 0.08 mV. The two converged settings agree within 0.12 mV, so the search now runs with a 25 ps step, and the range and step figures that the 50 ps search gave for slice 7 (the CI run on 58bbcc1 among them) carry that error. The comment that put a 50 ps step within 0.01 mV of 20 ps dated from before the search ran on the converter's clock.

**The trim search on the whole converter was too slow for CI.** The CI run on 58bbcc1 did not finish within its 7200 s: its sign-off of the converter took 6740 s, of which the trim search took about 1570 s of CPU a corner, 143 transients of the seven extracted slices at about 11 s each. At 25 ps a transient of that deck takes 13.8 s. The five slices that the CI search does not measure only load CLKC, their taps and CAL_EN, so they are now replaced by the currents that they draw at those pins, recorded through 0 V sources in one transient of the whole deck at the same corner, with the measured slices at code +0 on their taps and the same lead-in. Entered as piecewise-linear current sources the records made a transient slower (14.6 s), because each corner of a source is a breakpoint, and as behavioural sources of time they take 3.5 s. Against the whole deck at 25 ps (ss_cold, bisection to 0.1 mV), the replay gave slice 1 the same thresholds at +15 and -15 and moved slice 7 by -0.06 mV at +15, -0.12 mV at -15 and -0.08 mV at +0. Replaying only CLKC's voltage from an ideal source, without the idle slices, would have left out their kicks on the ladder and CLKC's load, and was not kept. In every CI run the whole deck decides each measured slice 0.3 mV outside its interval at +15 and -15, and a code where it disagrees is searched again on the whole deck and counted as a replay miss. Each search now walks from a prediction: a composite code adds the shifts of its bits and takes the miss of the last composite of its sign, a single bit doubles the bit below it, and the probe steps away, twice as far each time, until both decisions are seen, then halves down to 0.2 mV. A scratch `signoff sim` at ss_cold took 100 transients of the replay and 8 checks on the whole deck, with no miss, and with the starts as they are the clean-clone run on ddc9bcf took 89 to 93 a corner, with no miss at any corner. The `trim_all` runs on ddc9bcf, which search all seven slices on the whole deck, gave slices 1 and 7 thresholds within 0.29 mV of the replay's in CI at every code and corner (0.04 mV to 0.06 mV on average), the two searches each being good to 0.1 mV. `slice_delay` now searches its trip points within tighter brackets (an offset of 6 mV and a unit of 1.0 mV to 2.2 mV), which saves one of its ten transients.

**Slice 7 took 2.0 ns at ss_cold once the step was 25 ps.** The variants above were run with a 50 ps step. With 25 ps, the `slice_delay` bench gave slice 7 2.007 ns to a falling output at +15 on the second buffer, and slice 1 1.868 ns (scratch `signoff sim`, ss_cold, trip points to 0.5 mV with each probe 4.5 mV to 5.0 mV beyond its trip point). With slice 7 searched alone at codes +15 and -0 (the other slices 100 mV below their taps), its longer falling delay was 1.941 ns at 50 ps, 2.005 ns at 25 ps and 1.969 ns at 12.5 ps. The likely cause, not studied further, is that the trapezoidal rule grows a regenerating latch too fast once the step nears the latch's time constant, which is longest at tap 7. Below 25 ps the figure still moves by a few tens of ps with where the trip points fall on the search's grid. The benches on the converter's clock now run at 25 ps, and the buffer was sized again, by hand at ss, 1.62 V, 0 C:

| Item | Hand figure | Simulated |
|---|---|---|
| CLKC load: seven slices, the wire and about 14 fF of the buffer's drains | 335 fF | |
| Rise wanted, for tap 7 to decide well inside 2.0 ns at 25 ps | 120 ps | 118 ps (scratch, ss_cold) |
| Mean pull-up current, 335 fF times 1.3 V in 120 ps | 3.6 mA | |
| Output pfet at 85 uA/um to 117 uA/um | 31 um to 43 um, 45 um taken | |
| Output nfet, scaled with it | 15 um | fall 96 ps |
| CLKB load: 60 um of gate and the input stage's drains | 85 fF | |
| Input nfet and pfet, scaled with the output stage | 6 um and 15 um | CLK pin to CLKC 136 ps |
| Power at tt: 335 fF on CLKC and 85 fF on CLKB at 1.8 V and 200 MHz | 272 uW | |

The variants were run at 25 ps with slice 7 searched alone at codes +15 and -0 as above (widths of the input nfet and pfet and the output nfet and pfet):

| Widths (um) | CLKC rise | CLKC fall | Slice 7, longer edge |
|---|---|---|---|
| 5, 12, 12, 35 (the second buffer) | 146 ps | 114 ps | 2.005 ns |
| 5, 12, 20, 35 | 149 ps | 82 ps | 2.002 ns |
| 7, 12, 12, 50 | 105 ps | 119 ps | 1.929 ns |
| 6, 15, 15, 45 (in the design) | 118 ps | 96 ps | 1.918 ns |
| 8, 20, 20, 56 | 98 ps | 78 ps | 1.900 ns |

Only the rising edge helps; a faster fall alone gains nothing. The largest buffer gains 18 ps more for a third more gate, and was not taken. The faster edge makes the trim act less hard at tap 7: its trip points at +15 lie about 1.9 mV nearer the tap, which shortens a range that is already short. `ramp` and `trim_mismatch` still run with 200 ps steps, `kickback` with 100 ps and the model's threshold search with 50 ps, which this effect may touch at tap 7; none of them was checked against a shorter step. With the buffer in the design, `slice_delay` on all seven slices at 25 ps gave 1.916 ns at ss_cold (slice 7, +15, falling output), 1.757 ns at ss_hot (slice 1, -15) and 1.583 ns at ff_cold, with trip points at most 2.0 mV apart, and CLKC lagged the CLK pin by 136 ps at ss_cold; the trim search gave largest steps of 2.36 mV, 2.14 mV, 2.41 mV and 2.67 mV at tt, ss_cold, ss_hot and ff_cold, and the `model` bench at ff_cold found every decision resolved and the shortest at 300 mV 0.473 ns from the CLK pin (scratch `signoff sim` runs). The controller's SDC takes the new lag and the larger load on the CLK pin.

**Every slice's trim on the converter's clock (`make trim_all`, extracted).** The target was run as eight scratch `signoff sim` runs on ddc9bcf, one for each corner and lead-in, each searching all seven slices on the whole converter deck at 25 ps. No step exceeds 3 mV and none goes backwards; the range is short of 40 mV at every slice:

| Corner, lead-in | Largest step | Smallest range each way |
|---|---|---|
| tt, below | 2.36 mV (slice 1) | 23.5 mV (slice 7) |
| tt, above | 2.36 mV (slice 1) | 23.4 mV (slice 7) |
| ss_cold, below | 2.14 mV (slice 1) | 21.9 mV (slice 6) |
| ss_cold, above | 2.29 mV (slice 7) | 21.2 mV (slice 6) |
| ss_hot, below | 2.41 mV (slice 1) | 23.4 mV (slice 6) |
| ss_hot, above | 2.26 mV (slice 7) | 23.4 mV (slice 6) |
| ff_cold, below | 2.66 mV (slice 1) | 21.3 mV (slice 7) |
| ff_cold, above | 2.51 mV (slice 1) | 21.5 mV (slice 7) |

**An nfet_01v8 bin stops ngspice.** Widths of 5 um to 7 um at L=0.15 fall in a bin whose u0 goes negative at ss, 85 C and at ff, 0 C, which ends the simulation with a fatal parameter check. Every nfet finger is kept below 5 um.

**A `{vdd/2}` threshold in a control-block `meas` reads the node vdd.** It fails where that node is not saved. The kickback deck uses `@vdd[dc]/2`.

## Controller

**Unknown state at the start of simulation.** A bench that held rst_n at 0 from time 0 gave the asynchronous clear no falling edge, and with the reset synchroniser behind the clock gate every register stayed unknown. Silicon is not affected, because the clear is level-sensitive. The logic bench drives rst_n from unknown to 0 at 0.2 ns, and any reset test must do the same.

**vlnggen names the library after the first `.v` file and exits 0 when Verilator fails.** With the kit's clock-gate model added as `primitives.v`, the library came out as `primitives.so`. The build script renames the library and checks that it exists and that the log holds no error.

**Verilator rejected the kit's Verilog.** `UNIT_DELAY` was undefined, so the build defines it empty.

**The stock flow's half adders sat on the half-cycle path from THERM to the trim registers.** The flow's adder map built each vote count and its compare from four half adders, and THERM to trim_m missed by 2.0 ns at the slow corner. With adders left to ABC (`ADDER_MAP_FILE` empty in `flow/config.mk`) the path improved to -1.08 ns.

**Clock tree latency balancing delayed THERM by the clock gate's latency.** Three delay buffers put THERM's clock at 1.85 ns at the slow corner, to match the 1.59 ns of the calibration registers behind the clock gate, and the THERM outputs missed by 0.93 ns. The tree is built with `-no_insertion_delay`, which leaves THERM's clock at about 0.9 ns. Every internal path and the THERM outputs then meet.

**clkbuf_16 cells in the ungated tree took about 138 uW.** The tree is limited to clkbuf_4 and clkbuf_8, which brought the controller's power after calibration from 0.511 mW to 0.385 mW (`ctrl_flow`, tt, from the routed netlist with the activity of a gate-level simulation after done).

**Trim and CAL_EN missed setup at ss (slack -0.73 ns).** These outputs change on the falling edge of the gated clock and must reach the slices 0.5 ns before the next rising edge, but they arrived 2.69 ns after the falling edge. The clock passed a root and a leaf buffer on clk, the dlclkp_1 gate and a root and a leaf buffer on the gated clock, 1.6 ns at ss, and the tree builder added dummy loads. The half-cycle path from THERM into the calibration registers and the path from those registers to the slices share one cycle less THERM's clock latency, so the gated clock's latency only moves slack between them. Now only the gated clock has a tree, without dummy loads and with clkbuf_8 leaves, and the clk port drives THERM and the gate directly. The tree's root buffer behind the gate is removed and the gate is a dlclkp_4. The outputs are not buffered, and the vote logic sits behind a buffer on the trim_s lines. THERM's clock latency fell from 0.75 ns to 0.11 ns and the gated falling edge from 1.6 ns to 0.97 ns at ss. Setup slack is 0.13 ns on the THERM path and 0.16 ns on the outputs, which is thin: scratch variants of the tree gave -0.13 ns to +0.14 ns. Counting the votes on the rising edge from cmp would leave only the majority compare on the half cycle, and is the change to make if the margin is lost.

**CAL_DONE was timed against half a cycle (slack -2.7 ns at ss).** The first constraints gave CAL_DONE a 2.5 ns output delay from the rising edge, although it is launched on the falling edge and the architecture sets no such budget. CAL_DONE is a flag that rises once, so the chip reads it through a two-stage synchroniser, and the constraints now bound it to one period. It changes 0.5 ns to 1.8 ns after the falling edge.

**The controller took 0.385 mW after calibration, against a budget of 100 uW.** In the first cut of the flow, the THERM flip-flops took 96 uW, because they toggle every cycle on a full-scale input, the ungated clock tree 84 uW and the clock gate 5 uW. The buffers on THERM's routes to the ports and into the vote logic took 125 uW, because the vote logic still reads THERM after done and its fan-out keeps switching. The plan's finding on the controller's clock power counted the clock alone. Without a tree on the ungated clock and without output buffers, the controller now takes 0.194 mW (clock 5 uW, flip-flops 92 uW, logic 97 uW). Holding the vote logic's inputs after done would remove most of the rest. It is not done, and the power goal stays missed.

**A residual beyond half a step with the characterised weights.** With the weights that the `model` bench finds on the schematic slices at tt, the controller bench reports 4 of 42 residuals beyond half of the local step (for example 0.93 mV against half of 1.84 mV, and 0.86 mV against half of 1.55 mV; scratch run with that run's `model.params`). The search is exact, and the cause is the trim: the half unit is fixed at about half of the weight of 1, while the steps between some codes are larger or smaller than that weight, so the centring leaves the residual off centre by up to 0.15 mV. The controller bench runs on the hand-written nominal set (binary weights), which checks the controller, and it gives no failure there.

## Converter

**Slice 1 ran out of trim range with mismatch (trim_mismatch, tt, sample 3).** Its code saturated at -15 and the decisions at +1 to +4 mV above tap 1 were still wrong, so its offset before trim exceeded the range of about 53 mV. The input pair (nfet_01v8_lvt, 2 um by 0.15 um) is too small for the range. In the same run, slices 6 and 7 missed at 4 mV with small codes, because every slice still had the trim unit of tap 1, and the step grows steeply with the tap voltage.

**Kickback on VIN moves every threshold after calibration (trim_mismatch, every corner).** With the fourth slice cut the trim codes are small and the ramp has no wrong code at any corner, but trim_mismatch reads OUT high at all four negative offsets for most slices, in every sample. The threshold in conversion sits more than 4 mV below the tap, while calibration found it within half a step. During evaluation VS rises, and the input pair's gate-source capacitance couples that onto both inputs. In calibration both inputs hang on the slice's own tap (3.2 pF), so the kick is common to both. In conversion the VIN-side input hangs on the shared VIN node behind the 50 ohm source, which all seven slices kick in phase, so it rises by a few mV more than the tap side at the moment of decision. The larger input pair (8 um by 0.3 um), which cut the offset, also raised this kick. The same mismatch sample at tt with the 50 ohm input resistor set to 1 mohm (a scratch copy of the run) gave no wrong decision at 2, 3 or 4 mV, with the same trim codes, which confirms the cause. The fix has to make calibration see the same kick as conversion (matching impedance in the calibration path) or cut the kick at its source.

**Attempt 2 at decisions_after_trim (scratch, not in the committed design).** A 350 ohm series resistance was put between TAP and the calibration side of the switch, which is the 50 ohm source shared by seven slices kicking in phase, so that calibration sees about the kick that conversion sees. On the same tt sample 1 (a scratch copy of the run with the committed cells otherwise unchanged) the wrong decisions at 4 mV fell from 6 to 1, and at 3 mV from 6 to 1. The one left is slice 7 at +4 mV, which is now corrected too far: its trim code moved from -1 to +2, and its threshold sits above the tap. The kick differs from tap to tap (the upper taps have a smaller VS reservoir, so VS swings further), so the matching resistance needs choosing per tap, or the kick needs cutting at its source, before this goes into the slice and is run over every corner and seed.

**The kick charge, measured before attempt 3.** The `kick_charge` study (`make kick_charge`, one slice alone on its own ladder at taps 1, 4 and 7, VIN 5 mV above the tap behind 50 ohm, schematic) gave, before the fix, 1.43 fC, 6.11 fC and 11.5 fC pushed into VIN between the rising edge and latch release at tt (1.89 fC, 6.87 fC and no release for slice 7 at ff_cold), and about the same into each tap. Nearly all of it arrives before release. At the upper taps most of it comes in the first 100 ps: as the cascodes open, the pair empties XP, XN and DP into VS, which rises by 0.43 V at tap 7 before the pump fires. The `cal_conv` study (each slice's threshold by bisection in calibration, with the tap side of its switch offset, and in conversion, with all seven slices on the shared VIN node, no mismatch, trim held at code 0 without the half unit) measured conversion minus calibration of -1.9 mV, -8.1 mV and -8.5 mV at taps 1, 4 and 7 at tt (scratch runs of the same bisection).

**Attempt 3 at decisions_after_trim: kick cancellers at the source (in the design).** Each input carries a copy of the input device (nfet_01v8_lvt, L = 0.3 um) with its source and drain on CLKB. CLKB falls as the cascodes open, so the copy gains inversion charge at the moment the pair pushes its charge out, and draws about the same charge back from the input. Both charges follow the gate's overdrive over the same threshold. A canceller on CLKP, which falls about 100 ps later, left half of the shift, because the pair's rush comes first and counts for more in the decision. On CLKB the width per tap was trimmed on the `cal_conv` difference at tt and ss_hot (0.8 um at tap 1 to 4.2 um at tap 6, `kick` in the tap table), and the CLKB pull-down was doubled to keep its edge. With the trim of that time, the largest difference over the seven taps was 0.50 mV at tt, 0.40 mV at ss_cold, 0.52 mV at ss_hot and 1.34 mV at ff_cold (tap 4), against -8.5 mV before. The plan's share for this term is 0.3 mV, so it is not met at any corner. The difference has no fixed sign from corner to corner, so a different width does not remove it: the cancellers' charge arrives as a step while the pair's spreads over the evaluation, and their balance moves with the corner. Clock-to-output at tap 1 at ss_cold stayed at 1.21 ns (schematic `slice_delay`). `trim_mismatch` at tt, two samples, with the first widths, gave 1 and 0 wrong decisions at 4 mV, against 6 and 5 before.

**Trim codes carried across temperature (cross_temperature, tt, schematic).** `make cross_temperature` writes the header that signoff writes for a mismatch sample (the corner's model files with `MC_MM_SWITCH=1` and `.option seed=N`) with the five seeds in `tests/cases`, and puts all seven slices on the ladder. For each seed it finds the codes as the controller does, sign first and then the four magnitude bits, with every comparator's input on its own tap, once at 0 C and once at 85 C. It then finds each slice's threshold in conversion with its own codes and with the codes of the other temperature. Every run of a seed parses the same netlist, so the mismatch draw is the same at both temperatures. With the cells of the trim table above, the worst threshold error with carried codes is 4.07 mV (seed 3, slice 2, code +6 found at 0 C where 85 C needs +4), against at most 1.50 mV with each temperature's own codes. Taking the error as linear in temperature, it reaches 4 mV after a change of 83 C, so RST_N must be pulsed to recalibrate once the die has warmed or cooled by 83 C since the last calibration. Seeds 1 and 2 ran while the units of taps 6 and 7 were changed to 0.42 and 0.34, and their worst error was 3.30 mV. The five seeds gave codes of at most 6, so an offset that needs a code near 15 would drift by two and a half times as much. The run at ss_cold, the second corner of the make target, was not made. One seed takes about 7 CPU minutes at tt.

**The extracted converter benches were too slow for the CI budget.** With the drawn slices, `ramp` took 29 minutes a corner and `trim_mismatch` 17.5 minutes a sample under full load, and a clean-clone CI run took 62.5 minutes. The sign-off configurations now run ngspice with KLU (`option klu` in their `[spice]` init), which took `kickback` at ss_cold from 471 s to 315 s with the same figure (0.231 mV) and left the trim search's figures unchanged. The trim search's own ngspice keeps the default solver, because in a scratch search of slices 4 to 6 at ff_cold KLU stopped the 89th transient with a timestep error that the default solver, given the same commands, did not meet.

**CI ran past 60 minutes on a slower machine.** The clean-clone CI run on 10d5b03 took 70.6 minutes, and its fault runs shared the machine with seven scratch runs of `trim_mismatch` for their last 11 minutes. Its sign-off of the converter took 3331 s against 2626 s for the same benches on c960171, and every bench was about a quarter slower: `ramp` 23.0 to 24.5 minutes a corner and `trim_mismatch` 13.0 to 14.7 minutes a sample, under full load. `trim_mismatch` took 64% of the CPU time, and its row judges only the decisions 4 mV either side of each tap. It now runs those 14 decisions and a 458 ns transient, in place of 56 decisions and 668 ns, which takes a sample from about 14.3 to 10.2 minutes under load (scratch `signoff sim` at tt, five samples). The decisions at 1 mV to 3 mV moved to `make trim_margins`, which runs the former schedule on the studies configuration with the same samples. Its two samples at tt gave the same codes and counts as the CI run on 10d5b03 (scratch `signoff sim`, samples 1 and 2). The body of the deck is shared by both schedules (`benches/trim_decisions.spice`), and the generated stimulus carries its own `.tran` line. With two schedules a record could be read against the wrong one and still give a count, so the measurement now checks that VIN lies within 20 mV of the scheduled tap before each decision and steps by the scheduled offset, within 1.5 mV, between the decisions at one tap. The 20 records of the CI run on a6f2c47 lie within 2.3 mV and 0.7 mV of those, and give the same figures with the check.

The shorter schedule changes what precedes each judged decision. Before, a slice's ±4 mV pair came after six decisions at its own tap, 30 ns after the input had stepped to it. Now the +4 mV decision of slices 2 to 7 comes one falling edge (2.5 ns) after the input steps 100 mV up from the tap below. The clean-clone CI run on a6f2c47 gave these wrong decisions, seeds 1 to 5, against the settled schedule's figures from the run on 10d5b03:

| Corner | Input stepped 2.5 ns before (a6f2c47) | Input settled for 30 ns (10d5b03) |
|---|---|---|
| tt | 0, 0, 0, 1, 2 | 0, 1, 0, 0, 0 |
| ss_cold | 3, 1, 2, 1, 3 | 0, 1, 1, 1, 1 |
| ss_hot | 2, 1, 0, 4, 1 | 0, 0, 0, 0, 0 |
| ff_cold | 3, 1, 3, 0, 1 | 3, 2, 3, 1, 0 |

Of the 29 misses on a6f2c47, 26 are at +4 mV (slice 7 in 8 samples). With a settled input, 15 of those 29 slices and signs already missed at 3 mV, and the other 14 did not. So an input that has just stepped up 100 mV moves a slice's threshold up by 1 mV or more. Its cause was not studied. The row is judged on the shorter schedule from now on, because an input that has just moved by an LSB is the normal case in conversion, and `make trim_margins` still gives the settled figures. No other figure of the sign-off changed between the two runs.

**CI still runs past 60 minutes on this machine.** The clean-clone run on a6f2c47 took 68.1 minutes, and seven scratch ngspice runs shared the machine with its fault runs for about 6 minutes. Its sign-off of the converter took 3057 s, against 3331 s on 10d5b03. Every bench ran about a tenth slower than in that run (`ramp` 25.1 to 27.3 minutes a corner, `model` 7.2 to 7.5 minutes a corner), and `trim_mismatch` took 10.1 to 11.6 minutes a sample. The faults took 880 s, because the model fault reruns the model bench at tt and then at ss_hot, one after the other, while the other cores stand idle. Simulator settings were tried on the first 100 ns of `trim_mismatch` at tt, seed 1 (the CI run's deck, alone on the machine): 142.6 s as it is, 118.0 s with `reltol=2e-3`, 145.9 s with `trtol=20`, 147.3 s with a 500 ps step limit and 176.9 s with `method=gear`. Only the looser `reltol` saves time, and it allows 2 mV of error on a 1 V node, which is half the margin that the row judges, so none of them was taken. The clean-clone run on 86f6297, which adds the input check to the measurement, gave the same figures as the run on a6f2c47 and took 75.0 minutes on a quiet machine (sign-off 3439 s, faults 904 s), with every bench slower again (`ramp` 26.5 to 29.0 minutes a corner, `trim_mismatch` 10.4 to 12.6 minutes a sample).

## Model

**The schematic slice's wire loads were still the first estimates.** The real-number model takes its parameters from the schematic slice, and with 1 fF on DP and DN and 0.5 fF to 2 fF on the other nets that slice trimmed far harder than the drawn one: the weight of 1 was 3.7 mV at slice 1 at tt against 1.96 mV on the extraction (`trim` in CI), and the largest step over the seven slices was 4.2 mV to 6.9 mV (scratch `signoff sim` of the model bench, tt). Each net of the schematic now carries its whole extracted capacitance, to ground and to its neighbours, from the capacitance-only extraction of wf_slice1: 28 fF on DP and DN, 43 fF on INP, 19 fF on CLKB, 18 fF to 35 fF on the trim control lines and about 1.5 fF on each trim capacitor's channel node, with VS and CLKP following the reservoir between slices 1 and 7. The per-tap cells that are drawn and extracted take no wire loads, so they are unchanged. With these loads the schematic's weight of 1 at slice 1 is 2.6 mV at tt and 1.8 mV at ss_cold, and its largest step over the seven slices is 2.34 mV at tt and 2.59 mV at ss_cold. The schematic still trims about a quarter harder than the extraction, and at ss_cold its weight of 4 at slices 6 and 7 is 2.9 and 2.6 units, so the carry from 3 to 4 goes back by up to 0.7 mV there, which the drawn slice 7 does not do (3.93 mV to 5.75 mV in CI). The lumped loads leave out the coupling between the trim nodes and DP and DN.

**The model bench's search was too slow for CI.** With a lead-in cycle before each probe, as in the trim search, seven schematic slices took about 4 s a probe, and 14 codes with the trim search's brackets took 218 probes, more than 10 minutes a corner. The arrays are complementary, so the bench takes the weights on the raising side only (codes ±0, +1, +2, +4 and +8) and checks the lowering side at code -8, and after the first two codes the bracket follows the step already found. Each probe is now decided at the first clock edge after the operating point and read on the latch nodes QP and QN before the clock falls, which takes a third of the time. Against the lead-in search at ss_cold (scratch `signoff sim` runs of both), the thresholds moved by the same amount at every code of a slice, between -0.16 mV and +0.16 mV, and the weights by at most 0.05 mV. A corner now takes about 2.5 minutes on a quiet machine.

**The model search read latches that had not resolved at ff_cold.** Each probe's decision is the sign of QP minus QN, read just before the clock falls. A check added afterwards, that every slice latch fully at least once each way during its search, failed in the clean-clone CI run on 5a6e18d at ff_cold: at taps 2 to 5 only 1 or 2 of about 50 probes had latched fully 2.3 ns after the edge, and the rest were read as small differences. The search's first high phase is now held for 4.4 ns, and the latch is read at 4.3 ns after the edge. At tt the thresholds are unchanged to 0.1 uV. At ff_cold the thresholds at taps 2 to 6 moved by up to 0.6 mV at code -8, and 101 of about 350 probes were still regenerating when read, but every slice latched fully both ways (scratch `signoff sim` runs of the model bench).

**The middle taps are the slowest at ff_cold at small overdrive.** The `model` bench's clock-to-output run of the seven schematic slices from the CLK pin gave, at 5 mV, 2.12 ns to 2.62 ns at taps 2 to 5 at ff_cold, against 1.74 ns at worst at tt and 2.14 ns at ss_cold, and at 2 mV three decisions at taps 3 and 4 did not resolve within the cycle. The output latch then sets up to 0.3 ns after CLK falls, and the model accepts a decision until 0.5 ns after the falling edge. The specification's clock-to-output row is set at the slow corner, where the extracted tap 1 gives 1.917 ns, so this is not a missed row, and the controller's SDC gives cmp a maximum input delay of 3.0 ns, the latest at which an output latch still sets, rather than the ss figure. It is consistent with the wrong decisions at ±4 mV that `trim_mismatch` finds at ff_cold. It was not studied further.

**The clean-clone run on ddc9bcf took 84.2 minutes.** Its sign-off of the converter took 4343 s, against 6740 s in the run on 58bbcc1 that did not finish within 7200 s, and its faults 494 s; the slice configuration took under a minute, and the build and tests about 5 minutes. signoff started the deck benches first, `ramp` and `trim_mismatch` at once and `kickback` and `stress` later, and the command benches as cores came free, whatever their order in the configuration. `ramp` took 32 to 36 minutes a corner, `trim_mismatch` 13 to 16 minutes a sample, `slice_delay` 19 and 20 minutes from 46 minutes in, `kickback` 12 and 13 minutes, `model` 7 to 8 minutes a corner, and the trim search 6 to 7 minutes a corner, the last bench to end, at 72 minutes. The machine ran nothing else during the run.

## Power

**Drawing the slice raised `ramp.power_mw` from 0.910 mW to 1.708 mW at tt.** The schematic estimate of each slice's supply current was split by function in a scratch copy of the per-tap netlists, with the wiring of Magic's extraction of wf_slice1 added as lumped loads on each net, each slice alone on its tap at tt with VIN 20 mV above it. The latch column is the current of the latch tail, and the clock chain is the three inverters of CLKB, CLKD and CLKP with the pump plate:

| Slice | Precharge of DP and DN | Clock chain | Latch | Sum |
|---|---|---|---|---|
| 1 | 87 uW | 122 uW | 46 uW | 255 uW |
| 4 | 60 uW | 83 uW | 61 uW | 204 uW |
| 7 | 58 uW | 74 uW | 44 uW | 176 uW |

The seven slices add up to 1.44 mW. The clock buffer into its 350 fF load takes 256 uW (175 fF would take 142 uW), and the ladder 80 uW. The precharge term is the charge that DP and DN lose before VS cuts the pair off, about 2 C_D dV_D, so it follows everything on DP and DN, the trim capacitors included, and the VS reservoir that the charge budget sizes from it. The pump plate of tap 1 (reservoir 2.0) alone takes about 60 uW. About half of each latch current is the crowbar through the tail and the latch pfets into the release devices while DP and DN are still high.

**Attempt 1 at power: the slice drawn compact (in the design).** The drawing and its extracted wiring are described under Layout. `ramp` at tt on the extraction gave 1.551 mW (scratch run of `signoff sim`), with no wrong code and 58 calibration cycles, and clock-to-output rose from 1.891 ns to 1.921 ns at ss_cold. In the lumped estimate, halving every net's wiring, a reservoir of 1.2 at tap 1 and the clock inverters at 2 um gave 183 uW, 148 uW and 129 uW for slices 1, 4 and 7, which with the buffer and ladder still adds to about 1.25 mW.

**Attempt 2 at power: a latch tail that opens as DP or DN falls (scratch).** Two pfets with their gates on DP and DN, in parallel and in series with the clocked tail, keep the latch unsupplied until one of DP and DN has fallen by a threshold, which removes most of the crowbar. In the lumped estimate the latch current fell from 42 uW to 28 uW at tap 1 and from 51 uW to 24 uW at tap 4, but at ss_cold the latch never regenerated within the half period, because at 1.62 V the tail opens only once DP is near 1.1 V. With lvt pfets of 3 um by 0.35 um and a 3 um clocked tail it decided in 2.89 ns.

**Attempt 3 at power: a narrower latch tail (scratch).** A tail of 1 um in place of 2 um saved 8 uW at taps 1 and 4 and raised clock-to-output at ss_cold from 1.74 ns to 2.09 ns in the lumped estimate.

A ladder of 2 kohm segments in place of 1 kohm saves 40 uW, and in a scratch run of the drawn slices it left `slice_delay` at 1.892 ns and gave 0.146 mV of kickback at ss_cold, but it does not bring the sum under 1.2 mW and was not taken. The limit needs DP and DN near 15 fF together with a smaller VS reservoir and smaller clock inverters, which takes the trim folded into a block of its own beside the core, or a comparator with less charge on DP and DN per decision.

## Layout

The seven slice cells are drawn by `layout/wf_slice.py` from one routine that takes each tap's values. Nfets sit in a lower row and pfets in an upper row, both facing a channel of met2 tracks, and every device pin is brought to its net's track on met1. The trim and the core have channels of their own, joined at their common edge. The DP trim array sits in the lower row and the DN array over it in the upper row, both ending at the core. The figures below come from scratch runs of the slice-alone bench (`benches/slice_alone.sp`, wf_slice1 on a 2 kohm tap) on Magic's extraction, unless another run is named.

**Contacts came out 0.165 um wide or 0.165 um apart.** Each contact centre of an array was snapped to the 5 nm grid on its own, so neighbours drifted by one step. The first centre of an array is now snapped and the rest follow at whole-grid pitches.

**Tap contacts had no li over them (ct.4).** The li strip of a tap followed the licons, not the mcons. The strip now runs the whole tap.

**A single row of devices put about 50 fF of wiring on DP, DN, QP and QN.** The first cut placed nfets and pfets side by side under one channel, so the latch, the precharge and the output stage sat 30 um to 70 um apart. The slice decided wrongly at code 0, 5 mV below the tap, at ss_cold. The pfets now form an upper row with the latch pfets over the latch nfets and the precharge pfets over the release devices.

**Wiring imbalance moved the threshold by several mV.** One trim LSB of the first trim was about 1.3 fF of gate on DP or DN for about 2.8 mV, so 2.5 fF more on DN than on DP flipped the decision at 5 mV. An ABBA input pair also gave XP two outer drain columns against one for XN, and the cascode islands put clock exits beside the DN columns only. DP and DN, QP and QN, XP and XN, and INP and TAP now take adjacent tracks of equal length between VSS shields, and the first net's stubs rise to the second's track. The pair is drawn AABBBBAA in 2 um fingers, so each side has two inner drain columns, and the cascodes are drawn so that each DP and DN column faces the other net. The extracted differences are below 0.5 fF. With the first balanced tracks the slice took 2.65 ns at code 0 below the tap and 1.98 ns above it at ss_cold, and with the cascode columns balanced as well 1.94 ns and 1.97 ns.

**The pump fired 0.6 ns to 0.8 ns after the clock edge.** The clock inverters were split between the two ends of the core, so CLKB, CLKD and CLKP each ran about 30 um. The nfets and pfets of the chain now sit together beside the output stage.

**A met1 connector between the bands shorted INP to a VSS shield.** The connector ran from a lower pin to an upper track and crossed a shield tie, and another landed 0.03 um from a pin of its own net with a half-overlapping via. Each net of both rows is now joined by a met2 jog in a band of its own between the two bands of tracks, whose stubs are that net's own pins, and vias of one net that nearly line up share one pad.

**Via pads 0.025 um apart left met2 slots.** With 0.2 um tracks and their own via pads, two pads of VSS on one track left a slot that failed the met2 spacing rule. Met2 is closed by 0.06 um on each side after routing, which fills such slots and leaves 0.14 um gaps open.

**Clock-to-output on the extraction with the first trim: 1.97 ns at ss_cold and 1.85 ns at ss_hot.** That run had the trim of MOS capacitors driven from their control lines, with DP and DN at 25 fF of wiring, QP and QN at 10 fF and Q and QB at 8.5 fF. A run of the slice configuration on that layout passed (drc, lvs, pex, clock_to_output and the layout fault).

**The switched trim's nodes put 9 fF to 15 fF each on DP and DN.** With each capacitor, its switch and its shorting pfet drawn as separate groups, every node between a capacitor and its switch ran through the channel, and a node loads DP or DN whenever its capacitor is out. The slice no longer decided at ss_cold. Each capacitor now sits in a tile with its switch beside it and its pfet under the switch on the same poly, in a well of its own on DP or DN, and the node stays on a met1 strap inside the tile (1.5 fF to 1.8 fF).

**Magic's latch-up rule did not count a tap beyond the wells (LU.2).** With one substrate tap under a well strip, capacitors more than 15 um from the tap's open end failed. Each tile taps the substrate between its switch and the next tile.

**The DP and DN tracks crossed the DN array.** With both trim arrays side by side in the lower row, the gate bar of the DP array left at the array's right end, so the DP track crossed the whole DN array (43 um) before it reached the core, and the DN track was drawn to the same length. DP and DN carried 45.6 fF and 45.3 fF, of which 8.0 fF lay between them. The DN array is now drawn in the upper row over the DP array, and both leave right at the core. DN joins its lower track through a jog at the trim's edge. This gave 37.4 fF and 38.2 fF.

**A poly bar along each array cost DP and DN about 4 fF.** The capacitor gates of an array were joined by a poly bar under the li strap, and the bar's fringe to the substrate ran the whole 36 um. Each finger now ends in its own contact on the li strap (33.1 fF and 34.0 fF).

**DN's climb from the upper row left it 0.9 fF above DP.** A 9 um met1 stub on DP's exit, beside DN's climb, balances the two. DP and DN now differ by 0.03 fF or less at every tap.

**The extracted slice did not decide with the switched trim.** DP and DN carried 45 fF of wiring each, against 25 fF in the layout of the first trim, which had no wells or rails on DP and DN and arrays half as long. At ss_cold and tt the latch never released within the half period at 5 mV, while the schematic takes 1.29 ns at ss_cold. In the schematic, 20 fF more on each of DP and DN gave 2.37 ns and 45 fF gave no decision (scratch runs), and a larger VS reservoir does not help, because the limit is how fast DP and DN discharge. With the stacked trim, a sign-off run of the slice configuration passed drc and lvs on all seven cells, pex and the layout fault, and clock_to_output still had no value at ss_cold or ss_hot because the latch never released. In the converter configuration on the extracted slices, slice_delay gave no value either, and kickback gave 0.27 mV at ss_cold and 0.14 mV at ss_hot. Before the stacked trim, slices 4 and 5 did not decide in that bench and kickback gave no value. Magic's extraction of wf_slice1 now gives:

| Net | Wiring | Largest parts |
|---|---|---|
| DP, DN | 34.3 fF, 34.3 fF (33.1 fF at tap 7) | 19.6 fF to VSS, 4.7 fF between DP and DN |
| QP, QN | 10.6 fF, 10.8 fF | 4.3 fF to VSS, 3.1 fF between QP and QN |
| XP, XN | 11.9 fF, 11.8 fF | 5.1 fF to VSS, 1.8 fF to VS |
| VS | 29.2 fF | 20.7 fF to VSS, 3.2 fF to CLKP |
| CLKB | 29.7 fF | 8.7 fF to VSS, 6.2 fF to CLKC, 4.5 fF to CAL_EN |
| CLKP | 15.5 fF | 6.2 fF to VSS, 3.2 fF to VS |

By Magic's area and fringe coefficients, about half of what is left on DP and DN lies in each trim array (the li strap, 13 wells and the well rail along 36 um) and the rest in the core's channel, where the tracks run 29 um from the cascodes to the release devices and precharge pfets. The pump also lags on the extraction: at ss_cold VS falls below -50 mV 350 ps after the clock edge and reaches its lowest 500 ps after it, against 180 ps and 290 ps on the schematic. CLKB carries the clock exits of the whole core, and the CLKP track runs 27 um from the clock chain to the pump capacitor.

**Layout alone cannot reach the clock-to-output limit with the present circuit.** The slice-alone bench was run on the schematic with the extracted wiring of every net other than DP and DN added as loads, and with a swept load on DP and DN (scratch runs with the present cells, slice 1, the worst of the six cases):

| DP and DN load | Other change | ss_cold |
|---|---|---|
| 0 fF | none | 1.79 ns |
| 15 fF | none | 2.18 ns |
| 15 fF | no clock wiring | 2.05 ns |
| 15 fF | no QP and QN wiring | 1.97 ns |
| 34 fF | none | no decision |
| 15 fF | cascodes 4 um, release devices 2 um | 1.84 ns (1.72 ns at ss_hot) |
| 25 fF | cascodes 4 um, release devices 2 um | 2.09 ns |
| 34 fF | cascodes 4 um, release devices 2 um | 2.49 ns (2.09 ns at ss_hot) |

With release devices of 2 um by 0.15 um in place of 2 um by 0.3 um, the 34 fF case gives 2.39 ns at ss_cold and 2.05 ns at ss_hot. With the cells before the capacitors of weights 4 and 8 were widened, a reservoir of 3.0 and an input pair of 16 um together gave no decision at 44 fF. The limit therefore needs DP and DN at about 15 fF together with wider cascodes and narrower release devices, or DP and DN well below 15 fF with shorter clock and latch wiring. The narrower release devices give back part of the latch matching that set the offset before trim, so that change needs the offset study rerun before it is taken. DP and DN at 15 fF need a trim drawn as a two-dimensional block beside the core, with each side's pfets in one shared well and no rail along the array.

**A faster comparator meets clock-to-output on the extraction but moves slice 4's threshold.** The comparator was resized against the drawn slice and its extraction was simulated in the slice-alone bench and in the converter's `kickback` bench. Two failures came first. With 1 um precharge pfets, DN had recovered only to 1.584 V, 36 mV short of VDD, 2.5 ns after a full swing at ss_cold, and the next decision at 5 mV went the way of the one before. With the reservoir of tap 1 at 1.5, VS returned to 0 V while DP and DN were still at about 0.75 V, which cut the pair off. The best set (cascodes 4 um in 2 um fingers, release devices 2 um by 0.3 um, precharge pfets 2 um, CLKB pull-down 4 um, CLKD inverter 2 um and 1 um, CLKP inverter 3 um and 4 um, VS reset switch 3 um, pump side 4.8 um at reservoir 1 and a reservoir of 2.0 at tap 1) gave the figures in the first row below. Over reservoirs of 1.5, 1.75, 2.0, 2.5 and 3.0 at tap 1 it gave 2.05 ns, 1.88 ns, 1.89 ns, 2.10 ns and 2.32 ns at ss_cold, and 2.0 was kept for its charge margin. A sign-off run of the slice configuration passed with it (drc, lvs, pex, clock_to_output and the layout fault), and the schematic gave 1.22 ns at ss_cold. In `kickback`, slice 4 then read 0 at 5 mV above its tap at ss_cold and ss_hot, so the row had no value, and the cells were returned to their previous sizes. The other rows are the variants tried to keep slice 4 right (extracted slice 1, worst of the six cases).

| Variant of the best set | ss_cold | ss_hot | kickback |
|---|---|---|---|
| none | 1.891 ns | 1.795 ns | slice 4 wrong at both corners |
| release devices 4 um | 2.017 ns | 1.883 ns | 0.22 mV at ss_cold, slice 4 wrong at ss_hot |
| release devices 4 um by 0.15 um | 1.925 ns | 1.820 ns | slice 4 wrong at both corners |
| release devices 3 um | 1.918 ns | | slice 4 wrong at ss_cold |
| release devices 4 um, pump side 5.0 um | 1.942 ns | | slice 4 wrong at both corners |
| release devices 4 um, pump side 5.2 um | 1.967 ns | | slice 4 wrong at ss_cold |
| reservoir 0.64 at tap 4 and 0.5 at tap 5 | | | slice 4 wrong at ss_cold |
| release devices 4 um by 0.15 um, reservoir 0.8 at tap 4 and 0.63 at tap 5 | | | slice 4 wrong at ss_cold |
| cells as now (rerun) | no decision | no decision | 0.27 mV and 0.14 mV |

With the release devices at 4 um, the pump side gave 2.38 ns at 4.5 um, 2.06 ns at 5.4 um and 2.19 ns at 5.6 um, and a reservoir at tap 1 of 1.75 or 2.5 gave 2.27 ns and 2.02 ns (ss_cold). Cascodes of 2 um, 3 um and 6 um changed the delay by less than 20 ps once the clock inverters were enlarged, and the clock inverters as now cost 0.7 ns. In the `kickback` run with 2 um release devices, slice 4's DP and DN stopped at about 0.78 V while VS rose to 0.3 V at ss_cold, and DN ended below DP although INP sat 9 mV above the tap, so slice 4's decision was set by the charge that moves as the cascodes open and not by its input. Equalizing the coupling of DP to QN (1.09 fF) with that of DN to QP (0.52 fF) in the extracted netlist did not change this, nor did reservoirs of 0.96 at tap 4 and 0.76 at tap 5, nor the CLKB pull-down of 2 um (1.96 ns at ss_cold), which keeps the kick cancellers' edge as it was trimmed.

Scaling the wiring in the extracted netlist of the variant with 4 um release devices (ss_cold, 2.017 ns) shows where the rest of the time goes: half the wiring on DP and DN gives 1.84 ns, half on QP and QN 1.87 ns, and no coupling between QP and QN (3.1 fF) 1.91 ns. Half the clock wiring gave no gain in the best set. Set and reset devices of 3 um in the output latch gain only 20 ps. Slice 4's threshold in conversion on the extraction has to be found by bisection with each candidate before the comparator is made faster. Less wiring on DP, DN, QP and QN shortens the delay without a faster comparator and may be the way out. The best set decided at ff_cold (1.11 ns) and tt (1.32 ns), where the cells as now do not decide on the extraction, and its pump took VS to -212 mV at ff_cold. The `stress` bench was not run with it.

**The faster comparator is in the design, and `kickback` now runs after calibration.** Slice 4's wrong reading came from its offset in conversion with every trim code at zero, not from the kick. The specification judges every row after calibration, so the `kickback` bench now calibrates the converter with the controller first and reads the taps over the last three edges of about twenty conversion cycles, with VIN 5 mV above tap 4 as before. With the best set above (run of `kickback` and `slice_delay` on the extraction, `signoff sim` of the converter configuration), clock-to-output is 1.892 ns at ss_cold and 1.797 ns at ss_hot, and kickback 0.231 mV and 0.240 mV. The `stress` bench on the extraction gives 2.271 V at ff_cold, at a pfet gate on CAL_EN against VDD, once the extraction's coupling capacitors are left out of the devices it judges (with them it read 2.286 V across a wiring capacitor). The offset study for the 2 um release devices was not rerun.

**The kick cancellers lost their balance with the enlarged comparator.** The `cal_conv` study on the final cells (per-tap netlists without wire loads, `make cal_conv`) gives a largest calibration-to-conversion difference of 1.94 mV at tt, 6.87 mV at ss_cold, 4.50 mV at ss_hot (tap 7 at each) and 0.50 mV at ff_cold, against 0.50 mV, 0.40 mV, 0.52 mV and 1.34 mV with the comparator that the widths were trimmed on. The wider cascodes and the stronger clock inverters change the rush of charge at the rising edge that the cancellers are sized against, so the widths need trimming again on the drawn slice before `trim_mismatch` can be judged on it.

**The crossings of the ranges (`make crossings`, drawn slices).** Each block's shortest bench was run once at ff, 1.62 V, 85 C with res and cap low, at ss, 1.62 V, 0 C with res and cap low, and at ff, 1.98 V, 0 C with res and cap high. Clock-to-output of slice 1 gave 1.331 ns, 2.069 ns and 0.975 ns, so the slow corner with low resistor and capacitor values misses the 2.0 ns limit by 69 ps. Its cause was not studied, and the case is listed. The `stress` bench gave 1.965 V, 2.097 V and 2.285 V. The three `kickback` runs, which now calibrate first, passed the 10-minute limit of the study configuration while nine runs shared the machine, and were not measured; the limit of every bench was then raised (30 minutes for `kickback`, 60 for `ramp`), because a calibrated converter on the extraction takes about ten minutes a corner under full load. On the compact drawing, with KLU and the 30-minute limit, the same target gave clock-to-output of 1.341 ns, 2.019 ns and 0.971 ns, stress of 1.970 V, 1.933 V and 2.287 V, and kickback of 0.061 mV, 0.047 mV and 0.270 mV at the three crossings, so clock-to-output at ss with res and cap low and stress at ff with res and cap high are still missed.

**DP, DN and the clock nets carried most of the slice's switched wiring.** On Magic's extraction of wf_slice1, DP and DN carried 35.4 fF and 35.3 fF, CLKB 30.9 fF and CLKC 22.5 fF. The release devices and the latch now sit at the trim's exit with the precharge pfets over them, flanked by the output pulldowns on QP and QN, and the cascodes follow. The clock chain and the rest of the output stage take the upper row over the cascodes, so CLKB and CLKC no longer run to the far end of the core. DN leaves the trim on the trim's upper tracks and joins the core's upper band at the common edge, in place of a 14 um climb through the trim's channel, and DP's balancing stub is 2 um. In each trim tile the capacitor and its switch share the node column, and the shorting pfet and its well tap sit over the switch beside the capacitor bar, so DP and DN need no rail along the array. A sign-off run of the slice configuration passed (drc, lvs and pex on all seven cells, the layout fault), with clock_to_output at 1.928 ns at ss_cold and 1.816 ns at ss_hot, and slice_delay in the converter configuration gave 1.929 ns at ss_cold. The cells are 157.6 um wide (176.6 um before) and 29.1 um to 29.5 um high (29.1 um to 32.5 um before). Magic's extraction now gives:

| Net | Slice 1 before | Slice 1 now | Slice 7 before | Slice 7 now |
|---|---|---|---|---|
| DP, DN | 35.4 fF, 35.3 fF | 28.0 fF, 27.9 fF | 33.8 fF, 33.9 fF | 27.1 fF, 27.0 fF |
| CLKB | 30.9 fF | 19.2 fF | 30.4 fF | 18.9 fF |
| CLKC | 22.5 fF | 14.4 fF | 20.6 fF | 13.1 fF |
| XP, XN | 12.6 fF, 12.3 fF | 12.0 fF, 11.5 fF | 12.0 fF, 11.7 fF | 11.4 fF, 10.9 fF |
| QP, QN | 10.4 fF, 10.5 fF | 8.7 fF, 8.8 fF | 10.2 fF, 10.3 fF | 8.7 fF, 8.8 fF |
| CLKP, CLKD | 20.5 fF, 5.5 fF | 19.2 fF, 4.2 fF | 11.0 fF, 5.5 fF | 9.7 fF, 3.4 fF |
| Q, QB | 8.3 fF, 8.5 fF | 11.6 fF, 12.1 fF | 8.3 fF, 8.5 fF | 10.4 fF, 10.8 fF |

Q and QB grew, because they now run from the pulldowns at the latch to the keepers and output inverters in the upper row, but they switch only when the decision changes. XP carries 0.5 fF to 0.6 fF more than XN, mostly from the CLKC jog, which rises beside a cascode's XP column. About 15 fF of DP lies in the trim array (the li bar and finger poly along 33 um, 13 wells and the pfet contacts) and 13 fF in the core's channel (20 um of track to the cascodes, the jog to the precharge pfet and the upper track that matches DN's way out of the trim). DP and DN at 15 fF need a trim folded into a shorter block.

**Spacing in the channel did not pay.** In scratch runs of the slice configuration, an empty track inside every pair and beside CLKB and CLKC made the channel taller and every net heavier (DP 32.1 fF, QP and QN 13 fF, 2.14 ns at ss_cold), and an empty track between DP and DN alone saved 0.3 fF. DP and DN on the tracks nearest the lower row saved 0.5 fF on DP but added 0.8 fF on QP and QN. A capacitor bar 0.16 um lower, with shorter finger poly, changed nothing.

**Clock-to-output at code 0 moves by about 130 ps for each fF of imbalance between DP and DN.** In the slice-alone bench on the extracted slice 1 at ss_cold, 0.3 fF more on DP gave 1.956 ns and 0.3 fF more on DN 2.040 ns, against 1.996 ns, and 0.5 fF more on XN took 41 ps off while 0.5 fF more on QN added 37 ps (scratch runs). Moving the LT pulldown to the upper row left DN 0.3 fF lighter than DP and gave 2.10 ns, and a BAAB cascode order made XN and DN the heavier ones and gave 2.10 ns (scratch runs of the slice configuration). Coupling to CLKC counts beyond its share of the total, because CLKC's edge kicks the nets it couples to. A CLKC jog from the middle of the cascodes made XP and XN equal (11.8 fF each) but put 0.88 fF of CLKC on XN against 0.53 fF on XP, and gave 2.04 ns (scratch run of the slice configuration). The case 5 mV below the tap is always the slow one, so a layout change has to hold DP and DN, XP and XN, and QP and QN, and their coupling to the clocks, within a few tenths of a femtofarad.

**The release-width fault no longer fails clock-to-output.** With the release devices at 4 um in netlist and layout, slice_delay in the converter configuration gave 1.972 ns at ss_cold on the extracted slice 1, below the 2 ns limit, because DP and DN are lighter. With 6 um release devices the slice-alone bench gave 2.187 ns at ss_cold (scratch run).

**The pump-phase fault left no value to judge.** With the pump plate drawn on CLKD (`slice_pump_phase`), slice 1 never decided at ss_cold or ss_hot, so `slice_delay` had no value, and the sign-off counts a run without a value as no catch (clean-clone CI run). The circuit fault that the row catches is `slice_pump_drive`, the pump inverter's nfet drawn at 1 um (the width of the CLKD nfet beside it) in place of 4 um, which gave 2.169 ns at ss_cold and 2.065 ns at ss_hot in scratch runs of `slice_delay`. The pump plate on CLKB was also tried, and gave 1.787 ns at ss_cold, faster than the design, because the pump then fires before the CLKD and CLKP delays. Both earlier faults stay in the configuration as listed misses.
