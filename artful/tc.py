"""Box temperature coefficient of VREF with the code found by a search at 27 C."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from string import Template

import numpy as np

from artful import measure, waves

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_INVERTERS = ("sg13g2_inv_1", "sg13g2_inv_4")

SEARCH_TEMPERATURE = 27
SEARCH_STOP_US = 14.3

# Run order. Every point after the first starts from a state extrapolated from the
# two nearest points already settled, which shortens the ringing after the step.
TEMPERATURES = (27, 55, 85, -10, -40)

# The loop rings at about 70 kHz after a disturbance. Six period averages within 0.1 mV
# span 5 us of that ring, which bounds what is left of it to about 0.2 mV.
SEGMENT_US = 4
MAX_SEGMENTS = 10
SETTLE_PERIODS = 6
SETTLE_TOLERANCE = 0.1e-3

CODE_BITS = ("v(c5)", "v(c4)", "v(c3)", "v(c2)", "v(c1)", "v(c0)")
SEARCH_COLUMNS = ["time", "v(rck)", "v(search)", *CODE_BITS]
HOLD_COLUMNS = ["time", "v(rck)", "v(vref)"]
LOGIC_MARGIN = 0.1

ERROR_PATTERN = re.compile(r"error|aborted|timestep too small|singular matrix", re.IGNORECASE)
STATE_PATTERN = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
STATE_TIME_PATTERN = re.compile(r"^\*\s*recorded at simulation time:\s*(\S+)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# Code read back from the search

def read_code(data):
    """Code on C5..C0 at the end of the search run, after SEARCH has risen and fallen."""
    t = data["time"]
    vdd = float(data["v(rck)"].max())
    if not vdd > 0:
        raise ValueError("RCK never goes high")
    threshold = vdd / 2
    rises = measure.rising_edges(t, data["v(search)"], threshold)
    if rises.size == 0:
        raise ValueError("SEARCH never rises")
    falls = measure.falling_edges(t, data["v(search)"], threshold)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError("SEARCH never falls after it rises")
    after = t > falls[0]
    if after.sum() < 2:
        raise ValueError("the run ends as SEARCH falls")

    code = 0
    for weight, name in zip((32, 16, 8, 4, 2, 1), CODE_BITS):
        level = data[name][-1]
        if level > (1 - LOGIC_MARGIN) * vdd:
            bit = 1
        elif level < LOGIC_MARGIN * vdd:
            bit = 0
        else:
            raise ValueError(f"{name} ends at {level:.3f} V, neither low nor high")
        if measure.rising_edges(t[after], data[name][after], threshold).size or \
                measure.falling_edges(t[after], data[name][after], threshold).size:
            raise ValueError(f"{name} still moves after SEARCH falls")
        code += weight * bit
    return code


# Saved states

def parse_state(text):
    """Node voltages and recording time of a wrnodev file."""
    nodes, time = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("*"):
            match = STATE_TIME_PATTERN.match(line)
            if match:
                time = float(match.group(1))
            continue
        match = STATE_PATTERN.match(line)
        if not match:
            raise ValueError(f"line {number} is not a node voltage: '{line}'")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"line {number}: '{match.group(2)}' for {name} is not a number") from None
        if not np.isfinite(value):
            raise ValueError(f"line {number}: {name} is {value}")
        nodes[name] = value
    if not nodes:
        raise ValueError("no node voltages")
    if time is None:
        raise ValueError("no recording time")
    return nodes, time


def macro_nodes(nodes):
    """The macro's own nodes, which every run shares whatever drives it."""
    kept = {name: value for name, value in nodes.items() if name.startswith("xdut.") or name == "vref"}
    if "vref" not in kept:
        raise ValueError("no voltage for vref")
    return kept


def extrapolate(states, temperature):
    """Node voltages at temperature, linear in the two settled states nearest to it."""
    if not states:
        raise ValueError("no settled state to start from")
    nearest = sorted(states, key=lambda known: (abs(known - temperature), known))
    first = states[nearest[0]]
    if len(nearest) == 1:
        return dict(first)
    second = states[nearest[1]]
    if set(first) != set(second):
        raise ValueError(f"the states at {nearest[0]} and {nearest[1]} C hold different nodes")
    scale = (temperature - nearest[0]) / (nearest[1] - nearest[0])
    return {name: first[name] + scale * (second[name] - first[name]) for name in first}


def write_state(path, nodes):
    lines = [f".ic v({name}) = {value:.9g}" for name, value in sorted(nodes.items())]
    path.write_text("\n".join(lines) + "\n")


# VREF at one temperature

def stitch(segments, length):
    """One waveform from consecutive runs of the given length each."""
    if not segments:
        raise ValueError("no segments")
    columns = {name: [] for name in segments[0]}
    for index, segment in enumerate(segments):
        t = segment["time"]
        if t[-1] < length * (1 - 1e-6):
            raise ValueError(f"segment {index + 1} ends at {t[-1]:.6g} s, short of {length:.6g} s")
        keep = slice(1, None) if index else slice(None)
        for name in columns:
            values = segment[name] + index * length if name == "time" else segment[name]
            columns[name].append(values[keep])
    return {name: np.concatenate(parts) for name, parts in columns.items()}


def settled_vref(data):
    """VREF over the last full RCK period and the spread of the last SETTLE_PERIODS period
    averages, or None while the run holds fewer periods than that."""
    t = data["time"]
    vdd = float(data["v(rck)"].max())
    if not vdd > 0:
        raise ValueError("RCK never goes high")
    edges = measure.rising_edges(t, data["v(rck)"], vdd / 2)
    if edges.size < SETTLE_PERIODS + 1:
        return None
    averages = measure.period_averages(t, data["v(vref)"], edges[-SETTLE_PERIODS - 1:])
    return float(averages[-1]), float(averages.max() - averages.min())


# Figures

def temperature_name(temperature):
    return f"vref_{'m' if temperature < 0 else ''}{abs(temperature)}_mv"


def figures(code, vref):
    """Return (name, value) pairs from the code and {temperature: VREF in V}."""
    if SEARCH_TEMPERATURE not in vref:
        raise ValueError(f"no VREF at {SEARCH_TEMPERATURE} C")
    span = max(vref) - min(vref)
    if span <= 0:
        raise ValueError("fewer than two temperatures")
    reference = vref[SEARCH_TEMPERATURE]
    if not reference > 0:
        raise ValueError(f"VREF at {SEARCH_TEMPERATURE} C is {reference:g} V")
    values = np.array(list(vref.values()))
    tc_ppm = (values.max() - values.min()) / reference / span * 1e6
    result = [("tc_ppm", tc_ppm), ("code", code)]
    result += [(temperature_name(temperature), 1e3 * vref[temperature]) for temperature in sorted(vref)]
    return result


# Simulation

def check_log(path, temperature):
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        if ERROR_PATTERN.search(line):
            raise BenchError(f"{path.name}: {line.strip()}")
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if not temperatures:
        raise BenchError(f"{path.name}: no analysis ran")
    wrong = [value for value in temperatures if abs(value - temperature) > 1e-6]
    if wrong:
        raise BenchError(f"{path.name}: ran at {wrong[0]:g} C, not {temperature} C")


def simulate(folder, template, name, temperature, **fields):
    deck = folder / f"{name}.sp"
    text = Template((ROOT / "benches" / template).read_text())
    deck.write_text(text.substitute(name=name, temperature=temperature, **fields))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise BenchError(f"{log.name}: ngspice exited with {status}")
    check_log(log, temperature)
    nodes, time = parse_state((folder / f"{name}.ic").read_text())
    if abs(time - fields["stop"]) > 1e-12:
        raise BenchError(f"{name}.ic: state recorded at {time:g} s, not at {fields['stop']:g} s")
    return folder / f"{name}.dat", macro_nodes(nodes)


def defined_cells(path):
    text = Path(path).read_text(errors="replace")
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def write_cells(folder, header, netlist):
    """Include file with the corner, the cells and the macro's analog top."""
    config = tomllib.loads((ROOT / "signoff" / "vref.toml").read_text())
    library = config["library"]
    defined = defined_cells(netlist)
    lines = [f".include {header}", f".include {netlist}"]
    if not all(cell in defined for cell in KIT_INVERTERS):
        lines.append(f".include {Path(os.environ['PDK_ROOT']) / KIT_CELLS}")

    # Cells that signoff did not hand over are taken from their schematics. They are copied,
    # not included, so that a schematic saved during the run cannot reach its later stretches.
    missing = [cell for cell in library["cells"] if cell.lower() not in defined]
    if missing:
        print(f"artful.tc: schematics of {', '.join(missing)}, not in {netlist}", file=sys.stderr)
    sources = [ROOT / library["schematic"].format(cell=cell) for cell in missing]
    sources += [ROOT / "netlist" / name for name in ("vref_core.spice", "vref_open.spice", "vref_analog.spice")]
    for source in sources:
        lines.append(f"* {source.relative_to(ROOT)}")
        lines += [line for line in source.read_text().splitlines()
                  if not line.lstrip().lower().startswith(".include")]

    path = folder / "tc_cells.spice"
    path.write_text("\n".join(lines) + "\n")
    logic = folder / "tc_logic.spice"
    logic.write_text((ROOT / "benches" / "vref_logic.spice").read_text().replace("$ROOT", str(ROOT)))
    return path, logic


def hold_fields(code):
    fields = {"code": code}
    for bit, name in zip(range(5, -1, -1), ("c5_n", "c4_n", "c3_n", "c2_n", "c1_n", "c0_n")):
        fields[name] = "0" if code >> bit & 1 else "{vdd}"
    return fields


def run(folder, header, netlist):
    cells, logic = write_cells(folder, header, netlist)

    search, start = simulate(folder, "tc_search.sp", "tc_search", SEARCH_TEMPERATURE,
                             cells=cells, logic=logic, stop=SEARCH_STOP_US * 1e-6)
    code = read_code(waves.read(search, SEARCH_COLUMNS))

    states, vref = {}, {}
    for temperature in TEMPERATURES:
        label = f"m{-temperature}" if temperature < 0 else str(temperature)
        state = start if not states else extrapolate(states, temperature)
        segments = []
        for segment in range(1, MAX_SEGMENTS + 1):
            name = f"tc_hold_{label}_{segment}"
            write_state(folder / f"{name}_start.ic", state)
            data, state = simulate(folder, "tc_hold.sp", name, temperature, cells=cells,
                                   state=f"{name}_start.ic", stop=SEGMENT_US * 1e-6,
                                   **hold_fields(code))
            segments.append(waves.read(data, HOLD_COLUMNS))
            settled = settled_vref(stitch(segments, SEGMENT_US * 1e-6))
            if settled and settled[1] <= SETTLE_TOLERANCE:
                break
        else:
            spread = f"{1e3 * settled[1]:.3f} mV" if settled else "an unknown amount"
            raise BenchError(f"VREF at {temperature} C still moves by {spread} "
                             f"over {SETTLE_PERIODS} periods after {MAX_SEGMENTS * SEGMENT_US} us")
        print(f"artful.tc: {temperature} C settled in {segment * SEGMENT_US} us, "
              f"last {SETTLE_PERIODS} periods within {1e3 * settled[1]:.3f} mV", file=sys.stderr)
        states[temperature], vref[temperature] = state, settled[0]

    return figures(code, vref)


def main(argv=None):
    if argv:
        print("artful.tc: takes no arguments, it reads the SIGNOFF_ environment", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"artful.tc: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        result = run(folder, header, netlist)
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"artful.tc: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
