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
