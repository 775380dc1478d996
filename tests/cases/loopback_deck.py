#!/usr/bin/env python3
"""Loopback deck writer"""

from pathlib import Path

INPUT_BITS = 9
STATUS_BITS = 16
MAGNITUDE_BITS = 28
OUTPUT_BITS = STATUS_BITS + MAGNITUDE_BITS
STEP_NS = 2.0
START_NS = 2.0
EDGE_NS = 0.1
SELECT = 0b110 << 6


def input_word(step):
    """Input pattern of one step: a lone bit, then a selection of each output bit."""
    if step < INPUT_BITS:
        return 1 << step
    return SELECT | (step - INPUT_BITS)


def output_node(index):
    """Digital node of output bit index in {status, magnitude}."""
    if index < MAGNITUDE_BITS:
        return f"magnitude_{index}"
    return f"status_{index - MAGNITUDE_BITS}"


def pwl(bit, steps):
    points = ["0 0"]
    level = 0
    for step in range(steps):
        start = START_NS + STEP_NS * step
        new = (input_word(step) >> bit) & 1
        if new != level:
            points.append(f"{start:g}n {level}")
            points.append(f"{start + EDGE_NS:g}n {new}")
            level = new
    return " ".join(points)


def main():
    steps = INPUT_BITS + OUTPUT_BITS
    stop = START_NS + STEP_NS * steps + 1.0
    lines = [
        "d_cosim port loopback",
        ".include $ROOT/build/cosim/wf_ctrl_loopback/wf_ctrl_loopback.spice",
        "",
        "* Input patterns",
        "* Steps 0 to 8 set input bit k alone, which the loopback echoes on status[k].",
        "* Steps 9 to 52 set output bit n of {status, magnitude} alone (110 then n).",
    ]
    for bit in range(INPUT_BITS):
        lines.append(f"vin{bit} in{bit} 0 pwl({pwl(bit, steps)})")
    lines.append("asense [" + " ".join(f"in{bit}" for bit in range(INPUT_BITS)) + "]")
    lines.append("+ [" + " ".join(f"digital_in_{bit}" for bit in range(INPUT_BITS)) + "] sense")
    lines.append(".model sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p")
    lines += ["", "* Outputs, lb<n> for bit n of {status, magnitude}"]
    for first in range(0, OUTPUT_BITS, 11):
        group = range(first, min(first + 11, OUTPUT_BITS))
        lines.append(f"adrive{first} [" + " ".join(output_node(n) for n in group) + "]")
        lines.append("+ [" + " ".join(f"lb{n}" for n in group) + "] drive")
    lines.append(".model drive dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:g}n",
        "linearize",
        "",
        "* Check every output bit at every step",
        "let walked = 0",
        "let checked = 0",
        "let wrong = 0",
        "let step = 0",
        f"repeat {steps}",
        f"  let index = floor(({START_NS:g}n + {STEP_NS:g}n * step + 1.5n) / 10p + 0.5)",
        f"  let target = step - {INPUT_BITS}",
        f"  if step lt {INPUT_BITS}",
        f"    let target = step + {MAGNITUDE_BITS}",
        "  end",
        "  let bit = 0",
        f"  repeat {OUTPUT_BITS}",
        "    let level = v(lb$&bit)[index] gt 0.5",
        "    if level ne (bit eq target)",
        "      let wrong = wrong + 1",
        "      echo \"wrong: step $&step output bit $&bit reads $&level\"",
        "    end",
        "    let checked = checked + 1",
        "    let bit = bit + 1",
        "  end",
        "  let walked = walked + 1",
        "  let step = step + 1",
        "end",
        "echo \"bits_walked = $&walked\"",
        "echo \"bits_checked = $&checked\"",
        "echo \"wrong_bits = $&wrong\"",
        ".endc",
        ".end",
    ]
    path = Path(__file__).with_name("loopback.sp")
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
