#!/usr/bin/env python3
import math
import os
import re
import subprocess
from dataclasses import dataclass

import numpy as np

from model_run import Params, check_params, write_params
from postcommon import SimulationError, check_log, run
from rawfile import read_raw
from switching import WEIGHTS, cell_states, crossings, pair_crossings, switching_steps

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "circuits", "piadac.spice")
HARNESS = os.path.join(ROOT, "benches", "harness.inc")

UNITS = 63
UNIT_CURRENT = 2.0e-3 / UNITS
IREF = 63.5e-6
VREF = 1.0
VLOW = 0.8
MIDSCALE = 32
PERIOD = 1e-9
DELAY_CODES = (0, 0, 63, 0, 31, 32, 31, 63, 32, 31, 0, 0)
UNIT_CELLS = tuple(cell for cell, weight in enumerate(WEIGHTS, 1) for _ in range(weight))
CELLS = len(WEIGHTS)

# a response that strays further from one pole than this is not quoted as a time constant
POLE_SPREAD = 0.1


# parameter file

def unit_currents(cells):
    """Each unit gets its cell's current divided by its weight, since a cell's units share their gates."""
    if len(cells) != CELLS:
        raise ValueError(f"{len(cells)} cell currents, expected {CELLS}")
    return tuple(cells[cell - 1] / WEIGHTS[cell - 1] for cell in UNIT_CELLS)


def weight_error(currents):
    """(cell, error): largest |cell current / LSB - weight|, with LSB the total current over 63."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CELLS,):
        raise ValueError(f"need {CELLS} cell currents, got shape {currents.shape}")
    if not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise ValueError("every cell current must be finite and positive")
    lsb = currents.sum() / sum(WEIGHTS)
    errors = np.abs(currents / lsb - np.asarray(WEIGHTS))
    worst = int(np.argmax(errors))
    return worst + 1, float(errors[worst])


# signoff's corner and files

@dataclass
class Setting:
    folder: str
    header: str
    netlist: str
    corner: str
    vdda: float
    vddd: float
    temperature: float
    seed: str


def setting_from(environment=None):
    environment = os.environ if environment is None else environment
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_VDDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set; run under signoff as a command bench")
    folder = environment["SIGNOFF_DIR"]
    if not os.path.isdir(folder):
        raise ValueError(f"folder {folder} does not exist")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environment[name]):
            raise ValueError(f"{name} names {environment[name]}, which does not exist")
    try:
        vdda, vddd, temperature = (float(environment[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP"))
    except ValueError:
        raise ValueError("SIGNOFF_VDD, SIGNOFF_VDDD and SIGNOFF_TEMP must be numbers") from None
    return Setting(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                   environment["SIGNOFF_CORNER"], vdda, vddd, temperature, environment.get("SIGNOFF_SEED", ""))


# decks

INCLUDE = re.compile(r"^\s*\.include\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s*$", re.IGNORECASE)


def resolve_includes(path, chain=()):
    """The deck's text with every .include replaced by the included file, relative to its includer."""
    path = os.path.abspath(path)
    if path in chain:
        raise ValueError(f"{path} includes itself")
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        where = f", included from {chain[-1]}" if chain else ""
        raise ValueError(f"cannot read {path}{where} ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            name = next(group for group in match.groups() if group)
            lines += resolve_includes(os.path.join(os.path.dirname(path), name), chain + (path,)).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def deck_body(path):
    """A plain deck with its includes resolved, less its title line and .end."""
    lines = resolve_includes(path).splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise ValueError(f"{path}: expected exactly one .end line, found {len(ends)}")
    return "\n".join(lines[1:ends[0]])


def deck(setting, title, body):
    return "\n".join([title, f".include {setting.header}", f".include {setting.netlist}", body.strip(), ".end", ""])


def elements(text):
    """(name, nodes, model, parameters) of each element line, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"continuation line '{stripped}' has nothing to continue")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    found = []
    for line in joined:
        if line.startswith("."):
            continue
        tokens = line.split()
        plain = [token for token in tokens[1:] if "=" not in token]
        parameters = [token for token in tokens[1:] if "=" in token]
        if tokens[0][0].lower() == "x":
            found.append((tokens[0], plain[:-1], plain[-1] if plain else "", parameters))
        else:
            found.append((tokens[0], plain[:2], "", plain[2:] + parameters))
    return found


def output_elements(top_text, bench_text):
    """Element lines of each output's load, wiring and bench capacitor, renamed onto the deck's nodes:
    the load's supply end on its own supply node, so that its current can be read."""
    lines = {"outp": [], "outn": []}
    loads = {"outp": 0, "outn": 0}
    capacitors = {"outp": 0, "outn": 0}
    for name, nodes, model, parameters in elements(top_text):
        upper = [node.upper() for node in nodes]
        for output in ("outp", "outn"):
            if output.upper() not in upper:
                continue
            renamed = {output.upper(): output, "VSS": "0", "VDDA": f"supply{output[-1]}"}
            if model.lower() == "rsil" and set(upper[:2]) == {output.upper(), "VDDA"}:
                loads[output] += 1
            elif not (name[0].lower() == "c" and set(upper) == {output.upper(), "VSS"}):
                continue
            if not set(upper) <= set(renamed):
                raise ValueError(f"load {name} of {output.upper()} reaches a node other than VDDA and VSS")
            lines[output].append(" ".join([name] + [renamed.get(node, node) for node in upper] +
                                          ([model] if model else []) + parameters))
    for name, nodes, model, parameters in elements(bench_text):
        lower = [node.lower() for node in nodes]
        for output in ("outp", "outn"):
            if model.lower() == "cap_cmim" and set(lower) == {output, "0"}:
                capacitors[output] += 1
                lines[output].append(" ".join([name] + lower + [model] + parameters))
    for output in ("outp", "outn"):
        if loads[output] != 1:
            raise ValueError(f"the top level has {loads[output]} rsil loads from VDDA to {output.upper()}, "
                             f"expected one")
        if capacitors[output] != 1:
            raise ValueError(f"the bench harness has {capacitors[output]} cap_cmim loads on {output}, expected one")
    return lines["outp"] + lines["outn"]


def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise ValueError(f"cannot read {path} ({error.strerror})") from None


def array_core(states):
    gates = " ".join(f"sw{k} swb{k}" for k in range(1, CELLS + 1))
    lines = [
        "vdda vdda 0 {vdd}",
        f"iref vdda iref {IREF:.6g}",
        "xbias iref vbn vbc vdda 0 piadac_bias",
        f"xarray {gates} outp outn vbn vbc 0 piadac_array",
    ]
    for k, state in enumerate(states, 1):
        lines.append(f"vsw{k} sw{k} 0 dc {'{vddd}' if state else 0}")
        lines.append(f"vswb{k} swb{k} 0 dc {0 if state else '{vddd}'}")
    return lines


def cells_body():
    lines = [".csparam rail={vddd}"] + array_core([0] * CELLS)
    lines += [f"voutp outp 0 dc {VREF:.6g}", f"voutn outn 0 dc {VREF:.6g}"]
    lines += [".control", "set num_threads=1", "set appendwrite"]
    for k in range(1, CELLS + 1):
        if k > 1:
            lines += [f"alter vsw{k - 1} dc = 0", f"alter vswb{k - 1} dc = $&rail"]
        lines += [f"alter vsw{k} dc = $&rail", f"alter vswb{k} dc = 0"]
        for level in (VREF, VLOW):
            lines += [f"alter voutp dc = {level:.6g}", "op", "let ioutp = -i(voutp)",
                      f"let cell = {k}", f"let vout = {level:.6g}", "write cells.raw ioutp cell vout"]
    lines += [".endc"]
    return "\n".join(lines)


def output_body(loads):
    lines = array_core(cell_states(MIDSCALE))
    lines += ["vsensep vdda supplyp 0", "vsensen vdda supplyn 0"] + loads
    lines += ["iacp 0 outp dc 0 ac 1", "iacn 0 outn dc 0 ac 0"]
    lines += [".control", "set num_threads=1", "set appendwrite", "op",
              "let iloadp = i(vsensep)", "let iloadn = i(vsensen)",
              "write output.raw vdda outp outn iloadp iloadn",
              "ac dec 40 1e7 1e11", "write output.raw outp outn",
              "alter iacp acmag = 0", "alter iacn acmag = 1",
              "ac dec 40 1e7 1e11", "write output.raw outp outn", ".endc"]
    return "\n".join(lines)


def code_function(codes):
    terms = [f"{code}*(abs(n - {n}) < 0.5)" for n, code in enumerate(codes) if code]
    # a flat sum, because ngspice misreads deeply nested ternaries
    return ".func code_at(n) {" + (" + ".join(terms) or "0") + "}"


def delays_body():
    switches = [f"sw{k}" for k in range(1, CELLS + 1)] + [f"swb{k}" for k in range(1, CELLS + 1)]
    clocks = [f"ck{k}" for k in range(1, CELLS + 1)]
    lines = [f".param fs={1 / PERIOD:.6g} clkon=1", code_function(DELAY_CODES), resolve_includes(HARNESS)]
    lines.append(".save v(clk) v(vddd) " + " ".join(f"v(xdut.{name})" for name in clocks + switches))
    lines += [".option method=gear reltol=1e-3", ".control", "set num_threads=1",
              f"tran 2p {(len(DELAY_CODES) - 0.5) * PERIOD:.6g} 0 20p"]
    lines += [f"let {name} = v(xdut.{name})" for name in clocks + switches]
    lines += ["write delays.raw clk vddd " + " ".join(clocks + switches), ".endc"]
    return "\n".join(lines)


# ngspice

def simulate(folder, name, text, outputs, operating_point=True):
    """Runs one deck in batch mode in folder and returns the raw files it wrote."""
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as stream:
        stream.write(text)
    # the decks append to their raw files, and a stale file must never stand in for a failed run
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed or not on the path") from None
    log_text = read_text(log_path)
    if result.returncode:
        raise SimulationError(f"{name}: ngspice exited with status {result.returncode}, see {log_path}")
    check_log(log_text, f"{name} ({log_path})", operating_point)
    return [read_raw(os.path.join(folder, output)) for output in outputs]


def vector(plot, name):
    for key in (name, f"i({name})", f"v({name})"):
        if key in plot.vectors:
            return plot.vectors[key]
    raise ValueError(f"{plot.path}: plot '{plot.name}' has no vector '{name}' (it has {', '.join(plot.vectors)})")


def scalar(plot, name):
    values = np.real(vector(plot, name))
    if values.size != 1:
        raise ValueError(f"{plot.path}: '{name}' holds {values.size} points, expected one")
    return float(values[0])


# measurements

def cell_table(plots):
    """(current at VREF, current at VLOW) of each cell from the cells run's operating points."""
    expected = [(k, level) for k in range(1, CELLS + 1) for level in (VREF, VLOW)]
    if len(plots) != len(expected):
        raise ValueError(f"cells run wrote {len(plots)} operating points, expected {len(expected)}")
    table = {}
    for plot, (k, level) in zip(plots, expected):
        if not plot.name.lower().startswith("operating point"):
            raise ValueError(f"{plot.path}: plot '{plot.name}' is not an operating point")
        cell, voltage = scalar(plot, "cell"), scalar(plot, "vout")
        if cell != k or not math.isclose(voltage, level, abs_tol=1e-9):
            raise ValueError(f"{plot.path}: operating point of cell {cell:g} at {voltage:g} V found "
                             f"where cell {k} at {level:g} V was expected")
        table.setdefault(k, []).append(scalar(plot, "ioutp"))
    currents = [tuple(table[k]) for k in range(1, CELLS + 1)]
    for k, pair in enumerate(currents, 1):
        for current, level in zip(pair, (VREF, VLOW)):
            per_unit = current / WEIGHTS[k - 1]
            if not abs(per_unit / UNIT_CURRENT - 1) <= 0.3:
                raise ValueError(f"cell {k} carries {current * 1e6:.4g} uA at {level:g} V, "
                                 f"{per_unit * 1e6:.4g} uA a unit, not within 30 percent of "
                                 f"{UNIT_CURRENT * 1e6:.4g} uA")
    return currents


def load_resistance(plot):
    """Each load's resistance, (VDDA - v(out)) / its current, at the operating point."""
    supply = scalar(plot, "vdda")
    values = []
    for output in ("outp", "outn"):
        current = scalar(plot, f"iload{output[-1]}")
        if not current > 0:
            raise ValueError(f"{plot.path}: the {output.upper()} load carries {current:.4g} A, "
                             f"expected a positive current")
        values.append(((supply - scalar(plot, output)) / current, current))
    return values


def single_pole(frequency, impedance, where="response"):
    """(tau, low-frequency resistance, largest departure) of a response fitted with one pole at its
    -3 dB point; from a third to three times that frequency, the time constants read from magnitude
    and from phase must both stay within POLE_SPREAD of it."""
    frequency = np.real(np.asarray(frequency))
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 3:
        raise ValueError(f"{where}: frequency and response records must be flat and of the same length")
    if not np.all(np.diff(frequency) > 0) or not frequency[0] > 0:
        raise ValueError(f"{where}: frequency is not positive and increasing")
    magnitude = np.abs(impedance)
    resistance = magnitude[0]
    below = np.flatnonzero(magnitude < resistance / math.sqrt(2))
    if not below.size or below[0] == 0:
        raise ValueError(f"{where}: the response never falls 3 dB below its low-frequency value")
    k = below[0]
    target = resistance / math.sqrt(2)
    fraction = (magnitude[k - 1] - target) / (magnitude[k - 1] - magnitude[k])
    corner = math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    if frequency[0] > corner / 10 or frequency[-1] < 3 * corner:
        raise ValueError(f"{where}: the sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not "
                         f"reach a tenth of the corner at {corner:.3g} Hz and three times it")
    tau = 1 / (2 * math.pi * corner)
    band = (frequency >= corner / 3) & (frequency <= 3 * corner)
    if np.count_nonzero(band) < 5:
        raise ValueError(f"{where}: fewer than 5 points from a third to three times the corner")
    omega = 2 * math.pi * frequency[band]
    by_magnitude = np.sqrt(np.maximum((resistance / magnitude[band]) ** 2 - 1, 0)) / omega
    by_phase = np.tan(-np.angle(impedance[band])) / omega
    departure = float(max(np.max(np.abs(by_magnitude / tau - 1)), np.max(np.abs(by_phase / tau - 1))))
    if departure > POLE_SPREAD:
        raise ValueError(f"{where}: not a single pole, the time constant departs by {departure * 100:.3g} "
                         f"percent from {tau * 1e12:.4g} ps within a factor 3 of the corner")
    return tau, float(resistance), departure


def falling_edge(falling, nominal, period):
    edge = falling[np.abs(falling - nominal) < period / 4]
    if edge.size != 1:
        raise ValueError(f"{edge.size} falling CLK edges near {nominal:.6g} s, expected one")
    return float(edge[0])


def cell_delays(t, clock, vddd, clocks, switches, codes=DELAY_CODES, period=PERIOD):
    """(on delays, off delays, insertions) of each cell at every switching step: the insertion from
    the falling CLK edge at the pin that starts the capture to the next rising edge of the cell's own
    CK, and the delay from that CK edge to the switch-pair crossing, every edge at VDDD/2."""
    threshold = np.asarray(vddd) / 2
    falling = crossings(t, clock, threshold, -1)
    # the cells leave their start-up state on the first code, so crossings count from the
    # capture of the second
    start = falling_edge(falling, 1.5 * period, period)
    delays = []
    for cell, (ck, (sw, swb)) in enumerate(zip(clocks, switches)):
        rising = crossings(t, ck, threshold, 1)
        events = [event for event in pair_crossings(t, sw, swb) if event[0] > start]
        steps = switching_steps(codes, cell)
        found = [direction for _, direction in events]
        wanted = [direction for _, direction in steps]
        if found != wanted:
            raise ValueError(f"cell {cell + 1} switched {found}, the codes ask for {wanted}")
        on, off, insertions = [], [], []
        for (step, direction), (time, _) in zip(steps, events):
            # code step + 1 is launched in period step + 1 and captured after its falling edge
            edge = falling_edge(falling, (step + 1.5) * period, period)
            capture = rising[(rising > edge) & (rising < edge + period)]
            if not capture.size:
                raise ValueError(f"CK of cell {cell + 1} does not rise within a period of the falling CLK "
                                 f"edge at {edge:.6g} s")
            delay = time - capture[0]
            # the de-glitch latch passes only while CK is high
            if not 0 < delay < period / 2:
                raise ValueError(f"cell {cell + 1} crosses {delay:.6g} s after its CK rose at {capture[0]:.6g} s, "
                                 f"not within the half period that CK is high")
            insertions.append(capture[0] - edge)
            (on if direction > 0 else off).append(delay)
        if not on or not off:
            raise ValueError(f"cell {cell + 1} does not turn both on and off in the codes")
        delays.append((on, off, insertions))
    return delays


# characterisation

@dataclass
class Characterisation:
    parameters: Params
    currents: list
    insertions: list
    log: list


def characterise(setting):
    log = []
    top = read_text(TOP)
    harness = read_text(HARNESS)

    # cell currents and output conductance
    (plots,) = simulate(setting.folder, "model_cells", deck(setting, "piadac model, cell currents", cells_body()),
                        ["cells.raw"])
    currents = cell_table(plots)
    conductances = [(high - low) / (VREF - VLOW) for high, low in currents]
    log.append(f"cells: each alone on OUTP, OUTP at {VREF:g} V and {VLOW:g} V, OUTN at {VREF:g} V")
    for k, ((high, low), g) in enumerate(zip(currents, conductances), 1):
        log.append(f"  cell {k}: {high * 1e6:.5g} uA and {low * 1e6:.5g} uA, {g * 1e6:.4g} uS, "
                   f"{high / WEIGHTS[k - 1] * 1e6:.5g} uA a unit")

    # loads and output time constants, at midscale
    loads = output_elements(top, harness)
    (plots,) = simulate(setting.folder, "model_output", deck(setting, "piadac model, output loads", output_body(loads)),
                        ["output.raw"])
    if len(plots) != 3:
        raise ValueError(f"output run wrote {len(plots)} plots, expected an operating point and two AC sweeps")
    resistances = load_resistance(plots[0])
    taus = []
    for output, plot, (load, current) in zip(("outp", "outn"), plots[1:], resistances):
        tau, resistance, departure = single_pole(vector(plot, "frequency"), vector(plot, output),
                                                 f"{output.upper()} response")
        taus.append(tau)
        log.append(f"{output.upper()}: load {load:.5g} ohm at {current * 1e3:.4g} mA, tau {tau * 1e12:.4g} ps "
                   f"({resistance:.5g} ohm at low frequency, one pole within {departure * 100:.2g} percent)")
    log.append(f"  code {MIDSCALE}; " + "; ".join(loads))

    # switching delays, whole circuit
    (plots,) = simulate(setting.folder, "model_delays", deck(setting, "piadac model, cell delays", delays_body()),
                        ["delays.raw"], operating_point=False)
    if len(plots) != 1:
        raise ValueError(f"delays run wrote {len(plots)} plots, expected one")
    plot = plots[0]
    t = np.real(vector(plot, "time"))
    clocks = [np.real(vector(plot, f"ck{k}")) for k in range(1, CELLS + 1)]
    switches = [(np.real(vector(plot, f"sw{k}")), np.real(vector(plot, f"swb{k}"))) for k in range(1, CELLS + 1)]
    delays = cell_delays(t, np.real(vector(plot, "clk")), np.real(vector(plot, "vddd")), clocks, switches)
    insertions = [value for _, _, values in delays for value in values]
    t_ins = float(np.mean(insertions))
    log.append(f"insertion from the falling CLK edge at the pin to CK rising at each cell: {t_ins * 1e12:.4g} ps "
               f"({len(insertions)} edges, {min(insertions) * 1e12:.4g} to {max(insertions) * 1e12:.4g} ps)")
    log.append(f"delays from CK rising at the cell to the switch-pair crossing, codes {DELAY_CODES}")
    cells = []
    for k, ((on, off, own), g) in enumerate(zip(delays, conductances), 1):
        cells.append((float(np.mean(on)), float(np.mean(off)), g))
        log.append(f"  cell {k}: on {np.mean(on) * 1e12:.4g} ps ({len(on)} edges, spread {np.ptp(on) * 1e12:.2g} ps), "
                   f"off {np.mean(off) * 1e12:.4g} ps ({len(off)} edges, spread {np.ptp(off) * 1e12:.2g} ps), "
                   f"insertion {np.mean(own) * 1e12:.4g} ps")

    parameters = Params(vdda=setting.vdda, vref=VREF, rload=tuple(r for r, _ in resistances), tau=tuple(taus),
                        t_ins=t_ins, units=list(unit_currents([high for high, _ in currents])), cells=cells)
    check_params(parameters)
    return Characterisation(parameters, [high for high, _ in currents], insertions, log)


def characterise_into(setting, name="model_params.txt"):
    """Characterises at the corner and writes the parameter file and its log into the run's folder."""
    result = characterise(setting)
    path = os.path.join(setting.folder, name)
    comments = [f"piadac model parameters at {setting.corner}, VDDA {setting.vdda:g} V, VDDD {setting.vddd:g} V, "
                f"{setting.temperature:g} C, seed {setting.seed or 'nominal'}",
                "block runs in ngspice on the cells and models that signoff gives the corner"]
    write_params(result.parameters, path, "\n".join(comments))
    with open(os.path.join(setting.folder, "model_params.log"), "w") as stream:
        stream.write("\n".join(comments + result.log) + "\n")
    return result, path


def main(argv):
    if argv:
        raise ValueError(f"model_params.py takes no arguments, got {' '.join(argv)}")
    result, _ = characterise_into(setting_from())
    parameters = result.parameters
    cell, error = weight_error(result.currents)
    delays = [delay for on, off, _ in parameters.cells for delay in (on, off)]
    return [
        ("fullscale_ma", sum(result.currents) * 1e3),
        ("weight_error_lsb", error),
        ("weight_error_cell", cell),
        ("rload_outp_ohm", parameters.rload[0]),
        ("rload_outn_ohm", parameters.rload[1]),
        ("tau_outp_ps", parameters.tau[0] * 1e12),
        ("tau_outn_ps", parameters.tau[1] * 1e12),
        ("t_ins_ps", parameters.t_ins * 1e12),
        ("t_ins_spread_ps", float(np.ptp(result.insertions)) * 1e12),
        ("delay_min_ps", min(delays) * 1e12),
        ("delay_max_ps", max(delays) * 1e12),
    ]


if __name__ == "__main__":
    run(main)
