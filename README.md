# wispflash

wispflash is a 3-bit, 200 MS/s flash ADC hard macro on SKY130 for the receive path of an optical-link chip. It converts a single-ended input from 0.5 V to 1.3 V (100 mV an LSB) into a 7-bit thermometer code. A res_high_po ladder gives seven decoupled taps, and seven charge-pump double-tail comparators compare the input with them on every rising clock edge. Each comparator trims its own offset at start-up with a 5-bit switched-capacitor array, under a calibration controller in SystemVerilog on sky130_fd_sc_hd.

```
 VREFP ──┬─[R]─┬─[R]─ ... ─[R]─┬── VREFN     wf_ladder: 8 x res_high_po, MIM decap on each tap
         │   TAP7            TAP1
 VIN ────┼─────┼───────────────┼───────┐
         │  ┌──┴───┐       ┌───┴──┐    │
         │  │slice7│  ...  │slice1│ <──┘     wf_slice: calibration switch, comparator, trim, SR latch
         │  └──┬───┘       └───┬──┘
 CLK ──[wf_clkbuf]── CLKC to every slice
         OUT1..OUT7 ──> wf_ctrl (THERM register, calibration) ──> THERM[6:0], CAL_DONE
                        trim codes, CAL_EN ──> slices
```

## Results

All figures below come from one `signoff run signoff/wispflash.toml` of 25 December 2026 on the schematic netlists (no block is drawn yet), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, 0 C). Mismatch rows use five fixed seeds at each corner.

| Row | Limit | Figure | Bench and corners | State |
|---|---|---|---|---|
| Wrong codes on a 160-sample ramp, typical | 0 samples | 0 | `ramp`, tt | met |
| Wrong codes on the same ramp, every corner | 0 samples | 0 at every corner | `ramp`, 4 corners | met |
| Clock cycles from reset release to done | at most 64 | 58 | `ramp`, 4 corners | met |
| Wrong decisions at ±4 mV after calibration, mismatch | 0 | 4 to 6 | `trim_mismatch`, 4 corners x 5 seeds | missed, pending |
| Supply power at 200 MS/s, typical (VDD and both references) | at most 1.2 mW | 0.836 mW | `ramp`, tt | met |
| Clock-to-output at 5 mV overdrive, from the slice's clock input | at most 2.0 ns | 1.216 ns (ss_cold), 1.147 ns (ss_hot) | `slice_delay`, tap 1 | met on the schematic; the extracted slice is not drawn yet |
| Kickback left on taps 4 and 5 at the next sampling edge | at most 2.0 mV | 1.199 mV (ss_cold), 1.112 mV (ss_hot) | `kickback` | met on the schematic; the extracted slice is not drawn yet |
| Unknown controller outputs after reset | 0 | 0 | `ctrl_reset`, Icarus | met |
| Model against the slice at 5 and 50 mV, SNDR | 15%, 18.5 dB | not measured | model | pending |
| Controller bench around the model, routed flow, slack | 0, 0, 0 ns | not measured | `ctrl_bench`, `ctrl_flow` | pending |

The rows not yet met, and every part of the specification not yet built, are listed with their reasons in `signoff/pending`.

## Design

The ladder is eight res_high_po segments of 1 kohm (2.85 um wide, so the resistor heads' mismatch stays small) between VREFP and VREFN, and each of the seven taps has 3.2 pF of MIM capacitance to VSS. The taps settle through the ladder's slowest mode, about 21 ns at tt, and the capacitance is sized so that seven slices kicking together leave well under 2 mV on a tap at the next sampling edge.

Each slice holds a calibration switch, a comparator and its trim array. The comparator's preamplifier is a cascoded nfet_01v8_lvt pair whose common source (VS) is reset to VSS while CLK is low and floats while CLK is high. A MIM capacitor driven from the inverted clock pumps VS about 0.2 V below VSS at the rising edge, so the pair conducts even at the lowest tap. Every charge that the preamplifier outputs (DP and DN) lose during evaluation lands on VS, so the capacitance on VS is a charge budget that sets how far DP and DN fall. A double-tail latch of cross-coupled inverters is released as DP and DN fall, and a set-reset latch holds each decision for a full cycle before a buffer drives the output.

The trim array is a set of switched MOS capacitors on DP and DN, with a sign bit and four binary magnitude bits. The arrays on DP and DN are complementary, so the total load stays the same at every code. After calibration a half-weight unit is switched in on the side that the sign selects, which centres the search's residual within half a step. The trim unit, the VS reservoir and a small fixed load on DP and DN are set for each tap, because the pair can push about three times as much charge onto VS at the top tap as at the bottom one before it cuts off, and the input-referred trim step follows that charge. A smaller reservoir at the upper taps keeps DP and DN from both emptying onto VS before the latch decides.

The controller (`rtl/wf_ctrl.sv`) synchronises the release of RST_N, ties every comparator's input to its own tap for four cycles of settling, and then finds the sign and four magnitude bits of all seven codes at once by successive approximation. Each bit is decided by a majority of nine decisions. Trim codes and CAL_EN change on the falling edge, while the slices reset. The calibration registers sit behind a sky130_fd_sc_hd__dlclkp clock gate that closes when calibration is done, and only the THERM register keeps running.

## Using the macro

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 to 85 C |
| VIN | analog in | 0.5 V to 1.3 V single-ended, from a 50 ohm source |
| VREFP, VREFN | analog in | 1.3 V and 0.5 V ladder references |
| CLK | in | 200 MHz, 50% duty. The slices evaluate while CLK is high and reset while it is low |
| RST_N | in | asynchronous, active low. Calibration starts when it is released |
| THERM[6:0] | out | registered thermometer code. THERM[k] is 1 when VIN was above tap k+1 at the previous rising edge |
| CAL_DONE | out | 1 once calibration has finished and the converter is released |

After you release RST_N, the controller ties every comparator's input to its own tap, finds the seven trim codes in parallel and raises CAL_DONE. Codes on THERM are valid from the first rising edge after CAL_DONE.

## Building and checking

The project needs ngspice 45 with Verilator (for d_cosim), Icarus Verilog, Python 3 with pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. The controller's flow and the drawn slice will add Yosys, OpenROAD, Magic, netgen and KLayout. `signoff run` judges the project, and only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

Run the typical-corner ramp, which calibrates the converter and prints its codes and figures:

```
make ramp
```

Run the tests of the project's own code (measurement scripts, d_cosim loopback, controller logic):

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` installs what CI needs, builds the cosimulation library, runs the tests and the sign-off, and prints `signoff/pending`.

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a file, hand-written |
| `rtl/` | The controller and its d_cosim shell |
| `benches/` | ngspice decks and their measurement scripts |
| `tb/` | SystemVerilog bench of the controller |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the project's own code, with `cases/` and `fixtures/` |
| `doc/` | Design review table and design notes |
