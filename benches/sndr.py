#!/usr/bin/env python3
# Cumbra model SNDR from block simulations
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import ideal  # noqa: E402
import sndr  # noqa: E402

FS = 1.024e6
BAND = 4000.0
TONE_HZ = 1000.0
DECISIONS = 2 ** 18
MODEL_JOBS = 2
WINDOW = "blackman-harris"
OSR = FS / (2 * BAND)
BOLTZMANN = 1.380649e-23
SETTLED = 1e-3
SWEEP_DBFS = (-1, -2, -3, -4, -5, -6, -8, -10, -20, -40)
MODEL_SOURCES = ["model/integrator.sv", "model/comparator.sv", "model/cumbra_model.sv",
                 "model/cumbra_model_tb.sv", "rtl/sequencer.sv"]

# capacitor roles in circuits/integrator.spice: subcircuit and the two nodes of each MIM
CAPACITORS = {
    ("integrator1_sum", "top", "bot"): "cs1",
    ("integrator1_sum", "inn", "out"): "ci1",
    ("integrator2_net", "top", "bota"): "cs2a",
    ("integrator2_net", "top", "botb"): "cs2b",
    ("integrator2_net", "inn", "out"): "ci2",
}


class BenchError(RuntimeError):
    """A simulation, a measurement or a model run that failed."""


def setting(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def capacitor_arrays(path):
    """One subcircuit per capacitor role, holding that role's MIM instances as the netlist has them."""
    groups = {role: [] for role in CAPACITORS.values()}
    subcircuit = None
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                subcircuit = words[1]
            elif keyword == ".ends":
                subcircuit = None
            elif keyword.startswith("x") and len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
                role = CAPACITORS.get((subcircuit, words[1], words[2])) \
                    or CAPACITORS.get((subcircuit, words[2], words[1]))
                if role:
                    groups[role].append(" ".join(words[3:]))
    text = []
    for role, devices in groups.items():
        if not devices:
            raise BenchError(f"{path} holds no capacitor for {role}")
        text.append(f".subckt {role}_array a b")
        text += [f"xc{index} a b {device}" for index, device in enumerate(devices)]
        text.append(".ends")
    return "\n".join(text) + "\n"


def write_deck(name, folder, includes):
    """Copy benches/sndr/NAME.sp into the run folder with the corner's header and netlists."""
    with open(os.path.join(ROOT, "benches", "sndr", f"{name}.sp")) as template:
        lines = template.read().split("\n")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as out:
        out.write("\n".join([lines[0]] + [f".include {path}" for path in includes] + lines[1:]))
    return deck


def start_ngspice(deck, folder):
    """Start ngspice on a deck. Its messages go to a file of their own, because they are not
    buffered as its printout is and would otherwise land inside the printed lines."""
    log = open(deck[:-3] + ".log", "w")
    messages = open(deck[:-3] + ".messages", "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=messages)
    return process, log, messages


def finish_ngspice(process, log, messages):
    """The printout after the messages, once ngspice has ended without an error."""
    status = process.wait()
    text = []
    for stream in messages, log:
        stream.close()
        with open(stream.name) as saved:
            text.append(saved.read())
    output = "\n".join(text)
    name = os.path.basename(log.name)
    errors = [line for line in output.splitlines()
              if re.match(r"^\s*(error|fatal)[\s:]", line, re.I) or "aborted" in line.lower()]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise BenchError(f"ngspice failed in {name}: {detail}")
    return output


def figures(log, names):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    return values


def time_to(level, size, slew, tau):
    """Time for a step of size to come within level, slewing at slew and then settling with tau."""
    knee = slew * tau
    if size <= knee:
        return tau * math.log(size / level)
    if level >= knee:
        return (size - level) / slew
    return (size - knee) / slew + tau * math.log(knee / level)


def solve(function, target, low, high):
    """x in [low, high] on a log scale where function(x) = target, for an increasing function."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def slew_and_tau(size, t_half, t_settle):
    """Slew rate and time constant whose step reaches half its size at t_half and 1 mV at t_settle.

    A response whose tail is slower than any such pair is taken as linear, settling with the tau
    that gives t_settle, and its slew rate is put at the knee, size over tau.
    """
    ratio = math.log(size / SETTLED)
    if t_settle >= t_half * ratio / math.log(2):
        tau = t_settle / ratio
        return size / tau, tau

    def slew_for(tau):
        if t_half <= tau * math.log(2):
            return size / tau
        return solve(lambda slew: -time_to(size / 2, size, slew, tau), -t_half, 1e3, size / tau)

    if t_settle <= time_to(SETTLED, size, slew_for(1e-12), 1e-12):
        tau = 1e-12
    else:
        tau = solve(lambda tau: time_to(SETTLED, size, slew_for(tau), tau), t_settle, 1e-12,
                    t_half / math.log(2))
    return slew_for(tau), tau


def static_error(path):
    """Cubic fits of the summing-node level against the output over +-0.4 V: the first op-amp
    straight and crossed, then the second op-amp."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 12:
        raise BenchError(f"the gain deck wrote {data.shape[1]} columns, not 12")
    fits = []
    for column in (1, 5, 9):
        level, error = data[:, column], data[:, column + 2]
        inside = np.abs(level) <= 0.4
        if inside.sum() < 8:
            raise BenchError("the gain deck's sweep holds too few points within +-0.4 V")
        coefficients = np.polyfit(level[inside], error[inside], 3)[::-1]
        residual = np.max(np.abs(np.polyval(coefficients[::-1], level[inside]) - error[inside]))
        fits.append((coefficients, residual))
    return fits


LISTING = re.compile(r"^(inoise|onoise)_total(\S*)\s*=\s*([-+0-9.eE]+)$")


def noise_listing(log, name):
    """One integrated listing of the noise deck: its frequency range, input and output totals, and
    each device's output noise split into flicker and thermal parts (every part but 1overf).

    ngspice names a MOSFET's parts NAME.id, NAME.1overf and so on, and a resistor's NAME_thermal and
    NAME_1overf, beside the device's own total NAME.
    """
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == ["listing", name]]
    if len(starts) != 1:
        raise BenchError(f"the noise deck printed {len(starts)} listings '{name}', not one")
    words = lines[starts[0]].split()
    try:
        low, high = float(words[2]), float(words[3])
    except (IndexError, ValueError):
        raise BenchError(f"the noise deck's listing line is garbled: {lines[starts[0]]!r}") from None

    # read every line up to the end of the listing
    totals, output = {}, {}
    for line in lines[starts[0] + 1:]:
        line = line.strip()
        if line == "listing end":
            break
        if not line:
            continue
        match = LISTING.match(line)
        if not match:
            raise BenchError(f"the noise listing '{name}' holds a line it cannot read: {line[:80]!r}")
        side, key, value = match.group(1), match.group(2), float(match.group(3))
        if not math.isfinite(value):
            raise BenchError(f"the noise listing '{name}' holds {line[:80]!r}")
        if not key:
            totals[side] = value
        elif side == "onoise":
            output[key] = value
    else:
        raise BenchError(f"the noise listing '{name}' has no end")
    if set(totals) != {"inoise", "onoise"} or totals["onoise"] <= 0 or not output:
        raise BenchError(f"the noise listing '{name}' lacks its totals or its devices")

    # split each device into its parts
    devices, split = {}, set()
    for key, value in output.items():
        for separator in ".", "_":
            parent, _, part = key.rpartition(separator)
            if parent in output:
                devices.setdefault(parent, {})[part] = value
                split.add(key)
                break
    loose = [key for key in output if key not in devices and key not in split and output[key] > 0]
    if loose:
        raise BenchError(f"the noise listing '{name}' names {loose[0]} without its flicker and thermal parts")
    flicker, thermal, table = 0.0, 0.0, []
    for device, parts in devices.items():
        if abs(sum(value ** 2 for value in parts.values()) - output[device] ** 2) > 1e-3 * output[device] ** 2:
            raise BenchError(f"the parts of {device} in the noise listing '{name}' do not add up to it")
        device_flicker = parts.get("1overf", 0.0) ** 2
        device_thermal = sum(value ** 2 for part, value in parts.items() if part != "1overf")
        flicker += device_flicker
        thermal += device_thermal
        table.append((device, device_flicker, device_thermal))
    if abs(flicker + thermal - totals["onoise"] ** 2) > 0.01 * totals["onoise"] ** 2:
        raise BenchError(f"the devices of the noise listing '{name}' do not add up to its total")
    return {"low": low, "high": high, "gain": totals["onoise"] / totals["inoise"],
            "flicker": flicker, "thermal": thermal, "devices": table}


def chopped_devices(path):
    """Instance names inside the first op-amp whose noise the chopper moves: the input pair and the
    mirror loads, found by their gates on inp, inn and gl, so that the drawn op-amp's renumbered
    devices are found as well as the schematic's."""
    names, inside = set(), False
    with open(path) as netlist:
        for line in netlist:
            words = line.lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                inside = len(words) > 1 and words[1] == "opamp"
            elif words[0] == ".ends":
                inside = False
            elif inside and words[0].startswith("x") and len(words) > 5 and "fet_01v8" in words[5] \
                    and words[2] in ("inp", "inn", "gl"):
                names.add(words[0])
    if len(names) < 4:
        raise BenchError(f"{path} holds {len(names)} devices of the op-amp with their gates on inp, inn "
                         "or gl, where the pair and the loads are at least four")
    return names


def chopped_noise(log, beta, output_uv, chopped):
    """The first op-amp's chopped noise in uV, referred to its input: the thermal parts in band, the
    flicker in band of the devices outside the chopper with that of the pair and loads taken at
    f_s/2 over the band's width, the output noise sampled at the end of phase 2 and folded into the
    band, and their total."""
    band = noise_listing(log, "band")
    chop = noise_listing(log, "chop")
    scale = (band["high"] - band["low"]) / (chop["high"] - chop["low"])
    moved = {device: flicker for device, flicker, _ in chop["devices"]}
    in_band = sum(flicker for device, flicker, _ in band["devices"] if op_amp_device(device) not in chopped)
    at_chop = sum(flicker for device, flicker in moved.items() if op_amp_device(device) in chopped)
    thermal = math.sqrt(band["thermal"]) / band["gain"] * 1e6
    flicker = math.sqrt(in_band / band["gain"] ** 2 + at_chop * scale / chop["gain"] ** 2) * 1e6
    sampled = output_uv * beta / math.sqrt(OSR)
    return thermal, flicker, sampled, math.sqrt(thermal ** 2 + flicker ** 2 + sampled ** 2)


def op_amp_device(device):
    """The instance inside the noise deck's first op-amp (x1) that a listed device belongs to."""
    words = device.strip("._").split(".")
    return words[2] if len(words) > 3 and words[1] == "x1" else None


def noise_contributors(log, count=6):
    """The first op-amp's largest noise sources, referred to its input, for the log."""
    band = noise_listing(log, "band")
    chop = noise_listing(log, "chop")
    chopped = {device: flicker for device, flicker, _ in chop["devices"]}
    scale = (band["high"] - band["low"]) / (chop["high"] - chop["low"])
    lines = []
    for device, flicker, thermal in sorted(band["devices"], key=lambda row: -(row[1] + row[2]))[:count]:
        words = device.strip("._").split(".")
        name = ".".join(words[1:-1] if words[-1].startswith("msky130") else words[1:])
        lines.append(f"noise of {name}: thermal {math.sqrt(thermal) / band['gain'] * 1e6:.2f} uV, "
                     f"flicker {math.sqrt(flicker) / band['gain'] * 1e6:.2f} uV in band and "
                     f"{math.sqrt(chopped.get(device, 0.0) * scale) / chop['gain'] * 1e6:.2f} uV chopped")
    return lines


def steps(log):
    """Each step line of the steps deck: node, cycle, start, size, half time, settling time, window."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^step (x[12]) (\d+) (.*)$", line.strip())
        if match:
            numbers = [float(word) for word in match.group(3).split()]
            if len(numbers) != 5 or not all(math.isfinite(number) for number in numbers):
                raise BenchError(f"the steps deck printed a garbled line: {line.strip()!r}")
            found[(match.group(1), int(match.group(2)))] = numbers
    expected = [(node, cycle) for node in ("x1", "x2") for cycle in (5, 7, 9)]
    missing = [f"{node} in cycle {cycle}" for node, cycle in expected if (node, cycle) not in found]
    if missing:
        raise BenchError(f"the steps deck printed no step for {', '.join(missing)}")
    return found


def simulate(folder, header, netlist):
    """Run the four decks at this corner and return their logs."""
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    integrators = os.path.join(ROOT, "circuits", "integrator.spice")
    arrays = os.path.join(folder, "capacitors.spice")
    with open(arrays, "w") as out:
        out.write(capacitor_arrays(integrators))

    # run the long transient on one core and the short decks one after another on the other
    running = start_ngspice(write_deck("steps", folder, [header, netlist, integrators]), folder)
    try:
        logs = {}
        for name in ("noise", "gain", "offset"):
            print(f"sndr: running {name}.sp", flush=True)
            logs[name] = finish_ngspice(*start_ngspice(write_deck(name, folder, [header, netlist, arrays]), folder))
        print("sndr: waiting for steps.sp", flush=True)
        logs["steps"] = finish_ngspice(*running)
    finally:
        if running[0].poll() is None:
            running[0].kill()
    return logs


def derive(logs, folder, netlist, temperature, vcm, vrefp, vrefn):
    """Model parameters from the logs, and the figures behind them in the order they are printed."""
    # read the capacitors, feedback factors and the first op-amp's noise
    noise = figures(logs["noise"], ["cs1_pf", "ci1_pf", "cs2a_pf", "cs2b_pf", "ci2_pf", "beta1", "beta2",
                                    "ib1_ua", "vn_out_uv"])
    if noise["ib1_ua"] < 0.2:
        raise BenchError(f"the bias block settled at {noise['ib1_ua']:.3g} uA, its off state")
    cs1, ci1, cs2a, cs2b, ci2 = (noise[name] * 1e-12 for name in ("cs1_pf", "ci1_pf", "cs2a_pf", "cs2b_pf", "ci2_pf"))
    cp1 = max(ci1 / noise["beta1"] - ci1 - cs1, 0.0)
    cp2 = max(ci2 / noise["beta2"] - ci2 - cs2a - cs2b, 0.0)
    vn_thermal, vn_flicker, vn_sampled, vn_total = chopped_noise(logs["noise"], noise["beta1"], noise["vn_out_uv"],
                                                               chopped_devices(netlist))
    kt = BOLTZMANN * (temperature + 273.15)

    # fit each op-amp's static error
    (error1, residual1), (crossed1, residual1c), (error2, residual2) = static_error(os.path.join(folder, "gain.dat"))

    # take the comparator offset as the middle of its two trip points
    trips = dict(re.findall(r"^trip\s+(\S+)\s+(\S+)\s*$", logs["offset"], re.M))
    if len(trips) != 2:
        raise BenchError("the offset deck printed no trip points")
    offset = sum(float(level) for level in trips.values()) / 2

    # fit each integrator's edges, and the bias current's approach
    wake = figures(logs["steps"], ["x1_pd_v", "x2_pd_v", "x1_reset_v", "x2_reset_v", "ib_final_ua",
                                   "ib_band_ns", "ib_settle_ns", "ib_above"])
    found = steps(logs["steps"])
    edges = {}
    for node in ("x1", "x2"):
        for edge, cycle, sign in (("rise", 7, 1), ("fall", 9, -1)):
            start, size, t_half, t_settle, available = found[(node, cycle)]
            if sign * size <= 10 * SETTLED or t_half <= 0 or t_settle <= t_half:
                raise BenchError(f"the {edge} of {node} in cycle {cycle} is not a step: {found[(node, cycle)]}")
            slew, tau = slew_and_tau(abs(size), t_half * 1e-9, t_settle * 1e-9)
            edges[(node, edge)] = (slew, tau, abs(size), t_settle, available * 1e-9)
    window = min(values[4] for values in edges.values())

    # The first integrator's level after the release is read where the second straight phase 2
    # starts, because the chopper's switches have no boost until each state has run once, and the
    # two cycles before it add no charge.
    x1_release = found[("x1", 7)][0]

    bias_tau = max((wake["ib_settle_ns"] - wake["ib_band_ns"]) / math.log(5), 1e-3) * 1e-9

    parameters = {
        "CS1": cs1, "CI1": ci1, "CP1": cp1,
        "ERROR1_0": error1[0], "ERROR1_1": error1[1], "ERROR1_2": error1[2], "ERROR1_3": error1[3],
        "ERROR1_CROSSED_0": crossed1[0], "ERROR1_CROSSED_1": crossed1[1],
        "ERROR1_CROSSED_2": crossed1[2], "ERROR1_CROSSED_3": crossed1[3],
        "SLEW1_RISE": edges[("x1", "rise")][0], "SLEW1_FALL": edges[("x1", "fall")][0],
        "TAU1_RISE": edges[("x1", "rise")][1], "TAU1_FALL": edges[("x1", "fall")][1],
        "X1_POWER_DOWN": wake["x1_pd_v"], "X1_RESET": wake["x1_reset_v"], "X1_RELEASE": x1_release,
        # the chopped estimate as one white draw a cycle of the same in-band power
        "OPAMP1_NOISE": vn_total * 1e-6 * math.sqrt(OSR),
        "CS2A": cs2a, "CS2B": cs2b, "CI2": ci2, "CP2": cp2,
        "ERROR2_0": error2[0], "ERROR2_1": error2[1], "ERROR2_2": error2[2], "ERROR2_3": error2[3],
        "SLEW2_RISE": edges[("x2", "rise")][0], "SLEW2_FALL": edges[("x2", "fall")][0],
        "TAU2_RISE": edges[("x2", "rise")][1], "TAU2_FALL": edges[("x2", "fall")][1],
        "X2_POWER_DOWN": wake["x2_pd_v"], "X2_RESET": wake["x2_reset_v"], "X2_RELEASE": found[("x2", 5)][0],
        "OFFSET": offset, "V_HIGH": vrefp - vcm, "V_LOW": vrefn - vcm,
        "T_PERIOD": 1 / FS, "T_SETTLE": window,
        "BIAS_BAND": wake["ib_band_ns"] * 1e-9, "BIAS_TAU": bias_tau,
        "BIAS_SIGN": 1.0 if wake["ib_above"] > 0.5 else -1.0,
        "KT": kt,
    }

    report = [
        ("cs1_pf", cs1 * 1e12, 4), ("ci1_pf", ci1 * 1e12, 4), ("cp1_pf", cp1 * 1e12, 4),
        ("cs2a_pf", cs2a * 1e12, 4), ("cs2b_pf", cs2b * 1e12, 4), ("ci2_pf", ci2 * 1e12, 4),
        ("cp2_pf", cp2 * 1e12, 4),
        ("a1", cs1 / ci1, 5), ("a2", cs2a / ci2, 5), ("b2", cs2b / ci2, 5),
    ]
    for name, (error, residual) in (("1", (error1, residual1)), ("1_crossed", (crossed1, residual1c)),
                                    ("2", (error2, residual2))):
        report += [
            (f"gain{name}_db", 20 * math.log10(1 / abs(error[1])), 2),
            (f"bow{name}_uv", error[2] * 0.4 ** 2 * 1e6, 3),
            (f"cubic{name}_uv", error[3] * 0.4 ** 3 * 1e6, 3),
            (f"fit{name}_uv", residual * 1e6, 3),
        ]
    report += [
        ("offset1_straight_uv", error1[0] * 1e6, 2), ("offset1_crossed_uv", crossed1[0] * 1e6, 2),
        ("offset1_residual_uv", (error1[0] + crossed1[0]) / 2 * 1e6, 2), ("offset2_uv", error2[0] * 1e6, 2),
    ]
    for (node, edge), (slew, tau, size, settle, _) in edges.items():
        report += [
            (f"step{node[1]}_{edge}_v", size, 4),
            (f"settle{node[1]}_{edge}_ns", settle, 1),
            (f"slew{node[1]}_{edge}_vus", slew * 1e-6, 2),
            (f"tau{node[1]}_{edge}_ns", tau * 1e9, 2),
        ]
    report += [
        ("step1_first_v", found[("x1", 5)][1], 4), ("settle1_first_ns", found[("x1", 5)][3], 1),
        ("settle_window_ns", window * 1e9, 1),
        ("vn_thermal_uv", vn_thermal, 2), ("vn_flicker_uv", vn_flicker, 2), ("vn_sampled_uv", vn_sampled, 2),
        ("vn_total_uv", vn_total, 2), ("ktc_uv", math.sqrt(2 * kt / (cs1 * OSR)) * 1e6, 2),
        ("cmp_offset_mv", offset * 1e3, 2),
        ("x1_pd_mv", wake["x1_pd_v"] * 1e3, 1), ("x2_pd_mv", wake["x2_pd_v"] * 1e3, 1),
        ("x1_reset_mv", wake["x1_reset_v"] * 1e3, 2), ("x2_reset_mv", wake["x2_reset_v"] * 1e3, 2),
        ("x1_first_mv", found[("x1", 5)][0] * 1e3, 2),
        ("x1_release_mv", x1_release * 1e3, 2), ("x2_release_mv", found[("x2", 5)][0] * 1e3, 2),
        ("ib_final_ua", wake["ib_final_ua"], 3), ("ib_band_ns", wake["ib_band_ns"], 1),
        ("ib_tau_ns", bias_tau * 1e9, 1),
    ]
    return parameters, report


def compile_model(folder, parameters, seed):
    """Write the parameters as an include and compile the model in the run folder."""
    with open(os.path.join(folder, "model_params.svh"), "w") as out:
        settings = [f".{name}({value:.9e})" for name, value in parameters.items()] + [f".SEED({seed})"]
        out.write("`define MODEL_PARAMETERS \\\n    " + ", \\\n    ".join(settings) + "\n")

    # compile in the run folder, so that the include can only be this corner's
    binary = os.path.join(folder, "model.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary]
                           + [os.path.join(ROOT, path) for path in MODEL_SOURCES],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()[:400]}")
    return binary


def main():
    folder = setting("SIGNOFF_DIR")
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    temperature = float(setting("SIGNOFF_TEMP"))
    vcm = float(setting("SIGNOFF_VCM"))
    vrefp = float(setting("SIGNOFF_VREFP"))
    vrefn = float(setting("SIGNOFF_VREFN"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    corner = os.environ.get("SIGNOFF_CORNER", "corner")

    # simulate the blocks, then print the parameters and keep them for Icarus
    began = time.monotonic()
    print(f"sndr: block simulations at {corner}", flush=True)
    logs = simulate(folder, header, netlist)
    parameters, report = derive(logs, folder, netlist, temperature, vcm, vrefp, vrefn)
    for name, value, digits in report:
        print(f"{name} = {value:.{digits}f}")
    for line in noise_contributors(logs["noise"]):
        print(f"sndr: {line}")
    print("sndr: compiling the model", flush=True)
    binary = compile_model(folder, parameters, seed)

    def tone(dbfs, noise_on):
        record = os.path.join(folder, f"tone_{'' if noise_on else 'quiet_'}m{abs(dbfs):g}.bits")
        amplitude = (vrefp - vcm) * 10 ** (dbfs / 20)
        run = subprocess.run(["vvp", "-n", binary, f"+amplitude={amplitude:.9e}", f"+tone={TONE_HZ:g}",
                              f"+decisions={DECISIONS}", f"+noise={int(noise_on)}", f"+bits={record}"],
                             cwd=folder, capture_output=True, text=True)
        if run.returncode != 0:
            raise BenchError(f"the model run at {dbfs} dBFS failed: {run.stderr.strip()[:400]}")
        values = figures(run.stdout, ["t_valid_us", "x1_dv_mv", "x2_dv_mv", "decisions"])
        if values["decisions"] != DECISIONS:
            raise BenchError(f"the model run at {dbfs} dBFS wrote {values['decisions']:g} decisions")
        bits, fs = sndr.read_bits(record)
        return sndr.analyse(bits, fs, BAND, tone_hz=TONE_HZ, window_name=WINDOW), values

    # sweep the amplitude and run -3 dBFS once more with every noise source off, two runs at a time
    runs = [(dbfs, True) for dbfs in SWEEP_DBFS] + [(-3, False)]
    print(f"sndr: {len(runs)} model runs of {DECISIONS} decisions, {MODEL_JOBS} at a time", flush=True)
    sweep = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MODEL_JOBS) as pool:
        started = {run: pool.submit(tone, *run) for run in runs}
        try:
            for dbfs, noise_on in runs:
                result, values = started[(dbfs, noise_on)].result()
                if not noise_on:
                    quiet = result
                    continue
                sweep[dbfs] = result
                print(f"sndr_m{abs(dbfs):g}_db = {result['sndr_db']:.2f}", flush=True)
                if dbfs == -3:
                    wake = values
        finally:
            for future in started.values():
                future.cancel()
    peak_dbfs, peak_db = sndr.peak_sndr([(dbfs, result["sndr_db"]) for dbfs, result in sweep.items()])

    # the ideal loop's own scatter on a record of the same length, tone and window
    print(f"sndr: the ideal loop over {ideal.RUNS} draws", flush=True)
    scatter = ideal.tone_scatter((vrefp - vcm) * 10 ** (-3 / 20), DECISIONS, FS, BAND, TONE_HZ, WINDOW)
    spread = ideal.spread(scatter[:, 0])

    main_result = sweep[-3]
    print(f"t_valid_us = {wake['t_valid_us']:.3f}")
    print(f"x1_dv_mv = {wake['x1_dv_mv']:.3f}")
    print(f"x2_dv_mv = {wake['x2_dv_mv']:.3f}")
    print(f"signal_dbfs = {main_result['signal_dbfs']:.2f}")
    for order, level in main_result["harmonics_dbc"].items():
        print(f"h{order}_dbc = {level:.2f}")
    print(f"sndr_quiet_db = {quiet['sndr_db']:.2f}")
    print(f"sndr_peak_db = {peak_db:.2f}")
    print(f"sndr_peak_dbfs = {peak_dbfs:g}")
    for name in ("low", "p10", "mean", "high"):
        print(f"sndr_ideal_{name}_db = {spread[name]:.2f}")
    print(f"sndr_ideal_h3_high_dbc = {scatter[:, 1].max():.2f}")
    print(f"sndr_db = {main_result['sndr_db']:.2f}")
    print(f"sndr: done in {time.monotonic() - began:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, sndr.RecordError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
