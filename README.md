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

The seven slices are drawn (`layout/wf_slice.py`, one cell per tap) and pass Magic DRC, the kit's KLayout deck and netgen LVS. Every converter bench simulates their extraction (capacitance only), so the figures below are from the extracted layout unless a column says schematic. The ladder, the clock buffer and the controller are not drawn and stay schematic in every run. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, 0 C); mismatch uses five fixed seeds at each corner.

Runs named in the table:

- **CI**: the clean-clone `.ci/run` of 27 December 2026 on commit ddc9bcf (`signoff run` of `signoff/wispflash.toml`, last line SIGNOFF OPEN, and of `signoff/wf_slice.toml`, last line SIGNOFF OPEN with two listed fault misses). It took 84.2 minutes on 8 cores with an empty HOME, of which the converter's sign-off took 72.4 minutes. Its `slice_delay` and `trim` benches put all seven drawn slices on the ladder and wf_clkbuf with a 25 ps step; the trim search measures slices 1 and 7 and replays the other five by the currents that they draw at their pins, checked on the whole deck at codes ±15.
- **schematic**: a run of the same bench with `--schematic`, where the drawn slices are replaced by their per-tap netlists without wire loads.

| Row | Limit | Schematic, typical | Schematic, worst corner | Extracted, typical | Extracted, worst corner | With mismatch | Run | State |
|---|---|---|---|---|---|---|---|---|
| Wrong codes on a 160-sample ramp | 0 | not run | not run | 0 | 0 at every corner | — | CI, `ramp` | met |
| Calibration cycles from reset release | at most 64 | not run | not run | 58 | 58 | 58 in every sample | CI, `ramp`, `trim_mismatch` | met |
| Wrong decisions at ±4 mV after calibration | 0 | not run | not run | — | — | 0 to 2, in 7 of 20 samples (tt 0 0 0 1 0, ss_cold 1 2 1 2 0, ss_hot 1 0 0 0 1, ff_cold 0 0 0 0 0), all 9 at +4 mV | CI, `trim_mismatch` | missed, pending |
| Clock-to-output at 5 mV, slice 1 alone on a 2 kohm tap, CLKC driven from an ideal 100 ps edge | at most 2.0 ns | not run | not run | — | 1.916 ns (ss_cold), 1.812 ns (ss_hot) | — | CI, `signoff/wf_slice.toml` | met |
| Clock-to-output at 5 mV, each of the seven slices on the ladder and wf_clkbuf, 5 mV beyond its own trip point after a decision of the other sign, codes -0, +15 and -15, the slower edge of OUT | at most 2.0 ns | — | — | — | 1.916 ns (ss_cold, slice 7 at +15, falling), 1.757 ns (ss_hot, slice 1 at -15, falling) | — | CI, `slice_delay` | met |
| Kickback on taps 4 and 5 at the next sampling edge, after calibration | at most 2.0 mV | not run | not run | — | 0.223 mV (ss_cold), 0.233 mV (ss_hot) | — | CI, `kickback` | met |
| Supply power at 200 MS/s (VDD and both references) | at most 1.2 mW | not run | not run | 1.645 mW | — | — | CI, `ramp`, tt | missed, pending |
| Unknown controller outputs after reset | 0 | 0 | — | — | — | — | CI, `ctrl_reset` (Icarus) | met |
| Largest voltage across any two terminals of a slice device | at most 1.98 V | not run | — | — | 2.287 V (ff_cold) | — | CI, `stress` | missed, pending |
| Largest trim step between adjacent codes, slices 1 and 7 on wf_clkbuf, every step of both signs | at most 3 mV | — | — | 2.36 mV | 2.67 mV (ff_cold, slice 1); 2.14 mV ss_cold, 2.41 mV ss_hot | — | CI, `trim` | met |
| Smallest trim range each way, slices 1 and 7 on wf_clkbuf | at least 40 mV | — | — | 23.6 mV (slice 7, down) | 21.5 mV (ff_cold, slice 7, down); 23.2 mV ss_cold, 25.0 mV ss_hot | — | CI, `trim` | missed, pending |
| Model clock-to-output against the schematic slices at 5 mV | within 15% | 0.77% | 2.02% (ss_cold) | — | — | — | CI, `model` | met |
| Model clock-to-output against the schematic slices at 50 mV | within 15% | 0.61% | 2.11% (ss_cold) | — | — | — | CI, `model` | met |
| SNDR of the model, tone in bin 31 of 64 (stretch) | at least 18.5 dB | — | — | — | — | 19.61 dB at every corner, offsets of 5 mV rms calibrated | CI, `model` | met |
| Controller bench around the model | 0 failures | 0 (2708 checks) | — | — | — | — | CI, `ctrl_bench`, nominal model | met |
| Controller routed in the stock flow | 0 violations | — | — | — | — | — | CI, `ctrl_flow` | met |
| Controller setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | — | — | — | — | — | CI, `ctrl_flow` | met: setup 0.094 ns, hold 0.214 ns |
| Controller power after calibration at tt (project row, the plan's share) | at most 0.1 mW | — | — | 0.193 mW (routed) | — | — | CI, `ctrl_flow` | missed, pending |
| Supply power with the controller after calibration (project goal) | at most 1.2 mW | — | — | 1.645 mW + 0.193 mW | — | — | CI `ramp`, `ctrl_flow` | missed, pending |

The model figures come from the `model` bench in CI, which characterises the seven schematic slices at each corner and runs the model against them, and the controller figures from `ctrl_bench` and `ctrl_flow` in the same run. `signoff/pending` lists every row that is not met and every part that is not built, with its reason. Only a run whose last line is SIGNOFF PASS is signed off; CI ends in SIGNOFF OPEN while that list holds rows.

The datasheet, `doc/datasheet.md`, is the user guide: ports, timing, calibration, the real-number model, the noise estimate and the main curves.

Other results, each from the run named:

| Figure | Value | Run |
|---|---|---|
| Calibration minus conversion threshold, every slice, no mismatch | largest 1.94 mV at tt, 6.87 mV at ss_cold, 4.50 mV at ss_hot (tap 7 at each) and 0.50 mV at ff_cold, against a 0.3 mV share | `make cal_conv`, schematic per-tap netlists without wire loads, with the first clock buffer |
| Codes found at 0 C applied at 85 C and the reverse, five seeds | worst threshold error 4.07 mV at tt, so pulse RST_N after about 83 C of temperature change; ss_cold not run | `make cross_temperature`, schematic, cells of 17:14 on the day of the trim's redesign, CLKC from an ideal 100 ps edge |
| Wrong decisions of the 14 in a sample at 1 mV, 2 mV, 3 mV and 4 mV either side of each tap after calibration, on a settled input, five seeds a corner | 1 mV: 6 or 7 in every sample. 2 mV: 2 to 6 (tt), 2 to 5 (ss_cold, ss_hot), 4 to 6 (ff_cold). 3 mV: 0 to 1 (tt, ss_hot), 1 to 2 (ss_cold), 2 to 3 (ff_cold). 4 mV: 0 to 1 (tt, ss_cold), 0 (ss_hot), 0 to 3 (ff_cold) | clean-clone CI run on 10d5b03, extracted, with the first clock buffer, whose `trim_mismatch` ran the schedule that `make trim_margins` runs now |
| Crossings of the ranges (ff at 1.62 V and 85 C; ss with res and cap low; ff with res and cap high) | clock-to-output 1.341 ns, 2.019 ns and 0.971 ns; stress 1.970 V, 1.933 V and 2.287 V; kickback 0.061 mV, 0.047 mV and 0.270 mV | `make crossings`, extracted, on the drawing of commit 73c45a6: clock-to-output of slice 1 with CLKC from an ideal 100 ps edge, stress and kickback with the first clock buffer |
| Trim step and range of every slice on wf_clkbuf, after lead-ins from below and from above | largest step 2.66 mV (ff_cold, slice 1), none over 3 mV and none reversed at any slice, corner or lead-in; smallest range each way 21.2 mV (ss_cold, slice 6, lead-in from above), against 40 mV | `make trim_all` as eight scratch `signoff sim` runs, one for each corner and lead-in, every slice searched on the whole converter deck at 25 ps, on commit ddc9bcf |
| Area of the drawn slice cells | 4584 um2 (wf_slice2, 3, 4 and 7) to 4727 um2 (wf_slice1) | CI, `signoff/wf_slice.toml` |

![Drawn layout of wf_slice1](doc/wf_slice1_drawn_layout.png)

The picture is the drawn layout of wf_slice1 as `make layout_png` renders it from the GDS that `make layout` writes.

## Design

The ladder is eight res_high_po segments of 1 kohm (2.85 um wide, so the resistor heads' mismatch stays small) between VREFP and VREFN, and each of the seven taps has 3.2 pF of MIM capacitance to VSS. The taps settle through the ladder's slowest mode, about 21 ns at tt, and the capacitance is sized so that seven slices kicking together leave well under 2 mV on a tap at the next sampling edge.

Each slice holds a calibration switch, a comparator and its trim array. The comparator's preamplifier is a cascoded nfet_01v8_lvt pair whose common source (VS) is reset to VSS while CLK is low and floats while CLK is high. A MIM capacitor driven from the inverted clock pumps VS about 0.2 V below VSS at the rising edge, so the pair conducts even at the lowest tap. Every charge that the preamplifier outputs (DP and DN) lose during evaluation lands on VS, so the capacitance on VS is a charge budget that sets how far DP and DN fall. A double-tail latch of cross-coupled inverters is released as DP and DN fall, and a set-reset latch holds each decision for a full cycle before a buffer drives the output.

Each input of the pair carries a kick canceller, a copy of the input device with its source and drain on the inverted clock. As the cascodes open at the rising edge, the pair pushes charge out of its gates, and the canceller draws about the same charge back at the same moment. Without it, the seven slices kicking the shared VIN node behind the 50 ohm source moved every threshold in conversion by up to 8.5 mV from where calibration had put it.

The trim array is a set of MOS capacitors on DP and DN, each grounded through a series nfet switch and shorted by a small pfet while it is out, so the control lines drive only gates. It has a sign bit and four binary magnitude bits. The arrays on DP and DN are complementary, so the total load stays the same at every code. After calibration a half-weight unit is switched in on the side that the sign selects, which centres the search's residual within half a step. The trim unit, the VS reservoir and the kick canceller's width are set for each tap (the table in `cells/wf_slices.py`), because the pair's overdrive, and with it the trim step and the kick, grow with the tap voltage. Each tap's reservoir sits in a window: with too little, DP and DN stop above the release devices' threshold at ff, 1.98 V, and the latch barely releases, and with too much, both sides collapse onto VS at ss, 1.62 V, before the latch resolves. Each tap's slice is its own drawn cell. The weights of 4 and 8 have no base capacitor, so each whole capacitor carries 0.4 um of extra width and the weight of 4 is drawn at 4.3 units, which makes up the strap and junctions that their half capacitors leave on the other side.

The clock buffer is a pair of inverters from the CLK pin to CLKC, the clock input of all seven slices. Its output stage (45 um pfet, 15 um nfet) is sized for the drawn slices' clock inputs, about 38 fF each, and the 50 fF wire, so that CLKC rises in about 120 ps and falls in about 95 ps at ss, 1.62 V, 0 C. The top slice needs that edge, because its cascodes conduct only once CLKC is well above its 1.2 V tap.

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

Calibration holds for the temperature at which it ran. The trim's value drifts with temperature, and codes found at 0 C and used at 85 C (or the reverse) leave up to 4.07 mV of threshold error at tt (cross-temperature run above), so pulse RST_N again after the die's temperature has changed by about 80 C.

## Building and checking

The project needs ngspice 45 with Verilator (for d_cosim), Icarus Verilog, Yosys, Magic, netgen, Python 3 with pytest and the klayout module, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges the project, and only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

Draw the slice cells (GDS in `build/layout/`, never committed) and run the typical-corner ramp, which calibrates the converter and prints its codes and figures:

```
make layout
make ramp
```

Run the tests of the project's own code (measurement scripts, d_cosim loopback, controller logic, the per-tap netlists against their generator):

```
make test
```

`make signoff` runs the whole sign-off of the converter, and `.ci/run` installs what CI needs, builds the cosimulation library and the layout, runs the tests and `signoff run` on `signoff/wispflash.toml` and `signoff/wf_slice.toml`, and prints `signoff/pending`. The sign-off configurations run ngspice with KLU, which is what keeps the extracted converter benches inside the CI budget. The sweeps that do not fit in CI are make targets whose results are recorded above: `trim_all` (every slice's trim search), `cross_temperature`, `kick_charge`, `cal_conv`, `trim_margins` (the decisions 1 mV to 4 mV either side of each tap, with the sign-off's samples), `crossings` and `noise` (the last five on `benches/studies.toml`).

The model bench characterises the seven schematic slices at one corner and runs the model against them (`make model`, tt). `make ctrl_bench` runs the controller bench around the model in Icarus, and `make ctrl_flow` takes the controller through the stock OpenROAD flow and prints its violations, slack and power after calibration. `make plots` installs matplotlib and draws the datasheet's curves from a sign-off run (`PLOT_RUN`, named in the captions by `PLOT_NAME`).

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a file, hand-written, and the generator of the per-tap slice netlists |
| `layout/` | The klayout.db script of the slice cells and its picture |
| `rtl/` | The controller and its d_cosim shell |
| `model/` | The real-number SystemVerilog model of the macro |
| `flow/` | The controller's stock OpenROAD flow: its configuration, SDC and one short script |
| `benches/` | ngspice decks, command benches and their measurement scripts |
| `tb/` | SystemVerilog benches of the controller and the model |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `tests/` | Tests of the project's own code, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | Datasheet, design review table, design notes, the plots' script and the PNGs it draws |
