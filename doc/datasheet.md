# wispflash datasheet

wispflash is a 3-bit, 200 MS/s flash ADC hard macro for SKY130 at 1.8 V. It converts a single-ended input between 0.5 V and 1.3 V into a registered 7-bit thermometer code, one LSB being 100 mV. A res_high_po ladder between VREFP and VREFN gives seven taps at 0.6 V to 1.2 V, and seven charge-pump double-tail comparators compare VIN with them on every rising edge of CLK. Each comparator trims its own offset after reset with a 5-bit switched-capacitor array, under a calibration controller on sky130_fd_sc_hd that raises CAL_DONE when it has finished and then stops its own clock.

![Drawn layout of wf_slice1](wf_slice1_drawn_layout.png)

The picture is the drawn layout of the slice at tap 1, as `make layout_png` renders it from the GDS of `make layout`. The seven slices are drawn; the ladder, the clock buffer and the controller are not drawn yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 C to 85 C |
| VIN | analog in | 0.5 V to 1.3 V single-ended, from a 50 ohm source with edges of 100 ps or slower |
| VREFP, VREFN | analog in | 1.3 V and 0.5 V, the ladder's ends (about 8 kohm between them) |
| CLK | in | 200 MHz, 50% duty. The comparators evaluate while CLK is high and reset while it is low |
| RST_N | in | asynchronous, active low. Calibration starts when it is released |
| THERM[6:0] | out | registered thermometer code. THERM[k] is 1 when VIN was above tap k+1 at the previous rising edge |
| CAL_DONE | out | 1 once calibration has finished and the converter is released |

## Timing

VIN is sampled at each rising edge of CLK. Each comparator sets its output latch a clock-to-output time after that edge, and the controller captures the seven decisions into THERM at the next rising edge. A code therefore appears on THERM one cycle after the edge that sampled it and holds for a full cycle.

The clock-to-output time grows as the input approaches a tap, roughly with the logarithm of the overdrive. The table gives the longest over the seven schematic slices, measured from the CLK pin through the clock buffer, for the `model` bench in the CI run named under Results.

| Corner | 5 mV, longest | 50 mV, longest | 300 mV, shortest |
|---|---|---|---|
| tt | 1.32 ns | 1.13 ns | 0.62 ns |
| ss_cold | 1.84 ns | 1.57 ns | 0.92 ns |
| ss_hot | 1.75 ns | 1.47 ns | 0.86 ns |
| ff_cold | 1.84 ns | 1.03 ns | 0.47 ns |

At ff_cold the top taps (6 and 7) are the slowest at small overdrive, and at 2 mV slice 7 takes 2.15 ns from the CLK pin; every decision of the bench resolved within its cycle. A decision that has not set the latch by about 0.3 ns after CLK falls leaves the previous code on that bit. On the extracted slices, each on the ladder and wf_clkbuf and timed 5 mV beyond its own trip point after a decision of the other sign, from CLKC's rising mid-point, the longest clock-to-output is 1.916 ns at ss, 1.62 V, 0 C (slice 7 at code +15, falling output) and 1.757 ns at 85 C (slice 1 at -15), against the specification's 2.0 ns (CI `slice_delay`); CLKC lags the CLK pin by 136 ps at ss, 1.62 V.

The controller's timing in the stock flow (`ctrl_flow`, slow and fast corners with a 5% derate) assumes the following at the macro's pins.

| Parameter | Min | Max | Condition |
|---|---|---|---|
| Comparator decision at the controller, after the rising CLK edge | 0.45 ns | 3.0 ns | min: 0.47 ns at ff_cold and 300 mV; max is the latest at which an output latch still sets |
| Trim codes and CAL_EN settled at the slices before the rising CLK edge | 0.5 ns | | ss, 1.62 V; buf_2 into the trim lines, the slice's decode, less the clock buffer's lag |
| CAL_DONE after the falling CLK edge that launches it | 0.5 ns | 5.0 ns | 1.8 ns at the slow corner |

CAL_DONE rises once, after a falling edge of CLK, and falls only while RST_N is low. Read it through a two-stage synchroniser clocked by CLK, never with a single register.

## Calibration

After you release RST_N, the controller synchronises the release over two cycles, ties every comparator's input to its own tap for four cycles, and then finds the sign and four magnitude bits of all seven trim codes at once by successive approximation, each bit by a majority of nine decisions. It then switches the comparators back to VIN, adds half a trim step on the side of each code's sign, so that every threshold lands within about half a step of its tap, and raises CAL_DONE. The whole sequence takes 58 cycles (64 at most by the specification). THERM is not valid during calibration, and VIN is ignored then.

Calibration holds for the temperature at which it ran. The trim's value drifts with temperature: codes found at 0 C and used at 85 C, or the reverse, leave up to 4.07 mV of threshold error at tt (`make cross_temperature`, schematic, five seeds; ss_cold was not run). Pulse RST_N again after the die's temperature has changed by about 80 C.

## Results

Rows of the specification, with their limits, from the clean-clone CI run on commit ddc9bcf. Every converter bench in it simulated the extraction of the drawn slices, with the ladder, clock buffer and controller as schematic. Model figures come from the `model` bench in the same run, on the schematic slices.

| Row | Limit | Typical | Worst corner | Mismatch (5 seeds a corner) | Source and run | State |
|---|---|---|---|---|---|---|
| Wrong codes on a 160-sample ramp | 0 | 0 | 0 at every corner | | extracted, CI `ramp` | met |
| Calibration cycles from reset release | at most 64 | 58 | 58 | 58 in every sample | extracted, CI `ramp`, `trim_mismatch` | met |
| Wrong decisions at ±4 mV of each tap after calibration, the input stepped to the tap 2.5 ns before | 0 | | | 0 to 2, in 7 of 20 samples (2 at ss_cold), all at +4 mV | extracted, CI `trim_mismatch` | missed |
| Clock-to-output at 5 mV, each slice on the ladder and wf_clkbuf, codes -0, +15 and -15, slower edge | at most 2.0 ns | | 1.916 ns (ss_cold, slice 7); 1.757 ns ss_hot | | extracted, CI `slice_delay` | met |
| Kickback on taps 4 and 5 at the next edge | at most 2.0 mV | | 0.233 mV (ss_hot) | | extracted, CI `kickback` | met |
| Supply power at 200 MS/s | at most 1.2 mW | 1.645 mW | | | extracted, CI `ramp` | missed |
| Largest trim step between adjacent codes, slices 1 and 7 on wf_clkbuf, every step of both signs | at most 3 mV | 2.36 mV | 2.67 mV (ff_cold) | | extracted, CI `trim` | met |
| Smallest trim range each way, slices 1 and 7 on wf_clkbuf | at least 40 mV | 23.6 mV | 21.5 mV (ff_cold) | | extracted, CI `trim` | missed |
| Largest voltage across two terminals of a slice device | at most 1.98 V | | 2.287 V (ff_cold) | | extracted, CI `stress` | missed |
| Model against schematic, clock-to-output at 5 mV | within 15% | 0.77% | 2.02% (ss_cold); 1.89% ss_hot, 1.07% ff_cold | | model and schematic, CI `model` | met |
| Model against schematic, clock-to-output at 50 mV | within 15% | 0.61% | 2.11% (ss_cold); 1.58% ss_hot, 0.57% ff_cold | | model and schematic, CI `model` | met |
| SNDR, near-Nyquist tone (stretch) | at least 18.5 dB | 19.61 dB | 19.61 dB at every corner | | model, CI `model` | met |
| Controller bench failures | 0 | 0 | | | logic, CI `ctrl_bench` | met |
| Unknown controller outputs after reset | 0 | 0 | | | logic, CI `ctrl_reset` | met |
| Controller violations after routing | 0 | 0 | | | routed, CI `ctrl_flow` | met |
| Controller setup and hold slack, slow and fast corners with a 5% derate | at least 0 ns | | setup 0.094 ns, hold 0.214 ns | | routed, CI `ctrl_flow` | met |
| Controller power after calibration (the plan's share, project row) | at most 0.1 mW | 0.193 mW | | | routed, CI `ctrl_flow` | missed |
| Converter and controller power (project goal) | at most 1.2 mW | 1.838 mW | | | CI `ramp` and `ctrl_flow` | missed |

The rows that are missed stand in the project's pending list with their reasons and the attempts made at them, and a sign-off run ends in SIGNOFF OPEN while they do. Only a run whose last line is SIGNOFF PASS is signed off.

## The real-number model

`model/wispflash_model.sv` holds `wispflash_model`, with the ports of the macro (VIN and the references as `real`), and `wf_analog_model`, with the ports of the analog part. The macro model runs the real controller `rtl/wf_ctrl.sv`, so calibration behaves as in silicon. Both read one parameter file, named by the plusarg `+wf_model_params=PATH`, which the `model` bench writes for its corner (`model.params` in its run folder). A missing or garbled file stops the simulation.

For each comparator k the model uses:

- the tap, VREFN + k (VREFP - VREFN) / 8 plus the tap's error at the operating point;
- the threshold, the tap plus the comparator's offset at code 0, plus any mismatch offset that you set in `extra_offset_mv[k]`, plus the trim shift, which is the sum of the set magnitude bits' weights and, after calibration, the half unit, raised for sign 1 and lowered for sign 0;
- the clock-to-output t = a + b ln(1 + c / od), with od the overdrive in mV, one fit for a rising and one for a falling output;
- the supply charge per cycle, with the clock buffer's charge and the ladder's current. At tt the schematic gives 582 fC to 765 fC a comparator and 763 fC for the clock buffer, which with the ladder makes 1.96 mW at 200 MHz, against 1.645 mW measured on the extracted converter (`ramp`). The lumped wire loads count each coupling capacitance on both of its nets, which is one reason the model's supply is high.

The model is characterised on the schematic slices, whose wire loads are taken from the drawn slices' extraction. Note that the schematic trims about a sixth harder than the extraction (weight of 1 at slice 1, tt: 2.18 mV against 1.89 mV, CI `model` and `trim`), and that the weights are taken on the raising side and used for both signs. The calibration shift between calibration and conversion (up to 6.9 mV at ss_cold on the schematic, `make cal_conv`) is not characterised, and the model writes it as 0. The noise of the comparators is not modelled.

The SNDR is taken from 64 samples of a full-scale tone in bin 31 (96.9 MHz at 200 MS/s) through the macro model, after calibration of offsets drawn with a fixed seed at 5 mV rms. An ideal 3-bit quantiser gives 19.6 dB on this record, and the model's spectrum is shown below.

## Input-referred noise

The comparator's input-referred noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The `noise` bench measures the preamplifier's integration window at tap 1 with 5 mV of overdrive, from DP and DN falling by 10% of the supply to QP reaching half of it. A copy of the slice is frozen at the operating point of the window's middle, and its input-referred noise is integrated from 1 kHz to 1/(2T). The estimate counts the input pair, the cascodes, the trim array and the calibration switch. It leaves out the latch, the kT/C that the trim and reservoir switches leave behind, noise folded by the clock, and the noise of the ladder and the source.

| Corner | Window | Bandwidth | Noise, rms | Netlist |
|---|---|---|---|---|
| tt | 400.5 ps | 1248 MHz | 232 uV | schematic, per-tap cell without wire loads |
| ss_cold | 643.4 ps | 777 MHz | 205 uV | schematic, per-tap cell without wire loads |
| ss_hot | 566.4 ps | 883 MHz | 252 uV | schematic, per-tap cell without wire loads |
| ff_cold | 307.9 ps | 1624 MHz | 223 uV | schematic, per-tap cell without wire loads |
| tt | 684.1 ps | 731 MHz | 207 uV | extracted wf_slice1 |

These come from scratch `signoff sim` runs of the `noise` bench.

## Curves

Each figure names its run and whether it comes from the model, the schematic or the extraction. `make plots` draws them from a sign-off run (`PLOT_RUN`, by default `build/signoff/wispflash`) with `doc/plots.py`.

![Clock-to-output against overdrive](tcq_overdrive.png)

![Trim transfer of slices 1 and 7](trim_transfer.png)

![Codes of the ramp at tt](ramp_codes.png)

![Spectrum of the model](model_spectrum.png)
