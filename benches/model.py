# ---------------------------------------------------------------------------
# model.py   Model parameters from block runs, and its settling check
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, wrdata  # noqa: E402
from measure.noise import band_power  # noqa: E402
from measure.settle import measure as settle_figures  # noqa: E402
from branch import cards  # noqa: E402

BLOCKS = Path("benches/model_blocks.sp")
STEP = Path("benches/step.sp")
CLAMP = Path("benches/clamp.sp")
TESTBENCH = "hacor_model_step"
SOURCES = [Path("model/hacor_model_step.sv"), Path("model/hacor_model.sv"), Path("rtl/hacor_test.sv")]

# step bench and settling band
EDGES = (20e-6, 40e-6)
BAND = 4e-3
FINAL = 2e-6
RANGES = (3, 5)

SEED = 1
NOISE_BAND = (100.0, 100e3)
GBW_FREQUENCY = 10e3

# ---------------------------------------------------------------------------
# Core devices
# ---------------------------------------------------------------------------

CELL = "hacor_core"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MARKER = "* device sums"


class BenchError(Exception):
    """A sub-run or a figure that the bench cannot trust."""


def core_devices(netlist):
    """(instance, model, nodes) of every subcircuit instance in the core."""
    devices, inside = [], False
    for line in cards(netlist):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            head = []
            for word in words[1:]:
                if "=" in word:
                    break
                head.append(word)
            if len(head) < 2:
                raise BenchError(f"cannot read the card of {words[0]} in {CELL}")
            devices.append((words[0], head[-1], head[:-1]))
    return devices


def is_pair(model, nodes, gate):
    return model == PFET and len(nodes) == 4 and nodes[1] == gate


def is_driver(model, nodes):
    return model == NFET and len(nodes) == 4 and {nodes[0], nodes[2]} == {"out", "vss"}


def is_source(model, nodes):
    return model == PFET and len(nodes) == 4 and nodes[1] == "vbp" and {nodes[0], nodes[2]} == {"out", "vddh"}


def is_cc(model, nodes):
    return model == MIM and "out" in nodes


def groups(devices):
    """Instance names of the input pair, driver, output source and Cc."""
    found = {
        "pair_plus":  [name for name, model, nodes in devices if is_pair(model, nodes, "inp")],
        "pair_minus": [name for name, model, nodes in devices if is_pair(model, nodes, "inm")],
        "driver":     [name for name, model, nodes in devices if is_driver(model, nodes)],
        "source":     [name for name, model, nodes in devices if is_source(model, nodes)],
        "cc":         [name for name, model, nodes in devices if is_cc(model, nodes)],
    }
    missing = [group for group, names in found.items() if not names]
    if missing:
        raise BenchError(f"no device of {', '.join(missing)} found in {CELL}")
    return found


def fet(name, model, quantity):
    return f"@m.xcore.{name}.m{model}[{quantity}]"


def capacitance(name):
    return f"@c.xcore.{name}.c1[capacitance]"


def sum_lines(vector, terms):
    """let lines that add the terms up one at a time, to keep each card short."""
    lines = [f"let {vector} = {terms[0]}"]
    lines += [f"let {vector} = {vector} + {term}" for term in terms[1:]]
    return lines


def device_sums(found):
    """The deck lines for gm1, gm_out, slew_current, iq, gds_out and cc."""
    pair = found["pair_plus"] + found["pair_minus"]
    lines = []
    lines += sum_lines("gm1", [fet(name, PFET, "gm") for name in found["pair_plus"]])
    lines += sum_lines("gm_out", [fet(name, NFET, "gm") for name in found["driver"]])
    lines += sum_lines("slew_current", [f"abs({fet(name, PFET, 'id')})" for name in pair])
    lines += sum_lines("iq", [f"abs({fet(name, PFET, 'id')})" for name in found["source"]])
    lines += sum_lines("gds_out", [fet(name, NFET, "gds") for name in found["driver"]]
                       + [fet(name, PFET, "gds") for name in found["source"]])
    lines += sum_lines("cc", [capacitance(name) for name in found["cc"]])
    return lines


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

FAILURE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open|"
    r"failed!|interrupted due to error", re.M)
VALUE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def deck_for(text, header, netlist, root, sums=None):
    """A deck with the corner's files included and, where given, the device sums written in."""
    text = re.sub(r"(?m)^\.include \.\./", f".include {root}/", text)
    text = text.replace("$ROOT", str(root))
    if sums is not None:
        if text.count(f"\n{MARKER}\n") != 1:
            raise BenchError(f"the deck no longer holds the line {MARKER!r} once")
        text = text.replace(f"\n{MARKER}\n", "\n" + "\n".join(sums) + "\n")
    if text.count("\n.control\n") != 1:
        raise BenchError("the deck has no single .control section")

    # The corner's .param lines come after the deck's defaults, so they win.
    # ngspice can lose a parameter defined twice unless others follow it.
    head, control = text.split("\n.control\n", 1)
    corner = [f'.include "{header}"', f'.include "{netlist}"',
              ".param " + " ".join(f"spare{n}=0" for n in range(100))]
    if not control.startswith("set num_threads=1\n"):
        control = "set num_threads=1\n" + control
    return "\n".join([head, *corner, ".control", control])


def run(command, folder, name):
    """Run one tool in the folder, keep its output in NAME.log, and fail on a non-zero exit."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} ({name}) exited with code {done.returncode}; see {folder / name}.log")
    return log


def ngspice(deck, folder, name):
    (folder / f"{name}.sp").write_text(deck)
    log = run(["ngspice", "-b", f"{name}.sp"], folder, name)
    bad = FAILURE.search(log)
    if bad:
        line = log[log.rfind("\n", 0, bad.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"ngspice ({name}) printed: {line}")
    return log


def values(log, names):
    """The named 'name = number' lines of a log, each finite."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            found[match[1]] = match[2]
    result = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no line {name} = ... in the log")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"cannot read {name} = {found[name]}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} came out as {found[name]}")
        result[name] = value
    return result


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def open_loop(path, frequency=GBW_FREQUENCY):
    """DC gain and gain-bandwidth of an open-loop gain table."""
    data = wrdata.read(path)
    scale = wrdata.scale(data, "frequency", path, minimum_points=3)
    magnitude = np.abs(wrdata.vector(data, "gain", path, complex_expected=True))
    if not scale[0] <= frequency <= scale[-1]:
        raise MeasureError(f"{path}: no point near {frequency:g} Hz")
    at = np.exp(np.interp(math.log(frequency), np.log(scale), np.log(magnitude)))
    return magnitude[0], frequency * at


def noise_fit(frequency, density, band=NOISE_BAND):
    """White level and flicker corner of density^2 = white^2 (1 + corner / f) over the band."""
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three noise points from {band[0]:g} to {band[1]:g} Hz")
    f, power = frequency[inside], density[inside] ** 2
    if np.any(power <= 0):
        raise MeasureError("a noise density of zero or below")

    # least squares on the relative error, which is linear in white^2 and white^2 corner
    matrix = np.column_stack([1 / power, 1 / (f * power)])
    (white_power, flicker_power), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    # a corner below a microhertz is rounding on a flat density
    if white_power > 0 and -1e-6 < flicker_power / white_power < 0:
        flicker_power = 0.0
    if white_power <= 0 or flicker_power < 0:
        raise MeasureError("the noise density does not fall with frequency to a white level")
    fitted = white_power + flicker_power / f
    misfit = float(np.max(np.abs(np.sqrt(fitted / power) - 1)))
    return math.sqrt(white_power), flicker_power / white_power, misfit


def model_rms(white, corner, band=NOISE_BAND):
    low, high = band
    return white * math.sqrt(high - low + corner * math.log(high / low))


def settle_error_pct(model_us, transistor_us):
    if not transistor_us > 0:
        raise BenchError(f"the transistors' settling time is {transistor_us:g} us")
    return 100 * (model_us - transistor_us) / transistor_us


def settle(path):
    """Settling figures of one step table, and measure.settle's notes.

    An edge that never settles is given its whole segment, the 20 us
    window, as its settling time.
    """
    return settle_figures(path, list(EDGES), BAND, FINAL, "out")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def parameters_from_blocks(folder, header, netlist):
    found = groups(core_devices(Path(netlist).read_text()))
    deck = deck_for((ROOT / BLOCKS).read_text(), header, netlist, ROOT, device_sums(found))
    log = ngspice(deck, folder, "blocks")
    op = values(log, ["state_ok", "iref", "gm1", "gm_out", "slew_current", "iq", "cc",
                      "r_out", "vout_min", "vout_max", "feedback_3", "feedback_5"])
    if op["state_ok"] != 1:
        raise BenchError("the block run is not in its running state (en, g5 or the reference current)")

    a0, gbw = open_loop(folder / "openloop.dat")
    noise = wrdata.read(folder / "noise.dat")
    frequency = wrdata.scale(noise, "frequency", folder / "noise.dat")
    density = wrdata.vector(noise, "density", folder / "noise.dat")
    white, corner, misfit = noise_fit(frequency, density)

    parameters = {
        "FEEDBACK_3":   op["feedback_3"],
        "FEEDBACK_5":   op["feedback_5"],
        "GM1":          op["gm1"],
        "CC":           op["cc"],
        "GM_OUT":       op["gm_out"],
        "R1":           a0 / (op["gm1"] * op["gm_out"] * op["r_out"]),
        "R_OUT":        op["r_out"],
        "VOUT_MIN":     op["vout_min"],
        "VOUT_MAX":     op["vout_max"],
        "SLEW_CURRENT": op["slew_current"],
        "NOISE_WHITE":  white,
        "NOISE_CORNER": corner,
        "IREF":         op["iref"],
        "IQ":           op["iq"],
        "SEED":         SEED,
    }
    checks = {
        "a0_db":             20 * math.log10(a0),
        "gbw_hz":            gbw,
        "model_gbw_hz":      op["gm1"] / (2 * math.pi * op["cc"]),
        "noise_uvrms":       math.sqrt(band_power(frequency, density ** 2, *NOISE_BAND)) * 1e6,
        "model_noise_uvrms": model_rms(white, corner) * 1e6,
        "noise_misfit_pct":  misfit * 100,
    }
    return parameters, checks


def clamp_level(folder, header, netlist):
    """Held level of the range-5 clamp from the clamp bench at this corner."""
    deck = deck_for((ROOT / CLAMP).read_text(), header, netlist, ROOT)
    log = ngspice(deck, folder, "clamp")
    found = values(log, ["state_ok", "held_v"])
    if found["state_ok"] != 1:
        raise BenchError("the clamp run is not in its running state (en, g5, vbg or the reference current)")
    return found["held_v"]


def verilog_number(value):
    """A parameter value as iverilog's -P reads it: an integer, or a real with an exponent."""
    if isinstance(value, int):
        return str(value)
    value = float(value)
    if not math.isfinite(value):
        raise BenchError(f"a model parameter is {value}")
    return f"{value:.10e}"


def received_parameters(log):
    """NAME = value lines that the step testbench prints."""
    found = {}
    for match in re.finditer(r"(?m)^([A-Z][A-Z0-9_]*) = (\S+)$", log):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"cannot read the model's {match[1]} = {match[2]}") from None
    return found


def model_steps(folder, parameters):
    """Settling figures and notes of the model's step in each range."""
    command = ["iverilog", "-g2012", "-s", TESTBENCH, "-o", "model_step.vvp"]
    command += [f"-P{TESTBENCH}.{name}={verilog_number(value)}" for name, value in parameters.items()]
    command += [str(ROOT / source) for source in SOURCES]

    # iverilog only warns of a value that it cannot read, and keeps the default
    log = run(command, folder, "model_compile")
    if re.search(r"error|warning", log, re.I):
        raise BenchError(f"iverilog (model_compile) printed: {log.strip().splitlines()[0]}")

    results = {}
    for number in RANGES:
        name = f"model_step{number}"
        log = run(["vvp", "-n", "model_step.vvp", f"+out={name}.dat", f"+range={number}"], folder, name)
        warned = re.search(r"(?im)^.*warning.*$", log)
        if warned:
            raise BenchError(f"the model ({name}) printed: {warned[0].strip()}")
        received = received_parameters(log)
        for parameter, value in parameters.items():
            if parameter not in received or not math.isclose(received[parameter], value, rel_tol=1e-9,
                                                               abs_tol=1e-300):
                raise BenchError(f"the model ran with {parameter} = {received.get(parameter)}, not {value:.10e}")
        results[number] = settle(folder / f"{name}.dat")
    return results


def transistor_step(folder, header, netlist):
    deck = deck_for((ROOT / STEP).read_text(), header, netlist, ROOT)
    log = ngspice(deck, folder, "step")
    if values(log, ["state_ok"])["state_ok"] != 1:
        raise BenchError("the step run is not in its running state (en, selects or the reference current)")
    return settle(folder / "step.dat")


def comparison(model, transistors):
    """Figures and notes of the model's steps against the transistors' in each range.

    Range 3 keeps the names that the row model_settling reads; range 5 puts
    its number after model, transistor and settle.
    """
    figures, notes = {}, []
    for number in RANGES:
        prefix = "" if number == 3 else str(number)
        model_settle, model_notes = model[number]
        transistor_settle, transistor_notes = transistors[number]
        for name in sorted(model_settle):
            figures[f"model{prefix}_{name}"] = model_settle[name]
            figures[f"transistor{prefix}_{name}"] = transistor_settle[name]
        try:
            figures[f"settle{prefix}_error_pct"] = settle_error_pct(model_settle["settle_us"],
                                                                     transistor_settle["settle_us"])
        except BenchError as error:
            raise BenchError(f"range {number}: {error}") from None
        notes += [f"transistors, range {number}: {note}" for note in transistor_notes]
        notes += [f"model, range {number}: {note}" for note in model_notes]
    return figures, notes


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set; run the bench through signoff", file=sys.stderr)
        return 1

    try:
        parameters, checks = parameters_from_blocks(folder, header, netlist)
        parameters["VOUT_CLAMP"] = clamp_level(folder, header, netlist)
        if not all(math.isfinite(value) for value in parameters.values()):
            raise BenchError(f"a model parameter is not finite: {parameters}")
        model = model_steps(folder, parameters)
        transistors = {3: transistor_step(folder, header, netlist), 5: settle(folder / "step5.dat")}
        step_figures, notes = comparison(model, transistors)
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {name.lower(): value for name, value in parameters.items()} | checks | step_figures
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
