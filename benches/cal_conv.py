#!/usr/bin/env python3
"""Slice thresholds in calibration and in conversion"""

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wfmeasure as wf

SPAN = 0.032
STEPS = 9
def probe_subcircuit(netlist_text, tap):
    """A tap's slice body, with the tap side of its calibration switch on a pin of its own."""
    lines, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", f"wf_slice{tap}"]:
            inside = True
            if "TAP" not in words[2:]:
                raise wf.MeasureError(f"wf_slice{tap} has no TAP port")
            lines.append(" ".join([".subckt", f"probe{tap}"] + words[2:] + ["TAPCAL"]))
            continue
        if inside and words and words[0].lower() == ".ends":
            lines.append(f".ends probe{tap}")
            break
        model = [word for word in words if "=" not in word][-1] if words else ""
        if inside and model.endswith("calsw"):
            # The switch's fourth pin is the tap that calibration connects
            if len(words) != 8 or words[4] != "TAP":
                raise wf.MeasureError(f"unexpected calibration switch line '{line}'")
            words[4] = "TAPCAL"
            line = " ".join(words)
        if inside and model.endswith("_trim"):
            # Hold the trim in its calibration state, so the half unit stays out of both runs
            if words[5] != "CAL_EN":
                raise wf.MeasureError(f"unexpected trim line '{line}'")
            words[5] = "VDD"
            line = " ".join(words)
        if inside:
            lines.append(line)
    if not lines or lines[-1] != f".ends probe{tap}" or not any("TAPCAL" in line for line in lines[1:-1]):
        raise wf.MeasureError(f"no wf_slice{tap} with a calibration switch in the netlist")
    return lines


def deck(header, netlist, taps, vdd):
    """Seven probe slices on the ladder; one bisection per tap and mode."""
    lines = ["* slice thresholds in calibration and in conversion", f".include {header}", f".include {netlist}"]
    with open(netlist) as handle:
        text = handle.read()
    for k in range(1, 8):
        lines += probe_subcircuit(text, k)
    lines += ["vdd vdd 0 {vdd}", "vrefp vrefp 0 1.3", "vrefn vrefn 0 0.5",
              "vclk clksource 0 pulse(0 {vdd} 0.95n 100p 100p 2.4n 5n)", "rclk clksource clk 50",
              "xclk vdd 0 clk clkc wf_clkbuf", "vcal cal_en 0 0",
              "vvin vinsource 0 dc 0.9", "rvin vinsource vin 50", "cwvin vin 0 50f", "cwclk clkc 0 50f",
              "xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 wf_ladder"]
    for k in range(1, 8):
        lines += [f"voffset{k} tapcal{k} tap{k} 0",
                  f"xs{k} vdd 0 vin tap{k} clkc cal_en 0 0 0 0 0 out{k} tapcal{k} probe{k}",
                  f"cload{k} out{k} 0 3f"]

    # Bisect with fresh transients; vectors live in the const plot between runs
    taps_saved = " ".join(f"v(tap{k})" for k in taps)
    outs_saved = " ".join(f"v(out{k})" for k in taps)
    control = [".control", "set num_threads=1", f"save {outs_saved} {taps_saved}", "op"]
    for k in taps:
        control += [f"let rest{k} = v(tap{k})", f"set restv{k} = \"$&rest{k}\""]
    control += ["setplot const", "destroy all"] + [f"let rest{k} = $restv{k}" for k in taps]
    for mode in ("conversion", "calibration"):
        for k in taps:
            control += [f"alter vcal dc = {0 if mode == 'conversion' else vdd}",
                        f"let low = -{SPAN}", f"let high = {SPAN}", "let count = 0",
                        f"while count lt {STEPS}", "let middle = (low + high) / 2"]
            if mode == "conversion":
                control += [f"alter vvin dc = rest{k} + middle"]
            else:
                control += ["alter vvin dc = 0.9", f"alter voffset{k} dc = middle"]
            control += ["tran 20p 8.5n",
                        f"let decision = v(out{k})[length(v(out{k})) - 1]",
                        f"let level = v(tap{k})[length(v(tap{k})) - 1]",
                        "set decisionv = \"$&decision\"", "set levelv = \"$&level\"",
                        "setplot const", "destroy all", "let decision = $decisionv", "let level = $levelv",
                        f"if decision gt {vdd / 2}", "let high = middle", "else", "let low = middle", "end",
                        "let count = count + 1", "end"]
            if mode == "conversion":
                control += [f"let threshold = 1000 * ((low + high) / 2 + rest{k} - level)"]
            else:
                control += ["let threshold = 1000 * (low + high) / 2", f"alter voffset{k} dc = 0"]
            control += [f"echo \"result {mode} {k} $&threshold\""]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def thresholds(log_text, taps):
    """Thresholds in mV by mode and tap from 'result MODE TAP VALUE' lines."""
    found = {"conversion": {}, "calibration": {}}
    for line in log_text.splitlines():
        if not line.startswith("result"):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in found:
            raise wf.MeasureError(f"cannot read '{line}'")
        try:
            found[fields[1]][int(fields[2])] = float(fields[3])
        except ValueError:
            raise wf.MeasureError(f"cannot read '{line}'")
    for mode, values in found.items():
        missing = [k for k in taps if k not in values]
        if missing:
            raise wf.MeasureError(f"no {mode} threshold for slices {missing}")
    return found


def differences(found, taps):
    """Conversion minus calibration threshold per tap, and the largest in size."""
    per_tap = {k: found["conversion"][k] - found["calibration"][k] for k in taps}
    worst = max(taps, key=lambda k: abs(per_tap[k]))
    return per_tap, per_tap[worst], worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--taps", default="1,2,3,4,5,6,7")
    arguments = parser.parse_args()
    taps = [int(tap) for tap in arguments.taps.split(",")]
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = wf.corner_vdd()

        # Run the bisections
        print(f"cal_conv: slices {taps} at {os.environ.get('SIGNOFF_CORNER', '?')}")
        with open(os.path.join(folder, "cal_conv.sp"), "w") as handle:
            handle.write(deck(header, netlist, taps, vdd))
        result = subprocess.run(["ngspice", "-b", "cal_conv.sp"], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "cal_conv.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise wf.MeasureError(f"ngspice exited with {result.returncode}")

        # Report each slice, then the largest difference
        found = thresholds(result.stdout, taps)
        per_tap, worst_value, worst_tap = differences(found, taps)
        for k in taps:
            wf.report(f"conversion_mv_tap{k}", found["conversion"][k], 4)
            wf.report(f"calibration_mv_tap{k}", found["calibration"][k], 4)
            wf.report(f"difference_mv_tap{k}", per_tap[k], 4)
        wf.report("worst_tap", worst_tap)
        wf.report("difference_mv", abs(worst_value), 4)
    except (KeyError, OSError, wf.MeasureError) as error:
        print(f"cal_conv failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
