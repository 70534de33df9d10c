"""Power of the synthesised logic from its gate netlist and the kit's cell netlists.

Icarus runs the netlist on the kit's functional models through a reset and its start-up
wait, eight idle periods and one conversion, and counts every net's toggles. ngspice gives,
at the corner, the energy of an output transition, a clock period and the leakage of one
instance of each cell type at its mean load, and the two together give the idle power and
the energy of a conversion.
"""

import os
import re
import shutil
import subprocess
import sys
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
CELL_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
CELL_LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_VERILOG = [KIT / "verilog/primitives.v", KIT / "verilog/sky130_fd_sc_hd.v"]
SYNTH_SCRIPT = ROOT / "synth" / "listra_logic.tcl"
RTL = ["listra_thermo_decode.sv", "listra_edge_capture.sv", "listra_clock_gate.sv", "listra_logic.sv"]
SYNTH_NETLIST = "build/logic/listra_logic_synth.v"

PERIOD_NS = 4.0
FIRST_EDGE_NS = 2.0
EDGE_NS = 0.1
RESET_RELEASE_NS = 5.0
OUTPUT_LOAD_FF = 5.0
CONVERSIONS_PER_S = 1e6
CODE_BITS = 14

# Estimated loads until the routed layout gives its own: wire by pin count, and a
# typical sky130_fd_sc_hd input pin
WIRE_BASE_FF = 1.0
WIRE_PIN_FF = 1.0
SINK_PIN_FF = 2.0

# Front-end stand-in: bank stagger, latch clock-to-q, catch clear after arm falls
STAGGER_NS = 0.0625
LATCH_NS = 0.4
CLEAR_NS = 0.6

# Run plan, in reference periods. Windows start 0.5 ns before a rising edge.
# locked is high throughout, and ready rises on edge 5, after the logic's start-up wait.
IDLE_FROM = 20
IDLE_PERIODS = 8
CONVERSION_PERIODS = 24
START_AFTER_EDGE_NS = 0.1
INTERVAL_NS = 9.7
# Rising edge, counted from the start's own edge, on which arm falls
ARM_FALL_EDGE = 5

# The latches held an earlier conversion four slots away, which toggles
# eight of the sixteen latches of a bank, the mean over all positions.
PREVIOUS_SHIFT = 4

# The synthesised netlist has no clock tree yet: one clkbuf_16 on vccd stands
# in for the tree that the flow builds.
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_16"

SUPPLY_PINS = {"VPWR": "vccd", "VPB": "vccd", "VGND": "0", "VNB": "0"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "GCLK"}
CLOCK_PINS = {"CLK": 1, "CLK_N": 0}
ASYNC_PINS = {"RESET_B", "SET_B"}
# Integrated clock gate: its clock, enable and gated clock pins
GATE_PINS = ("CLK", "GATE", "GCLK")

class PowerError(RuntimeError):
    pass


# Kit cells

def read_subckt_ports(path):
    """Port order of every .subckt in a SPICE file, continuation lines included."""
    ports = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PowerError(f"cannot read the cell netlists: {error}") from error
    current = None
    for line in lines:
        words = line.split()
        if not words:
            current = None
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise PowerError(f"garbled .subckt line: {line!r}")
            current = words[1]
            ports[current] = [word for word in words[2:] if "=" not in word]
        elif words[0] == "+" and current is not None:
            ports[current] += [word for word in words[1:] if "=" not in word]
        else:
            current = None
    if not ports:
        raise PowerError(f"no .subckt in {path}")
    return ports


# Gate netlist

INSTANCE = re.compile(r"(\S+)\s+(\S+)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
DECLARATION = re.compile(r"(input|output|wire)\s*(\[(\d+):(\d+)\])?\s*(.+)", re.S)


def net_name(text):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:].strip()
    if not text:
        raise PowerError("empty net name")
    return text


def parse_netlist(text):
    """Ports, cell instances and aliases of a flat Yosys netlist written with -noattr -noexpr.

    Returns (inputs, outputs, instances, aliases): inputs and outputs are bit names such as
    start_q[3], instances are (cell, name, {pin: net}), and aliases pair the nets of an assign.
    """
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise PowerError(f"expected one flat module, found {len(modules)}")
    body = modules[0]
    header, _, body = body.partition(";")
    if not re.match(r"\s*\w+\s*\(", header):
        raise PowerError("garbled module header")

    inputs, outputs, instances, aliases = [], [], [], []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        declared = DECLARATION.fullmatch(statement)
        if declared:
            kind, ranged, high, low, names = declared.groups()
            bits = []
            for name in (part.strip() for part in names.split(",")):
                if ranged:
                    step = -1 if int(high) >= int(low) else 1
                    bits += [f"{net_name(name)}[{i}]" for i in range(int(high), int(low) + step, step)]
                else:
                    bits.append(net_name(name))
            if kind == "input":
                inputs += bits
            elif kind == "output":
                outputs += bits
            continue
        if statement.startswith("assign"):
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, flags=re.S)
            if not match:
                raise PowerError(f"garbled assign: {statement!r}")
            aliases.append((net_name(match[1]), net_name(match[2])))
            continue
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise PowerError(f"unparsed statement: {statement[:80]!r}")
        cell, name, pins_text = match.groups()
        pins = {}
        for pin, net in CONNECTION.findall(pins_text):
            if pin in pins:
                raise PowerError(f"{name}: pin {pin} connected twice")
            pins[pin] = net_name(net) if net else None
        leftover = CONNECTION.sub("", pins_text).replace(",", "").strip()
        if leftover:
            raise PowerError(f"{name}: unparsed connection {leftover[:60]!r}")
        instances.append((cell, net_name(name), pins))
    if not instances:
        raise PowerError("the netlist has no cell instances")
    return inputs, outputs, instances, aliases


def resolve_aliases(parsed):
    """Instances with every net replaced by the one it is assigned from."""
    inputs, outputs, instances, aliases = parsed
    canonical = {}

    def root(net):
        while net in canonical:
            net = canonical[net]
        return net

    for left, right in aliases:
        if root(left) != root(right):
            canonical[root(left)] = root(right)
    return [(cell, name, {pin: root(net) for pin, net in pins.items()}) for cell, name, pins in instances], root


def output_pin(cell, pins):
    found = [pin for pin in pins if pin in OUTPUT_PINS]
    if len(found) != 1:
        raise PowerError(f"{cell}: cannot tell its one output among {sorted(pins)}")
    return found[0]


def wire_load_ff(pins):
    return WIRE_BASE_FF + WIRE_PIN_FF * max(pins - 1, 0)


def net_loads(parsed):
    """Load of every driven net in fF: estimated wire, sink pins and output-port loads."""
    inputs, outputs, _, _ = parsed
    instances, root = resolve_aliases(parsed)
    sinks = {}
    drivers = {}
    for cell, name, pins in instances:
        out = output_pin(cell, pins)
        for pin, net in pins.items():
            if pin == out:
                if net in drivers:
                    raise PowerError(f"net {net} has two drivers")
                drivers[net] = name
            else:
                sinks[net] = sinks.get(net, 0) + 1
    ports = {root(net) for net in outputs}
    loads = {}
    for net in drivers:
        count = sinks.get(net, 0)
        port = net in ports
        loads[net] = wire_load_ff(count + 1 + port) + SINK_PIN_FF * count + OUTPUT_LOAD_FF * port
    return loads, sinks


# Cell functions

def read_functions(path, cells):
    """Output function of each named cell from a Liberty file, as {cell: (pin, function)}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PowerError(f"cannot read the Liberty file: {error}") from error
    found = {}
    cell = pin = None
    pattern = r'\bcell\s*\(\s*"?(\w+)"?\s*\)|\bpin\s*\(\s*"?(\w+)"?\s*\)|\bfunction\s*:\s*"([^"]*)"'
    for match in re.finditer(pattern, text):
        if match[1]:
            cell, pin = match[1], None
        elif match[2]:
            pin = match[2]
        elif cell in cells and pin in OUTPUT_PINS:
            found[cell] = (pin, match[3])
    if missing := sorted(set(cells) - set(found)):
        raise PowerError(f"no output function in the Liberty file for {', '.join(missing)}")
    return found


def evaluate(function, values):
    """Value of a Liberty function (!, &, |, ^, parentheses) for {pin: 0 or 1}."""
    tokens = re.findall(r"\w+|[!&|^()*+']|\S", function)
    python = []
    for token in tokens:
        if token in values:
            python.append(str(values[token]))
        elif token == "!":
            python.append("~")
        elif token in ("&", "*"):
            python.append(" & ")
        elif token in ("|", "+"):
            python.append(" | ")
        elif token in ("^", "(", ")"):
            python.append(token)
        else:
            raise PowerError(f"cannot read {token!r} in function {function!r}")
    return eval("".join(python), {"__builtins__": {}}) & 1


def sensitising(function, inputs):
    """First input, in order, and a setting of the others for which that input flips the output."""
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for setting in product((0, 1), repeat=len(others)):
            values = dict(zip(others, setting))
            if evaluate(function, {**values, pin: 0}) != evaluate(function, {**values, pin: 1}):
                return pin, values
    raise PowerError(f"no input of {function!r} changes the output")


# Toggle activity

def rising_edge_ns(index):
    return FIRST_EDGE_NS + PERIOD_NS * index


def slot(at_ns):
    """Slot count of an instant since the first rising edge: 16 a period plus the slot."""
    since = at_ns - FIRST_EDGE_NS
    periods = int(since // PERIOD_NS)
    return 16 * periods + int((since - periods * PERIOD_NS) // (PERIOD_NS / 16))


def bank_instants(edge_ns):
    return [edge_ns + bank * STAGGER_NS for bank in range(4)]


def levels(fine):
    """Latch outputs of a bank sampled in slot fine: ones from fine - 7 to fine, circularly."""
    return [int((fine - i) % 16 < 8) for i in range(16)]


def expected_code(start_ns, stop_ns):
    return sum(slot(b) - slot(a) for a, b in zip(bank_instants(start_ns), bank_instants(stop_ns)))


def plan():
    """Times (ns) of the run: windows, the start and stop, and the expected code."""
    idle = (rising_edge_ns(IDLE_FROM) - 0.5, rising_edge_ns(IDLE_FROM + IDLE_PERIODS) - 0.5)
    start_edge = IDLE_FROM + IDLE_PERIODS
    conversion = (rising_edge_ns(start_edge) - 0.5, rising_edge_ns(start_edge + CONVERSION_PERIODS) - 0.5)
    start = rising_edge_ns(start_edge) + START_AFTER_EDGE_NS
    stop = start + INTERVAL_NS
    clear = rising_edge_ns(start_edge + ARM_FALL_EDGE) + CLEAR_NS
    return {"idle": idle, "conversion": conversion, "start": start, "stop": stop, "clear": clear,
            "end": conversion[1] + 0.1, "code": expected_code(start, stop)}


def input_events(times):
    """Initial level and (time, level) changes of every input, as the front end would drive them."""
    events = {"rst_n": (0, [(RESET_RELEASE_NS, 1)]), "raw": (0, []), "locked": (1, []),
              "start_tap": (0, [(times["start"], 1), (times["clear"], 0)]),
              "stop_tap": (0, [(times["stop"], 1), (times["clear"], 0)])}
    for edge, name in ((times["start"], "start_q"), (times["stop"], "stop_q")):
        for bank, instant in enumerate(bank_instants(edge)):
            fine = slot(instant) % 16
            now, before = levels(fine), levels((fine + PREVIOUS_SHIFT) % 16)
            for i in range(16):
                changes = [(instant + LATCH_NS, now[i])] if now[i] != before[i] else []
                events[f"{name}[{16 * bank + i}]"] = (before[i], changes)
    return events


def testbench(times):
    """Icarus testbench that drives the plan, dumps the logic's nets and prints its outputs."""
    lines = ["`timescale 1ns / 1ps", "module power_bench;",
             "    reg clk_ref = 0, rst_n, raw, locked, start_tap, stop_tap;",
             "    reg [63:0] start_q, stop_q;",
             "    wire arm, done, overflow, ready;", "    wire [13:0] code;",
             "    listra_logic dut (.clk_ref, .rst_n, .raw, .locked, .start_tap, .stop_tap, .start_q, .stop_q,",
             "                      .arm, .code, .done, .overflow, .ready);",
             f"    always #{PERIOD_NS / 2} clk_ref = ~clk_ref;", "    initial begin"]
    events = input_events(times)
    for name, (level, _) in events.items():
        lines.append(f"        {name} = {level};")
    lines += ["        $dumpfile(\"activity.vcd\");", "        $dumpvars(1, dut);", "    end"]
    for name, (_, changes) in events.items():
        for at, level in changes:
            lines.append(f"    initial #{at:.4f} {name} = {level};")
    lines += [f"    initial begin",
              f"        #{times['end']:.4f};",
              "        $display(\"outputs %0d %b %b %b %b\", code, done, overflow, ready, arm);",
              "        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def read_vcd(text):
    """Changes of every bit as {name: [(time_ps, value)]}, with vector ports split into bits."""
    variables = {}
    for match in re.finditer(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(.+?)\s*\$end", text):
        width, code, reference = int(match[1]), match[2], match[3].replace(" ", "")
        reference = reference.lstrip("\\")
        ranged = re.fullmatch(r"(.+?)\[(\d+):(\d+)\]", reference)
        if width > 1:
            if not ranged:
                raise PowerError(f"vector {reference} without a range")
            high, low = int(ranged[2]), int(ranged[3])
            names = [f"{ranged[1]}[{i}]" for i in range(high, low - 1 if high >= low else low + 1,
                                                        -1 if high >= low else 1)]
        else:
            names = [reference]
        variables.setdefault(code, []).append(names)
    if not variables:
        raise PowerError("the activity dump has no variables")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise PowerError("the activity dump has no $enddefinitions")
    changes = {name: [] for groups in variables.values() for names in groups for name in names}
    now = None
    for word in body[1].split("\n"):
        word = word.strip()
        if not word or word.startswith("$"):
            continue
        if word[0] == "#":
            now = int(word[1:])
            continue
        if now is None:
            raise PowerError("a value change before the first time stamp")
        if word[0] in "bB":
            value, _, code = word[1:].partition(" ")
        elif word[0] in "01xzXZ":
            value, code = word[0], word[1:]
        else:
            raise PowerError(f"unread line {word!r} in the activity dump")
        if code not in variables:
            raise PowerError(f"unknown identifier {code!r} in the activity dump")
        for names in variables[code]:
            fill = value[0] if value[0] in "xzXZ" else "0"
            bits = value.rjust(len(names), fill)[-len(names):]
            for name, bit in zip(names, bits):
                changes[name].append((now, bit.lower()))
    return changes


def toggles(changes, window_ns, timescale_ps=1):
    """0-to-1 and 1-to-0 transitions of each bit inside the window."""
    low, high = (round(edge * 1000 / timescale_ps) for edge in window_ns)
    counts = {}
    for name, history in changes.items():
        count, last = 0, None
        for at, bit in history:
            if bit == last:
                continue
            if low <= at < high and last in ("0", "1") and bit in ("0", "1"):
                count += 1
            last = bit
        counts[name] = count
    return counts


def simulate_activity(folder, netlist, times):
    bench = folder / "power_bench.v"
    bench.write_text(testbench(times))
    image = folder / "power_bench.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "power_bench", "-o", str(image),
               *map(str, CELL_VERILOG), str(netlist), str(bench)]
    for step in (command, ["vvp", "-n", str(image)]):
        try:
            done = subprocess.run(step, cwd=folder, capture_output=True, text=True, check=False)
        except OSError as error:
            raise PowerError(f"cannot start {step[0]}: {error}") from error
        if done.returncode != 0:
            raise PowerError(f"{step[0]} failed: {done.stderr.strip()[-400:]}")
    match = re.search(r"^outputs (\d+) ([01]) ([01]) ([01]) ([01])$", done.stdout, re.M)
    if not match:
        raise PowerError(f"the activity run printed no outputs: {done.stdout.strip()[-200:]}")
    code, flags = int(match[1]), dict(zip(("done", "overflow", "ready", "arm"), map(int, match.groups()[1:])))
    if flags != {"done": 1, "overflow": 0, "ready": 1, "arm": 1}:
        raise PowerError(f"flags after the conversion: {flags}")
    if code != times["code"]:
        raise PowerError(f"the gates read code {code}, expected {times['code']}")
    text = (folder / "activity.vcd").read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(ps|ns)\s+\$end", text)
    if not scale:
        raise PowerError("the activity dump has no timescale")
    timescale_ps = int(scale[1]) * (1000 if scale[2] == "ns" else 1)
    return read_vcd(text), timescale_ps, code


# Cell energies

def cell_line(label, cell, pins, ports, supply):
    supplies = {"VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0"}
    try:
        order = [supplies.get(port) or pins[port] for port in ports[cell]]
    except KeyError as error:
        raise PowerError(f"{cell}: pin {error} is not driven in the cell deck") from error
    return f"X{label} {' '.join(order)} {cell}"


def cell_deck(header, cells, ports, vdd):
    """One instance per combinational type and two per flip-flop type, each on its own supply.

    cells maps a type to ("logic", pin, others, load_ff), ("flop", clock_pin, load_ff) or
    ("gate", clock_pin, load_ff). A logic input rises at 1 ns and falls at 3 ns. Flip-flop clocks
    have a 4 ns period; one instance holds D low and the other toggles D every period, so Q toggles
    twice in 4.5-12.5 ns. A clock gate is held off in one instance and on in the other, so its
    gated clock makes four transitions in the same window.
    """
    pulse = f"PULSE(0 {vdd} {1 - EDGE_NS / 2}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)"
    lines = ["* LISTRA logic cell energies", f".include \"{header}\"", f".include \"{CELL_SPICE}\"", "",
             f"Vhigh high 0 {vdd}",
             f"Vtoggle toggle 0 PWL(0 0 {1 - EDGE_NS / 2}n 0 {1 + EDGE_NS / 2}n {vdd} "
             f"{3 - EDGE_NS / 2}n {vdd} {3 + EDGE_NS / 2}n 0)",
             f"Vclock clock 0 {pulse}",
             f"Vdata data 0 PULSE(0 {vdd} {4 - EDGE_NS / 2}n {EDGE_NS}n {EDGE_NS}n {4 - EDGE_NS}n {2 * PERIOD_NS}n)"]
    measures = []
    for index, (cell, setup) in enumerate(sorted(cells.items())):
        if setup[0] == "logic":
            _, pin, others, load = setup
            pins = {name: ("high" if level else "0") for name, level in others.items()}
            pins[pin] = "toggle"
            out = output_pin(cell, set(ports[cell]) - set(SUPPLY_PINS))
            pins[out] = f"out{index}"
            lines += [f"Vs{index} s{index} 0 {vdd}", cell_line(f"c{index}", cell, pins, ports, f"s{index}"),
                      f"Cl{index} out{index} 0 {load:g}f"]
            measures += [f"meas tran q_switch_{index} integ i(vs{index}) from=0.5n to=4.5n",
                         f"meas tran q_quiet_{index} integ i(vs{index}) from=12.5n to=13.5n"]
        else:
            _, clock_pin, load = setup
            for variant, data in (("hold", "0"), ("toggle", "data")):
                label = f"{variant}{index}"
                if setup[0] == "gate":
                    clock, enable, gated = GATE_PINS
                    pins = {clock: "clock", enable: "high" if variant == "toggle" else "0", gated: f"q{label}"}
                else:
                    pins = {clock_pin: "clock", "D": data, "Q": f"q{label}"}
                pins.update({name: "high" for name in ASYNC_PINS if name in ports[cell]})
                lines += [f"Vs{label} s{label} 0 {vdd}", cell_line(label, cell, pins, ports, f"s{label}"),
                          f"Cl{label} q{label} 0 {load:g}f"]
                measures.append(f"meas tran q_{label} integ i(vs{label}) from=4.5n to=12.5n")
    names = [line.split()[2] for line in measures]
    supplies = [line.split()[0].lower() for line in lines if line.startswith("Vs")]
    lines += ["", ".options klu", f".save {' '.join(f'{name}#branch' for name in supplies)}",
              ".control", "set num_threads=1", "tran 10p 14n", *measures,
              *[f"echo \"measured {name} $&{name}\"" for name in names], ".endc", ".end", ""]
    return "\n".join(lines), names


def cell_energies(measured, cells, vdd):
    """Per type: energy of one output transition, of one clock period and of one Q transition (J),
    and leakage (W). Source currents are negative while they deliver charge."""
    energies = {}
    for index, (cell, setup) in enumerate(sorted(cells.items())):
        if setup[0] == "logic":
            leakage = -measured[f"q_quiet_{index}"] / 1e-9 * vdd
            switching = -measured[f"q_switch_{index}"] * vdd - leakage * 4e-9
            energies[cell] = {"transition": switching / 2, "leakage": leakage}
        else:
            hold = -measured[f"q_hold{index}"] * vdd
            toggle = -measured[f"q_toggle{index}"] * vdd
            transitions = 4 if setup[0] == "gate" else 2
            energies[cell] = {"period": hold / 2, "q_transition": (toggle - hold) / transitions}
    return energies


def cell_is_flop(cell, ports):
    return any(pin in CLOCK_PINS for pin in ports[cell])


def cell_is_clock_gate(cell, ports):
    return all(pin in ports[cell] for pin in GATE_PINS)


# Bench

def parse_measured(text, names):
    found = {}
    for line in text.splitlines():
        if line.startswith("measured "):
            words = line.split()
            if len(words) != 3:
                raise PowerError(f"garbled line {line!r}")
            try:
                value = float(words[2])
            except ValueError as error:
                raise PowerError(f"garbled value in {line!r}") from error
            if words[1] in found:
                raise PowerError(f"{words[1]} measured twice")
            found[words[1]] = value
    if missing := [name for name in names if name not in found]:
        raise PowerError(f"no value for {', '.join(missing)}")
    return found


def synthesise(folder):
    """Run the project's synthesis script in folder, on a copy of rtl/, and return the netlist text."""
    (folder / "rtl").mkdir(parents=True, exist_ok=True)
    for name in RTL:
        shutil.copy(ROOT / "rtl" / name, folder / "rtl" / name)
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        done = subprocess.run(["yosys", "-q", "-l", "synth.log", "-c", str(SYNTH_SCRIPT)], cwd=folder,
                              capture_output=True, text=True, env=env, check=False)
    except OSError as error:
        raise PowerError(f"cannot start yosys: {error}") from error
    netlist = folder / SYNTH_NETLIST
    if done.returncode != 0 or not netlist.exists():
        raise PowerError(f"synthesis failed: {done.stderr.strip()[-400:]}")
    return netlist.read_text()


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                  stderr=subprocess.STDOUT, check=False)
        except OSError as error:
            raise PowerError(f"cannot start ngspice: {error}") from error
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise PowerError(f"ngspice failed on {deck.name}: {errors[:5]}")
    return text


def logic_power(energies, counts, loads_by_cell, times, vdd, rate=CONVERSIONS_PER_S, clocked=None):
    """Idle power (W), energy of a conversion (J) and total power at rate (W).

    counts holds, for the idle and conversion windows, the toggles of each instance's output;
    loads_by_cell lists each instance's type. clocked gives, for each window, the clock periods
    that a flip-flop or clock gate behind a clock gate sees; any other one sees every period.
    """
    def window_energy(window):
        length = (times[window][1] - times[window][0]) * 1e-9
        periods = length / (PERIOD_NS * 1e-9)
        energy = 2 * periods * energies[CLOCK_BUFFER]["transition"]
        for name, cell in loads_by_cell.items():
            kind = energies[cell]
            if "period" in kind:
                seen = (clocked or {}).get(window, {}).get(name, periods)
                energy += seen * kind["period"] + counts[window][name] * kind["q_transition"]
            else:
                energy += counts[window][name] * kind["transition"] + kind["leakage"] * length
        return energy, length

    idle_energy, idle_length = window_energy("idle")
    conversion_energy, conversion_length = window_energy("conversion")
    idle = idle_energy / idle_length
    conversion = conversion_energy - idle * conversion_length
    return idle, conversion, idle + conversion * rate


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = os.environ["SIGNOFF_HEADER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"logic_power: needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_VDD ({error})", file=sys.stderr)
        return 1
    try:
        parsed = parse_netlist(synthesise(folder))
        instances, _ = resolve_aliases(parsed)
        loads, _ = net_loads(parsed)
        ports = read_subckt_ports(CELL_SPICE)

        # activity of the gate netlist
        times = plan()
        changes, timescale_ps, code = simulate_activity(folder, folder / SYNTH_NETLIST, times)
        counts, clocked = {}, {}
        for window in ("idle", "conversion"):
            bits = toggles(changes, times[window], timescale_ps)
            counts[window] = {name: bits[pins[output_pin(cell, pins)]] for cell, name, pins in instances}
            # a gated clock pulses only in some periods, each pulse two transitions
            clocked[window] = {name: bits[net] / 2 for cell, name, pins in instances
                               for pin, net in pins.items() if pin in CLOCK_PINS and net != "clk_ref"}

        # one instance of each type at its mean load
        types = {}
        for cell, name, pins in instances:
            types.setdefault(cell, []).append(loads[pins[output_pin(cell, pins)]])
        clock_sinks = sum(1 for _, _, pins in instances for net in pins.values() if net == "clk_ref")
        clock_load = wire_load_ff(clock_sinks + 1) + SINK_PIN_FF * clock_sinks
        functions = read_functions(CELL_LIBERTY, {cell for cell in types if not cell_is_flop(cell, ports)}
                                   | {CLOCK_BUFFER})
        setups = {}
        for cell, cell_loads in types.items():
            mean = sum(cell_loads) / len(cell_loads)
            if cell_is_clock_gate(cell, ports):
                setups[cell] = ("gate", GATE_PINS[0], mean)
            elif cell_is_flop(cell, ports):
                clock = next(pin for pin in CLOCK_PINS if pin in ports[cell])
                setups[cell] = ("flop", clock, mean)
            else:
                pin_order = [pin for pin in ports[cell] if pin not in SUPPLY_PINS and pin not in OUTPUT_PINS]
                setups[cell] = ("logic", *sensitising(functions[cell][1], pin_order), mean)
        pin_order = [pin for pin in ports[CLOCK_BUFFER] if pin not in SUPPLY_PINS and pin not in OUTPUT_PINS]
        setups[CLOCK_BUFFER] = ("logic", *sensitising(functions[CLOCK_BUFFER][1], pin_order), clock_load)
        text, names = cell_deck(header, setups, ports, vdd)
        deck = folder / "logic_cells.sp"
        deck.write_text(text)
        energies = cell_energies(parse_measured(run_ngspice(deck), names), setups, vdd)

        idle, conversion, total = logic_power(energies, counts, {name: cell for cell, name, _ in instances},
                                              times, vdd, clocked=clocked)
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"logic_cells = {len(instances)}")
    print(f"logic_code = {code}")
    print(f"logic_idle_mw = {idle * 1e3:.4f}")
    print(f"logic_conversion_pj = {conversion * 1e12:.3f}")
    print(f"logic_power_mw = {total * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
