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

## Ladder and clock buffer

**The clock buffer's power budget could not be met at the planned load.** Sized for 40 fF a slice, the first buffer drew 263 uW at tt, and the 330 fF load alone costs 214 uW at 1.8 V and 200 MHz. The slice's CLKC input was measured at 11 fF, and the output stage was sized for it, which gives 109 uW at tt and 158 ps (rising) and 177 ps (falling) from CLK to CLKC at ss_hot. A slice whose clock input grows past about 25 fF needs the buffer resized.

**An nfet_01v8 bin stops ngspice.** Widths of 5 um to 7 um at L=0.15 fall in a bin whose u0 goes negative at ss, 85 C and at ff, 0 C, which ends the simulation with a fatal parameter check. Every nfet finger is kept below 5 um.

**A `{vdd/2}` threshold in a control-block `meas` reads the node vdd.** It fails where that node is not saved. The kickback deck uses `@vdd[dc]/2`.

## Controller

**Unknown state at the start of simulation.** A bench that held rst_n at 0 from time 0 gave the asynchronous clear no falling edge, and with the reset synchroniser behind the clock gate every register stayed unknown. Silicon is not affected, because the clear is level-sensitive. The logic bench drives rst_n from unknown to 0 at 0.2 ns, and any reset test must do the same.

**vlnggen names the library after the first `.v` file and exits 0 when Verilator fails.** With the kit's clock-gate model added as `primitives.v`, the library came out as `primitives.so`. The build script renames the library and checks that it exists and that the log holds no error.

**Verilator rejected the kit's Verilog.** `UNIT_DELAY` was undefined, so the build defines it empty.

## Converter

**Slice 1 ran out of trim range with mismatch (trim_mismatch, tt, sample 3).** Its code saturated at -15 and the decisions at +1 to +4 mV above tap 1 were still wrong, so its offset before trim exceeded the range of about 53 mV. The input pair (nfet_01v8_lvt, 2 um by 0.15 um) is too small for the range. In the same run, slices 6 and 7 missed at 4 mV with small codes, because every slice still had the trim unit of tap 1, and the step grows steeply with the tap voltage.

**Kickback on VIN moves every threshold after calibration (trim_mismatch, every corner).** With the fourth slice cut the trim codes are small and the ramp has no wrong code at any corner, but trim_mismatch reads OUT high at all four negative offsets for most slices, in every sample. The threshold in conversion sits more than 4 mV below the tap, while calibration found it within half a step. During evaluation VS rises, and the input pair's gate-source capacitance couples that onto both inputs. In calibration both inputs hang on the slice's own tap (3.2 pF), so the kick is common to both. In conversion the VIN-side input hangs on the shared VIN node behind the 50 ohm source, which all seven slices kick in phase, so it rises by a few mV more than the tap side at the moment of decision. The larger input pair (8 um by 0.3 um), which cut the offset, also raised this kick. The same mismatch sample at tt with the 50 ohm input resistor set to 1 mohm (a scratch copy of the run) gave no wrong decision at 2, 3 or 4 mV, with the same trim codes, which confirms the cause. The fix has to make calibration see the same kick as conversion (matching impedance in the calibration path) or cut the kick at its source.

**Attempt 2 at decisions_after_trim (scratch, not in the committed design).** A 350 ohm series resistance was put between TAP and the calibration side of the switch, which is the 50 ohm source shared by seven slices kicking in phase, so that calibration sees about the kick that conversion sees. On the same tt sample 1 (a scratch copy of the run with the committed cells otherwise unchanged) the wrong decisions at 4 mV fell from 6 to 1, and at 3 mV from 6 to 1. The one left is slice 7 at +4 mV, which is now corrected too far: its trim code moved from -1 to +2, and its threshold sits above the tap. The kick differs from tap to tap (the upper taps have a smaller VS reservoir, so VS swings further), so the matching resistance needs choosing per tap, or the kick needs cutting at its source, before this goes into the slice and is run over every corner and seed.
