#!/usr/bin/env python3
"""Hand-set model parameters from the first loop's figures"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "model" / "params_template.svh"

GRID = [0.0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8]

# Line delay at trim 0 (bench line_curve, schematic, 0.4 to 1.4 V); the points below 0.4 V and above
# 1.4 V are hand extrapolations, with 1 us standing for a stalled line.
LINE_NS = {
    "tt":      [1000.0, 40.0, 11.33, 8.49, 5.24, 3.54, 2.68, 2.19, 1.89, 1.53, 1.34, 1.27, 1.22],
    "ss_hot":  [1000.0, 35.0, 9.69, 7.00, 4.80, 3.54, 2.84, 2.41, 2.14, 1.81, 1.63, 1.55, 1.50],
    "ff_cold": [1000.0, 38.0, 10.68, 8.68, 5.21, 3.34, 2.45, 1.96, 1.65, 1.31, 1.12, 1.06, 1.02],
}

# icp_ref at tt (bench line_curve); the other corners scale it by the ratio of line delays.
ICP_TT_UA = [0.5, 1.0, 3.24, 4.33, 7.10, 10.77, 14.75, 18.84, 22.97, 31.20, 39.24, 45.0, 48.0]

# Pump gain 9/N for N = 6, 5, 4, 3 diode units (bench pump_match).
SCALE_GAIN = [9 / 6, 9 / 5, 9 / 4, 9 / 3]

# String levels at 1.8 V from the resistor lengths of the coarse DAC; they track the supply.
LEVELS_1V8 = [0.5838, 0.5972, 0.6106, 0.6278, 0.6466, 0.6654, 0.6842, 0.7144,
              0.7455, 0.7808, 0.8280, 0.8817, 0.9481, 1.0343, 1.1427, 1.2898]

CORNERS = {
    "tt": dict(vdd=1.8, trim_low=1.89, trim_high=1.41, up_ratio=1.00, pfd_reset=0.28e-9,
               offset=0.0, leak=10e-12, c_filter=1.0e-12, dac_tau=0.7e-9, charge_delay=10e-9,
               bias=50e-9, timeout=25e-9),
    "ss_hot": dict(vdd=1.71, trim_low=1.81, trim_high=1.33, up_ratio=1.01, pfd_reset=0.40e-9,
                   offset=0.0, leak=170e-12, c_filter=1.1e-12, dac_tau=0.9e-9, charge_delay=13e-9,
                   bias=70e-9, timeout=44e-9),
    "ff_cold": dict(vdd=1.89, trim_low=1.89, trim_high=1.41, up_ratio=0.99, pfd_reset=0.20e-9,
                    offset=-0.66e-15, leak=1e-12, c_filter=0.9e-12, dac_tau=0.55e-9, charge_delay=8e-9,
                    bias=40e-9, timeout=16e-9),
}

# Start-up figures of corners without a hand-set parameter set. They are the tt figures above scaled by the
# ratio of the block benches at that corner to tt (schematic): bias_settle_ns of bias_startup (29.2 ns at ff_hot,
# 30.7 ns at tt) and ref_ok_fall_ns of clock_input (17.8 ns at ff_hot, 27.3 ns at tt).
STARTUP = {
    "ff_hot": dict(bias=48e-9, timeout=16e-9),
}


def startup(corner):
    """Bias start-up and reference timeout of a corner, or None if it has none."""
    setting = CORNERS.get(corner) or STARTUP.get(corner)
    return None if setting is None else dict(bias=setting["bias"], timeout=setting["timeout"])


# A tt set with a pump 200 times too weak, for the logic bench's watchdog case
CORNERS["tt_weak_pump"] = dict(CORNERS["tt"], pump_factor=0.005)
LINE_NS["tt_weak_pump"] = LINE_NS["tt"]

SOURCES = ("hand-set from the first loop: line_curve, line_fast, pump_match and dac_levels block benches "
           "(schematic); trim rows, pump rows off tt, leakage, offsets and time constants are hand estimates")


def pattern(values):
    """Write a list, or a list of lists, as an assignment pattern."""
    if isinstance(values[0], list):
        return "'{" + ", ".join(pattern(row) for row in values) + "}"
    return "'{" + ", ".join(f"{value:.6g}" for value in values) + "}"


def values_for(corner):
    """Fill every template field for one corner."""
    setting = CORNERS[corner]
    line = [ns * 1e-9 for ns in LINE_NS[corner]]

    # Scale the trim-0 row by a full-scale ratio that falls linearly from 0.4 V to 1.4 V.
    rows = []
    for trim in range(8):
        row = []
        for volts, delay in zip(GRID, line):
            fraction = min(max((volts - 0.4) / 1.0, 0.0), 1.0)
            full_scale = setting["trim_low"] + (setting["trim_high"] - setting["trim_low"]) * fraction
            row.append(delay * (1 + (full_scale - 1) * trim / 7))
        rows.append(row)

    # Scale icp_ref by the line speed and cut each side at its rail.
    icp = [ua * 1e-6 * tt / own for ua, tt, own in zip(ICP_TT_UA, LINE_NS["tt"], LINE_NS[corner])]
    up_room = [min(1.0, max(0.0, (setting["vdd"] - volts) / 0.4)) for volts in GRID]
    down_room = [min(1.0, max(0.0, volts / 0.4)) for volts in GRID]
    factor = setting.get("pump_factor", 1.0)
    up = [[factor * gain * current * room * setting["up_ratio"] for current, room in zip(icp, up_room)]
          for gain in SCALE_GAIN]
    down = [[factor * gain * current * room for current, room in zip(icp, down_room)] for gain in SCALE_GAIN]

    return {
        "PARAMS_CORNER": f'"{corner}"',
        "PARAMS_SOURCE": f'"{SOURCES}"',
        "VDD": f"{setting['vdd']}",
        "VCTRL_POINTS": f"{len(GRID)}",
        "VCTRL_GRID": pattern(GRID),
        "LINE_DELAY": pattern(rows),
        "INPUT_DELAY": "0.2e-9",
        "DAC_LEVEL": pattern([level * setting["vdd"] / 1.8 for level in LEVELS_1V8]),
        "DAC_TAU": f"{setting['dac_tau']:.3g}",
        "CHARGE_TAU": "2e-9",
        "CHARGE_CURRENT": "80e-6",
        "CHARGE_DELAY": f"{setting['charge_delay']:.3g}",
        "CHARGE_OFFSET": "0.0",
        "PUMP_UP": pattern(up),
        "PUMP_DN": pattern(down),
        "PUMP_LEAK": f"{setting['leak']:.3g}",
        "PUMP_OFFSET": f"{setting['offset']:.3g}",
        "PFD_RESET": f"{setting['pfd_reset']:.3g}",
        "C_FILTER": f"{setting['c_filter']:.3g}",
        "C_VCTRL": "0.15e-12",
        "WINDOW_UNDER": "0.57",
        "WINDOW_OVER": "1.33",
        "NEAR_STAGES": "1.0",
        "VCTRL_MIN": "0.4",
        "VCTRL_MAX": f"{setting['vdd'] - 0.4:.3g}",
        "BIAS_STARTUP": f"{setting['bias']:.3g}",
        "REF_TIMEOUT": f"{setting['timeout']:.3g}",
    }


def fill(template, values):
    """Replace every field and refuse one left over or unknown."""
    text = template
    for name, value in values.items():
        field = f"@{name}@"
        if field not in text:
            raise SystemExit(f"hand_params: the template has no field {name}")
        text = text.replace(field, value)
    if re.search(r"@[A-Z_]+@", text):
        raise SystemExit("hand_params: a template field is left unfilled")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("output", type=pathlib.Path)
    arguments = parser.parse_args()

    # Write the corner's file with a title that names its generator.
    body = fill(TEMPLATE.read_text(), values_for(arguments.corner))
    title = (f"// ovalock model parameters, {arguments.corner}, hand-set\n"
             "// Generated by model/hand_params.py from the template; edit the script, not this file.\n")
    body = title + body.split("\n", 1)[1]
    arguments.output.write_text(body)
    print(f"hand_params: wrote {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
