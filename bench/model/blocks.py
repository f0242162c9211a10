"""Block measurements for the model fit"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench" / "common"))

import measure  # noqa: E402
from spicebench import SOLVER, BenchError, Ngspice, connect, header_lines, port_lists, reporter  # noqa: E402

progress = reporter("model")

CODES = 16
TRIMS = 8
SCALES = 4
PHASE_LOAD = "20f"
DRIVE_CELL = "sky130_fd_sc_hd__buf_2"
CLOCK_PERIOD = 100e-9
CLOCK_FALL = 0.3e-9
CLOCK_START = 2.3e-9
LONGEST_DELAY = 40e-9
TRIM_CHECKS = [(7, 1.3), (4, 0.8)]
CAP_FREQUENCY = 10e6
PFD_PERIOD = 2.5e-9
PFD_LOAD = "8f"
OFFSET_CYCLES = 3
STALL_FACTOR = 3
STALL_TAP = "tap4"
STOP_LIMIT = 8
CHARGE_START = 0.4
CHARGE_STOP = 60e-9
WARM_CYCLES = 2
SETTLE_CYCLES = 1
RAMP_SPAN = 4e-6
DAC_DWELL = 8e-9
RAMP_STEPS = 100
COUNTED_STEPS = 80
COUNTED_SETTLE = 200e-9
TRIM_COUNTER = {"trim0": (0, False), "trim1": (1, False), "trim2": (2, False)}
PUMP_COUNTER = {"up": (0, True), "dnb": (0, True), "upb": (0, False), "dn": (0, False), "scale0": (1, False),
                "scale1": (2, False)}


# Port lists as the block files declare them
def subckt_ports(cell):
    path = ROOT / "spice" / f"{cell}.spice"
    ports = port_lists(path)
    if cell not in ports:
        raise BenchError(f"{path} declares no subcircuit {cell}")
    return ports[cell]


def instance(name, cell, nets):
    return connect(name, cell, {cell: subckt_ports(cell)}, nets)


def digital_sources(names):
    lines = []
    for name in names:
        lines.append(f"vd_{name} {name}_src 0 pulse(0 0 0 50p 50p 1 2)")
        lines.append(f"xd_{name} {name}_src 0 0 vddb vddb {name} {DRIVE_CELL}")
    return lines


def table_key(table, vector):
    for key in (vector, vector.lower()):
        if key in table:
            return key
    raise BenchError(f"no {vector} in the written data ({', '.join(table)})")


# One ngspice process on one small deck
class Deck:
    TITLE = ""

    def __init__(self, workdir, name, vdd):
        self.workdir = Path(workdir)
        self.name = name
        self.vdd = vdd
        deck = self.workdir / f"{name}.sp"
        lines = [f"* {self.TITLE}"] + header_lines(top=False) + ["", "* supplies", f"vsupply vdd 0 {vdd}",
                                                                  f"vbench vddb 0 {vdd}", ""]
        lines += self.body() + ["", f".options {SOLVER}", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        progress(f"loading {deck.name}")
        self.spice = Ngspice(deck, self.workdir, self.workdir / f"{name}.log")
        self.spice.command("set num_threads=1")
        self.spice.command("set wr_singlescale")
        self.spice.command("set wr_vecnames")
        self.spice.sync()

    def body(self):
        raise NotImplementedError

    def set_level(self, name, high):
        level = self.vdd if high else 0.0
        self.spice.command(f"alter @vd_{name}[pulse] = [ {level} {level} 0 50p 50p 1 2 ]")

    def set_word(self, names, value):
        for index, name in enumerate(reversed(names)):
            self.set_level(name, (value >> index) & 1)

    def set_levels(self, **levels):
        for name, high in levels.items():
            self.set_level(name, high)

    # Printed scalars after some commands, leaving out any that was not made
    def scalars(self, commands, names):
        for command in commands:
            self.spice.command(command)
        found = {}
        if names:
            self.spice.command("print " + " ".join(names))
        for line in self.spice.sync():
            parts = line.replace("=", " ").split()
            if len(parts) == 2 and parts[0] in names:
                try:
                    found[parts[0]] = float(parts[1])
                except ValueError:
                    raise BenchError(f"{self.name}: garbled value {line.strip()!r}") from None
        return found

    def run(self, commands, names):
        found = self.scalars(commands, names)
        self.spice.command("destroy all")
        self.spice.sync()
        return found

    def waveform(self, commands, vectors):
        data = self.workdir / f"{self.name}_wave.txt"
        data.unlink(missing_ok=True)
        self.run(commands + [f"wrdata {data.name} " + " ".join(vectors)], [])
        return measure.read_wrdata(data)

    # Quasi-static sweep by a slow triangle, because each point of a dc sweep needs gmin stepping in the
    # compatibility mode that the kit's models are read in. The mean of the rising and falling ramps cancels
    # the current that charges the node's capacitance.
    def ramp(self, source, grid, vector, span=RAMP_SPAN):
        data = self.workdir / f"{self.name}_ramp.txt"
        data.unlink(missing_ok=True)
        low, high = grid[0], grid[-1]
        # Hold the start for a while, so the deck's initial condition on vlf has died out.
        settle = span / 20
        top, end = settle + span, settle + 2 * span
        self.spice.command(f"alter @{source}[pwl] = [ 0 {low} {settle} {low} {top} {high} {end} {low} ]")
        self.run([f"tran {span / RAMP_STEPS} {end}", f"wrdata {data.name} {vector}"], [])
        table = measure.read_wrdata(data)
        axis, values = table["time"], table[table_key(table, vector)]
        if axis[-1] < end * 0.999:
            raise BenchError(f"{self.name}: the ramp of {source} stopped at {axis[-1]:.3e} s")
        return triangle_mean(axis, values, grid, settle, span)

    # Triangle sweeps of one source in one transient, one a state of bits that count like a binary counter,
    # so that one operating point and one start serve them all
    def counted_ramps(self, source, counter, grid, vector, span=RAMP_SPAN, steps=COUNTED_STEPS,
                      settle=COUNTED_SETTLE):
        states = counter_states(counter)
        slot = settle + 2 * span
        for name, (bit, inverted) in counter.items():
            self.spice.command(f"alter @vd_{name}[pulse] = {counter_pulse(bit, inverted, slot, settle, self.vdd)}")
        points = counted_points(states, slot, settle, span, grid[0], grid[-1])
        self.spice.command(f"alter @{source}[pwl] = [ " + " ".join(f"{moment:.9g} {level:.6g}"
                                                                    for moment, level in points) + " ]")

        data = self.workdir / f"{self.name}_ramp.txt"
        data.unlink(missing_ok=True)
        self.run([f"tran {span / steps} {states * slot}", f"wrdata {data.name} {vector}"], [])
        for name in counter:
            self.set_level(name, False)
        table = measure.read_wrdata(data)
        return counted_means(table["time"], table[table_key(table, vector)], grid, states, settle, span)

    def hold(self, source, voltage):
        self.spice.command(f"alter @{source}[pwl] = [ 0 {voltage} 1 {voltage} ]")

    def close(self):
        self.spice.close()


# Line with its clock input, bias and phase buffers
class LineDeck(Deck):
    TITLE = "ovalock line for the model fit"
    runs = 0

    def body(self):
        vdd = self.vdd
        self.taps = [port for port in subckt_ports("delay_line") if re.fullmatch(r"tap\d+", port)]
        if "tap0" not in self.taps or "tap16" not in self.taps:
            raise BenchError("delay_line has no tap0 or tap16 port")
        clock_nets = {"ref": "ref", "rst_n": "rst_n", "line_gate": "line_gate", "ref_line": "ref_line",
                      "clk_q": "clk_q", "ref_ok": "ref_ok", "vdd": "vdd", "vss": "0"}
        line_nets = {"in": "ref_line", "vctrl": "vctrl", "ibias_line": "ibias_line", "icp_ref": "icp_ref",
                     "trim2": "trim2", "trim1": "trim1", "trim0": "trim0", "vdd": "vdd", "vss": "0"}
        line_nets.update({tap: tap for tap in self.taps})
        lines = [
            "* one measured rising edge a run through 50 ohm with 100 ps edges",
            "* The reference falls first, because the clock input retimes its line gate on the falling edge.",
            f"vref ref_src 0 {self.reference()}",
            "rref ref_src ref 50",
            "",
            "* logic levels through kit buffers",
        ]
        lines += digital_sources(["rst_n", "line_gate", "trim2", "trim1", "trim0"])
        lines += [
            "",
            "* control voltage held as the filter holds it",
            "vforce force 0 pwl(0 0.9 1 0.9)",
            "rforce force vctrl 1k",
            "cforce vctrl 0 1p",
            "",
            "* replica current into a diode like the pump's at scale 0",
            "xicp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58",
            "",
            "* clock input, bias, line and a phase buffer with 20 fF on every tap",
            instance("xclock", "clock_input", clock_nets),
            "cw_clk_q clk_q 0 10f",
            "cw_ref_ok ref_ok 0 5f",
            instance("xbias", "bias_reference", {"nbias": "nbias", "pbias": "pbias", "ibias_line": "ibias_line",
                                                 "vdd": "vdd", "vss": "0"}),
            "cw_nbias nbias 0 20f",
            "cw_pbias pbias 0 20f",
            instance("xline", "delay_line", line_nets),
        ]
        for tap in self.taps:
            k = int(tap[3:])
            invert = "vdd" if k % 2 else "0"
            lines.append(f"xbuf{k} {tap} out{k} sense{k} {invert} vdd 0 phase_buffer")
            lines.append(f"cload{k} out{k} 0 {PHASE_LOAD}")
            lines.append(f"cw_sense{k} sense{k} 0 3f")
        return lines

    def reference(self, running=True):
        high = self.vdd if running else 0.0
        return f"pulse({high} 0 {CLOCK_FALL} 100p 100p {CLOCK_START - CLOCK_FALL - 100e-12} {CLOCK_PERIOD})"

    def prepare(self, voltage, trim):
        self.set_levels(rst_n=1, line_gate=0)
        self.set_word(["trim2", "trim1", "trim0"], trim)
        self.hold("vforce", voltage)

    # Time and tap 16 level at the last point of a stopped run
    def last_point(self):
        # ngspice takes a vector of one point as a scalar and will not index it, so a run that stopped on its
        # first point is read whole
        self.spice.command("let last_count = length(time)")
        if self.spice.values(["last_count"])["last_count"] < 2:
            self.spice.command("let last_time = time")
            self.spice.command("let last_level = v(tap16)")
        else:
            self.spice.command("let last_time = time[length(time) - 1]")
            self.spice.command("let last_level = v(tap16)[length(time) - 1]")
        found = self.spice.values(["last_time", "last_level"])
        return found["last_time"], found["last_level"]

    # Tap 0 to tap 16 and reference pin to line input, first rising edge
    def delay(self, voltage, trim, longest=LONGEST_DELAY):
        """The run stops at the point where tap 16 rises. A line whose edge has not reached tap 4 within a quarter
        of the longest delay counted, or tap 16 within all of it, is stalled."""
        self.prepare(voltage, trim)
        level = self.vdd / 2
        begin = CLOCK_START + 1e-9
        check = begin + longest / 4
        stop = begin + longest
        waiting = "low"
        checked = False
        self.runs += 1
        self.spice.command(f"stop when v(tap16) < {level}")
        self.spice.command(f"stop when time > {check}")
        self.spice.command(f"tran 20p {stop}")
        stalled = False
        for _ in range(STOP_LIMIT):
            self.spice.sync()
            now, tap_level = self.last_point()
            if now >= stop - 1e-12:
                break
            if not checked and now >= check:
                checked = True
                # A name of this run alone, because a failed meas would keep an earlier run's value
                name = f"t_quarter_{self.runs}"
                if not self.scalars([f"meas tran {name} when v({STALL_TAP})={level} rise=1"], [name]):
                    stalled = True
                    break
            if waiting == "low" and tap_level < level:
                waiting = "high"
            elif waiting == "high" and tap_level > level:
                break
            self.spice.command("delete all")
            self.spice.command(f"stop when v(tap16) {'<' if waiting == 'low' else '>'} {level}")
            if not checked:
                self.spice.command(f"stop when time > {check}")
            self.spice.command("resume")
        else:
            raise BenchError(f"the line run at vctrl {voltage} V, trim {trim} stopped {STOP_LIMIT} times "
                             "without reaching its end")
        self.spice.command("delete all")
        found = self.run([
            f"meas tran t_ref when v(ref)={level} rise=1",
            f"meas tran t_in when v(ref_line)={level} rise=1",
            f"meas tran t_first when v(tap0)={level} rise=1",
            f"meas tran t_last when v(tap16)={level} rise=1",
        ], ["t_ref", "t_in", "t_first", "t_last"])
        if len(found) == 4 and not stalled:
            delay = found["t_last"] - found["t_first"]
            if delay <= 0 or found["t_in"] <= found["t_ref"]:
                raise BenchError(f"edges out of order at vctrl {voltage} V, trim {trim}: {found}")
            return delay, found["t_in"] - found["t_ref"]
        if "t_in" not in found:
            raise BenchError(f"no rising edge at the line input at vctrl {voltage} V, trim {trim}")
        return None, None


# Pump, filter and DAC on the control node, line held still for its replica current
class ControlDeck(Deck):
    TITLE = "ovalock control node for the model fit"
    DIGITAL = ["up", "upb", "dn", "dnb", "scale1", "scale0", "pump_en", "connect", "code3", "code2", "code1",
               "code0", "dac_on", "dac_drive", "dac_charge", "trim2", "trim1", "trim0"]

    def body(self):
        taps = [port for port in subckt_ports("delay_line") if re.fullmatch(r"tap\d+", port)]
        line_nets = {"in": "0", "vctrl": "vctrl", "ibias_line": "ibias_line", "icp_ref": "icp_line",
                     "trim2": "trim2", "trim1": "trim1", "trim0": "trim0", "vdd": "vdd", "vss": "0"}
        line_nets.update({tap: tap for tap in taps})
        lines = ["* logic levels through kit buffers"] + digital_sources(self.DIGITAL)
        lines += [
            "",
            "* vlf forced through a sense source and an alterable resistor",
            "vforce force 0 pwl(0 0.9 1 0.9)",
            "vsense force force_sense 0",
            "rforce force_sense vlf 1",
            "iprobe 0 vlf dc 0 ac 1",
            ".ic v(vlf)=" + f"{CHARGE_START}",
            "",
            "* bias and a still line for the replica current and the vctrl load",
            instance("xbias", "bias_reference", {"nbias": "nbias", "pbias": "pbias", "ibias_line": "ibias_line",
                                                 "vdd": "vdd", "vss": "0"}),
            instance("xline", "delay_line", line_nets),
            "vicp icp_ref icp_line 0",
        ]
        lines += [f"cw_{tap} {tap} 0 3f" for tap in taps]
        lines += [
            "",
            "* pump, filter and DAC as in the top",
            instance("xpump", "charge_pump", {
                "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "icp_ref": "icp_ref", "scale1": "scale1",
                "scale0": "scale0", "en": "pump_en", "vlf": "vlf", "nbias": "nbias", "pbias": "pbias",
                "vdd": "vdd", "vss": "0"}),
            instance("xfilter", "loop_filter", {"vlf": "vlf", "vctrl": "vctrl", "connect": "connect",
                                                "vdd": "vdd", "vss": "0"}),
            instance("xdac", "coarse_dac", {
                "code3": "code3", "code2": "code2", "code1": "code1", "code0": "code0", "on": "dac_on",
                "drive": "dac_drive", "charge": "dac_charge", "vctrl": "vctrl", "vlf": "vlf", "nbias": "nbias",
                "pbias": "pbias", "vdd": "vdd", "vss": "0"}),
            "cw_vctrl vctrl 0 10f",
            "cw_vlf vlf 0 5f",
        ]
        return lines

    def idle(self, **levels):
        state = dict(up=0, upb=1, dn=0, dnb=1, pump_en=0, connect=1, dac_on=0, dac_drive=0, dac_charge=0)
        state.update(levels)
        self.set_levels(**state)

    # String levels from one transient that counts the code down from 15, each bit the inverse of a counter's
    def dac_staircase(self, dwell=DAC_DWELL, resolution=100e-12):
        self.idle(connect=0, dac_on=1, dac_drive=1)
        vdd = self.vdd
        for index, name in enumerate(["code0", "code1", "code2", "code3"]):
            width = dwell * 2 ** index
            self.spice.command(f"alter @vd_{name}[pulse] = [ {vdd} 0 {width} 50p 50p {width - 50e-12} {2 * width} ]")
        table = self.waveform([f"tran {resolution} {CODES * dwell}"], ["v(vctrl)"])
        for name in ["code0", "code1", "code2", "code3"]:
            self.set_level(name, 0)
        axis = table["time"]
        wave = measure.signal(table, "v(vctrl)")
        levels = staircase_levels(axis, wave, dwell)
        for code, level in enumerate(levels):
            progress(f"code {code:2d}: vctrl {level:.4f} V")
        return levels

    # First search step, code 15 to 14, on vctrl
    def dac_step(self, step_time=2e-9, stop=14e-9):
        self.idle(connect=0, dac_on=1, dac_drive=1)
        for index, name in enumerate(["code3", "code2", "code1", "code0"]):
            before = self.vdd * ((15 >> (3 - index)) & 1)
            after = self.vdd * ((14 >> (3 - index)) & 1)
            self.spice.command(f"alter @vd_{name}[pulse] = [ {before} {after} {step_time} 50p 50p 1 2 ]")
        table = self.waveform([f"tran 20p {stop}"], ["v(vctrl)", "v(code0)"])
        return table["time"], measure.signal(table, "v(vctrl)"), step_time

    # Buffer charge of vlf from 0.4 V to level 15, vlf free
    def charge(self, step_time=2e-9, resolution=100e-12):
        self.idle(dac_on=1)
        self.set_word(["code3", "code2", "code1", "code0"], 15)
        vdd = self.vdd
        self.spice.command(f"alter @vd_dac_charge[pulse] = [ 0 {vdd} {step_time} 50p 50p 1 2 ]")
        self.spice.command("alter rforce = 1e12")
        table = self.waveform([f"tran {resolution} {CHARGE_STOP}"], ["v(vlf)", "v(vctrl)"])
        self.spice.command("alter rforce = 1")
        self.idle()
        return table["time"], measure.signal(table, "v(vlf)"), step_time

    # Line replica current into the pump's diode at scale 0 against vctrl, one ramp per trim
    def replica_current(self, grid, trim):
        self.idle()
        self.set_word(["scale1", "scale0"], 0)
        self.set_word(["trim2", "trim1", "trim0"], trim)
        current = self.ramp("vforce", grid, "i(vicp)")
        self.set_word(["trim2", "trim1", "trim0"], 0)
        return [abs(value) for value in current]

    # Replica current of every trim against vctrl, from one transient
    def replica_currents(self, grid, **options):
        self.idle()
        self.set_word(["scale1", "scale0"], 0)
        sweeps = self.counted_ramps("vforce", TRIM_COUNTER, grid, "i(vicp)", **options)
        return {trim: [abs(value) for value in sweep] for trim, sweep in enumerate(sweeps)}

    # Pump current of both directions at every scale, from one transient
    def pump_currents(self, grid, **options):
        self.idle(pump_en=1)
        sweeps = self.counted_ramps("vforce", PUMP_COUNTER, grid, "i(vsense)", **options)
        self.idle()
        found = {}
        for state, current in enumerate(sweeps):
            scale, direction = pump_state(state)
            # The sense current flows from the source into vlf, so the pump's up current reads negative.
            found[(scale, direction)] = [-value if direction == "up" else value for value in current]
        return found

    # Pump current of both directions at one scale, from one transient
    def pump_currents_at(self, grid, scale, **options):
        self.idle(pump_en=1)
        self.set_word(["scale1", "scale0"], scale)
        counter = {name: PUMP_COUNTER[name] for name in ("up", "dnb", "upb", "dn")}
        sweeps = self.counted_ramps("vforce", counter, grid, "i(vsense)", **options)
        self.set_word(["scale1", "scale0"], 0)
        self.idle()
        found = {}
        for state, current in enumerate(sweeps):
            _, direction = pump_state(state)
            found[(scale, direction)] = [-value if direction == "up" else value for value in current]
            progress(f"scale {scale} {direction}: {found[(scale, direction)][len(grid) // 2] * 1e6:.2f} uA "
                     f"at {grid[len(grid) // 2]:.2f} V")
        return found

    # Pump leakage in both states and the trim-0 replica current into the pump's diode at scale 0, by
    # operating point at one voltage
    def hold_currents(self, voltage):
        self.set_word(["scale1", "scale0"], 0)
        self.set_word(["trim2", "trim1", "trim0"], 0)
        self.hold("vforce", voltage)
        found = {}
        for name, enabled in (("idle", 1), ("off", 0)):
            self.idle(pump_en=enabled)
            value = self.run(["op"], ["i(vsense)", "i(vicp)"])
            if "i(vsense)" not in value or "i(vicp)" not in value:
                raise BenchError(f"no currents printed at {voltage} V, pump {name}")
            found[name] = value["i(vsense)"]
            # the replica as the sweeps take it, with the pump off
            if name == "off":
                found["replica"] = abs(value["i(vicp)"])
        self.idle()
        progress(f"at {voltage:.3f} V: leakage {found['idle'] * 1e9:.1f} nA idle, {found['off'] * 1e9:.1f} nA off, "
                 f"replica current {found['replica'] * 1e6:.2f} uA")
        return found

    # Current into vlf against vlf = vctrl, both directions, every scale
    def pump_sweeps(self, grid, scales=range(SCALES)):
        sweeps = {}
        for scale in scales:
            self.set_word(["scale1", "scale0"], scale)
            for direction in ("up", "dn"):
                is_up = direction == "up"
                self.idle(pump_en=1, up=is_up, upb=not is_up, dn=not is_up, dnb=is_up)
                current = self.ramp("vforce", grid, "i(vsense)")
                # The sense current flows from the source into vlf, so the pump's up current reads negative.
                sweeps[(scale, direction)] = [-value if is_up else value for value in current]
                middle = len(grid) // 2
                progress(f"scale {scale} {direction}: {sweeps[(scale, direction)][middle] * 1e6:.2f} uA "
                         f"at {grid[middle]:.2f} V")
        self.set_word(["scale1", "scale0"], 0)
        return sweeps

    # Current drawn from vlf while the pump idles and while it is off, by operating point, because a ramp
    # leaves a lag current of the same size
    def leakage(self, voltages):
        found = {}
        for name, enabled in (("idle", 1), ("off", 0)):
            self.idle(pump_en=enabled)
            row = []
            for voltage in voltages:
                self.hold("vforce", voltage)
                value = self.run(["op"], ["i(vsense)"])
                if "i(vsense)" not in value:
                    raise BenchError(f"no leakage printed at {voltage} V, pump {name}")
                row.append(value["i(vsense)"])
            found[name] = row
            progress(f"leakage, pump {name}: " + ", ".join(f"{value * 1e9:.1f} nA" for value in row))
        return found

    # Capacitance of vlf from its admittance at 10 MHz
    def capacitance(self, connect, voltage=0.9):
        self.idle(connect=connect)
        self.hold("vforce", voltage)
        self.spice.command("alter rforce = 1e6")
        found = self.run([
            f"ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}",
            f"let cap_f = imag(1/v(vlf))/(2*pi*{CAP_FREQUENCY})",
        ], ["cap_f"])
        self.spice.command("alter rforce = 1")
        if "cap_f" not in found:
            raise BenchError("no capacitance printed")
        return found["cap_f"]


# Phase detector on one clock for both inputs, driving the pump into a held vlf
class DetectorDeck(Deck):
    TITLE = "ovalock phase detector and pump for the model fit"

    def __init__(self, workdir, name, vdd, replica_current, hold_voltage, lags):
        self.replica_current = replica_current
        self.hold_voltage = hold_voltage
        self.lags = list(lags)
        super().__init__(workdir, name, vdd)

    # Cycles of each lag, after a warm-up at the first and a settling cycle at each later one
    def schedule(self):
        cycles = []
        windows = []
        for number, lag in enumerate(self.lags):
            cycles += [lag] * (WARM_CYCLES if number == 0 else SETTLE_CYCLES)
            windows.append((len(cycles), len(cycles) + OFFSET_CYCLES))
            cycles += [lag] * OFFSET_CYCLES
        return cycles, windows

    def body(self):
        vdd = self.vdd
        detector_nets = {"ref": "pfd_ref", "fb": "pfd_fb", "en": "pump_en", "line_gate": "line_gate",
                         "pd_mask": "pd_mask", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vdd": "vdd",
                         "vss": "0"}
        pump_nets = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "icp_ref": "icp_ref", "scale1": "scale1",
                     "scale0": "scale0", "en": "pump_en", "vlf": "vlf", "nbias": "nbias", "pbias": "pbias",
                     "vdd": "vdd", "vss": "0"}
        lines = [
            "* each input from its own source through 50 ohm and a kit buffer",
            f"vclock_ref ref_src 0 {self.clock(0.0)}",
            "rclock_ref ref_src ref_pad 50",
            "xbuf_ref ref_pad 0 0 vddb vddb pfd_ref sky130_fd_sc_hd__buf_2",
            "* the fed-back clock lags by each step of the schedule in turn",
            f"vclock_fb fb_src 0 {self.lagged_clock()}",
            "rclock_fb fb_src fb_pad 50",
            "xbuf_fb fb_pad 0 0 vddb vddb pfd_fb sky130_fd_sc_hd__buf_2",
        ]
        lines += digital_sources(["pump_en", "scale1", "scale0", "line_gate", "pd_mask"])
        lines += [
            "",
            "* line replica current at the held lock voltage, bias from its own block",
            f"iline icp_ref 0 {self.replica_current:.6g}",
            "cw_icp_ref icp_ref 0 5f",
            instance("xbias", "bias_reference", {"nbias": "nbias", "pbias": "pbias", "ibias_line": "ibias_dummy",
                                                 "vdd": "vdd", "vss": "0"}),
            "vfloor ibias_dummy 0 0.9",
            "",
            "* detector into the pump, vlf held through a sense source",
            instance("xpfd", "phase_detector", detector_nets),
            instance("xpump", "charge_pump", pump_nets),
            f"vhold hold 0 {self.hold_voltage:.4f}",
            "vsense hold vlf 0",
            "cw_vlf vlf 0 5f",
        ]
        return lines

    def clock(self, lag):
        return f"pulse(0 {self.vdd} {1e-9 + lag} 100p 100p {PFD_PERIOD / 2 - 100e-12} {PFD_PERIOD})"

    def lagged_clock(self):
        cycles, _ = self.schedule()
        points = [(0.0, 0.0)]
        for number, lag in enumerate(cycles + [cycles[-1]]):
            rise = 1e-9 + number * PFD_PERIOD + lag
            points += [(rise, 0.0), (rise + 100e-12, self.vdd), (rise + PFD_PERIOD / 2, self.vdd),
                       (rise + PFD_PERIOD / 2 + 100e-12, 0.0)]
        pairs = [f"{moment:.6g} {level:.6g}" for moment, level in points]
        return "pwl(" + "\n+ ".join(" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)) + ")"

    # Pulse widths and net charge a cycle at each lag of fb behind ref, scale code 2, in one run
    def pulses(self, scale=2):
        self.set_levels(pump_en=1, scale1=(scale >> 1) & 1, scale0=scale & 1, line_gate=0, pd_mask=0)
        cycles, windows = self.schedule()
        stop = 1e-9 + len(cycles) * PFD_PERIOD
        table = self.waveform([f"tran 10p {stop}"], ["v(up)", "v(dn)", "i(vsense)"])
        axis = table["time"]
        if axis[-1] < stop * (1 - 1e-9):
            raise BenchError(f"the detector run stopped at {axis[-1]:.3e} s")
        results = []
        for first, last in windows:
            begin = 1e-9 + first * PFD_PERIOD - PFD_PERIOD / 4
            end = 1e-9 + last * PFD_PERIOD - PFD_PERIOD / 4
            widths = [pulse_width(axis, table[name], self.vdd / 2, begin, end) for name in ("v(up)", "v(dn)")]

            # The sense source carries what vlf takes from the hold, so the pump's own charge has the other sign.
            inside = (axis >= begin) & (axis <= end)
            window = np.concatenate(([begin], axis[inside], [end]))
            current = np.interp(window, axis, table["i(vsense)"])
            charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(window)))
            results.append((widths[0], widths[1], -charge / (last - first)))
        return results


# Scale and direction of a state of the pump counter, direction in its lowest bit
def pump_state(state):
    return state >> 1, ("up", "dn")[state & 1]


# Levels of a staircase that counts the code down from 15, read just before each next code starts
def staircase_levels(axis, wave, dwell):
    axis = np.asarray(axis, dtype=float)
    if axis.size < 2 or axis[-1] < CODES * dwell * (1 - 1e-6):
        raise BenchError(f"the DAC staircase stopped at {axis[-1] if axis.size else 0:.3e} s")
    return [float(np.interp((CODES - code) * dwell - 100e-12, axis, wave)) for code in range(CODES)]


# States of a counter of named bits, each bit given by its weight and whether it is inverted
def counter_states(counter):
    if not counter:
        raise BenchError("no bits to count")
    bits = [bit for bit, _ in counter.values()]
    if any(isinstance(bit, bool) or not isinstance(bit, int) or bit < 0 for bit in bits):
        raise BenchError(f"counter bits must be whole weights, got {bits}")
    return 2 ** (max(bits) + 1)


def counter_levels(counter, state):
    return {name: bool((state >> bit) & 1) != inverted for name, (bit, inverted) in counter.items()}


# Square wave of one counter bit. It switches a tenth into the hold at the low end, so a sweep never
# starts or ends on a switching edge.
def counter_pulse(bit, inverted, slot, settle, vdd):
    half = slot * 2 ** bit
    first, second = (vdd, 0.0) if inverted else (0.0, vdd)
    return f"[ {first} {second} {half + settle / 10} 50p 50p {half - 50e-12} {2 * half} ]"


# Corners of the swept source, a hold and a triangle a state
def counted_points(states, slot, settle, span, low, high):
    points = []
    for state in range(states):
        start = state * slot
        points += [(start, low), (start + settle, low), (start + settle + span, high)]
    return points + [(states * slot, low)]


def counted_means(axis, values, grid, states, settle, span):
    axis = np.asarray(axis, dtype=float)
    slot = settle + 2 * span
    if axis.size == 0 or axis[-1] < states * slot * 0.999:
        raise BenchError(f"the counted sweeps end at {axis[-1] if axis.size else 0:.3e} s, "
                         f"before the last of {states}")
    return [triangle_mean(axis - state * slot, values, grid, settle, span, order=3) for state in range(states)]


# Mean of a triangle sweep's rising and falling sides at each grid voltage, after a hold at its low end
def triangle_mean(axis, values, grid, settle, span, order=1):
    """The two ends, where the slope turns, may keep up to the charging current. Order 3 interpolates each side
    on its own four nearest points, which lets a sweep take a few times fewer steps for the same error."""
    low, high = grid[0], grid[-1]
    if not high > low:
        raise BenchError("the sweep grid must rise")
    if axis[-1] < settle + 2 * span * 0.999:
        raise BenchError(f"the sweep ends at {axis[-1]:.3e} s, before its falling side")
    end = settle + 2 * span
    rising_time = [settle + span * (voltage - low) / (high - low) for voltage in grid]
    falling_time = [settle + end - moment for moment in rising_time]
    if order == 1:
        upward = [float(np.interp(moment, axis, values)) for moment in rising_time]
        downward = [float(np.interp(moment, axis, values)) for moment in falling_time]
    elif order == 3:
        axis = np.asarray(axis, dtype=float)
        values = np.asarray(values, dtype=float)
        rising = (axis >= settle) & (axis <= settle + span)
        falling = (axis >= settle + span) & (axis <= end)
        upward = side_cubic(axis[rising], values[rising], rising_time)
        downward = side_cubic(axis[falling], values[falling], falling_time)
    else:
        raise BenchError(f"no interpolation of order {order}")
    return [0.5 * (up + down) for up, down in zip(upward, downward)]


# Cubic through the four samples nearest each moment, on one side of a sweep
def side_cubic(axis, values, moments):
    if axis.size < 4 or np.any(np.diff(axis) <= 0):
        raise BenchError(f"a sweep side holds {axis.size} samples, too few or out of order for a cubic")
    found = []
    for moment in moments:
        first = int(np.clip(np.searchsorted(axis, moment) - 2, 0, axis.size - 4))
        times, levels = axis[first:first + 4], values[first:first + 4]
        total = 0.0
        for i in range(4):
            weight = 1.0
            for j in range(4):
                if j != i:
                    weight *= (moment - times[j]) / (times[i] - times[j])
            total += weight * levels[i]
        found.append(float(total))
    return found


# Median width of the high pulses that start inside a window
def pulse_width(axis, wave, level, begin, end):
    rises = measure.crossings(axis, wave, level, "rise")
    falls = measure.crossings(axis, wave, level, "fall")
    widths = []
    for rise in rises[(rises >= begin) & (rises < end)]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < 2:
        raise BenchError(f"fewer than 2 detector pulses between {begin:.3e} and {end:.3e} s")
    width = float(np.median(widths))
    if not 0 < width < PFD_PERIOD / 2:
        raise BenchError(f"detector pulse of {width * 1e12:.1f} ps for coincident edges")
    return width
