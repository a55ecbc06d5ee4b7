#!/usr/bin/env python3
# Cumbra model against the transistors at three DC inputs
import importlib.util
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the model's parameters come from the same block simulations as the sndr bench's
_spec = importlib.util.spec_from_file_location("sndr_bench", os.path.join(ROOT, "benches", "sndr.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
sndr = bench.sndr

FULL_SCALE = 0.4
INPUTS = (("a", -0.6), ("b", 0.1), ("c", 0.5))
DECISIONS = 128


def transistor_deck(folder, header, netlist):
    """The transistor deck with the corner's header, netlist, harness and circuits."""
    with open(os.path.join(ROOT, "benches", "harness.spice")) as source:
        harness = source.read().replace("$ROOT", ROOT)
    harness_copy = os.path.join(folder, "harness.spice")
    with open(harness_copy, "w") as out:
        out.write(harness)
    with open(os.path.join(ROOT, "benches", "agree", "transistors.sp")) as template:
        lines = template.read().split("\n")
    includes = [header, netlist, harness_copy,
                os.path.join(ROOT, "circuits", "integrator.spice"), os.path.join(ROOT, "circuits", "cumbra.spice")]
    deck = os.path.join(folder, "transistors.sp")
    with open(deck, "w") as out:
        out.write("\n".join([lines[0]] + [f".include {path}" for path in includes] + lines[1:]))
    return deck


def main():
    folder = bench.setting("SIGNOFF_DIR")
    header = bench.setting("SIGNOFF_HEADER")
    netlist = bench.setting("SIGNOFF_NETLIST")
    temperature = float(bench.setting("SIGNOFF_TEMP"))
    vcm = float(bench.setting("SIGNOFF_VCM"))
    vrefp = float(bench.setting("SIGNOFF_VREFP"))
    vrefn = float(bench.setting("SIGNOFF_VREFN"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    if not os.path.isfile(os.path.join(ROOT, "build", "cosim", "sequencer_cosim.so")):
        raise bench.BenchError("build/cosim/sequencer_cosim.so is missing; run 'make cosim' first")

    # start the long transistor run, then make the model's parameters beside it
    print(f"agree: transistors at {corner}, three DC inputs", flush=True)
    running = bench.start_ngspice(transistor_deck(folder, header, netlist), folder)
    try:
        print(f"agree: block simulations at {corner}", flush=True)
        logs = bench.simulate(folder, header, netlist)
        parameters, report = bench.derive(logs, folder, netlist, temperature, vcm, vrefp, vrefn)
        print("agree: waiting for the transistors", flush=True)
        transistors = bench.figures(bench.finish_ngspice(*running), ["tdv", "ones_a", "ones_b", "ones_c"])
    finally:
        if running[0].poll() is None:
            running[0].kill()
    for name, value, digits in report:
        print(f"{name} = {value:.{digits}f}")

    # compile the model with this corner's parameters
    binary = bench.compile_model(folder, parameters, seed)

    # Run the model from the same reset, with its noise off, since a transient leaves the
    # transistors silent.
    worst = 0.0
    for label, level in INPUTS:
        record = os.path.join(folder, f"dc_{label}.bits")
        run = subprocess.run(["vvp", "-n", binary, "+amplitude=0", f"+offset={level * FULL_SCALE:.9e}",
                              f"+decisions={DECISIONS}", "+noise=0", f"+bits={record}"],
                             cwd=folder, capture_output=True, text=True)
        if run.returncode != 0:
            raise bench.BenchError(f"the model run at {level:+g} FS failed: {run.stderr.strip()[:400]}")
        bits, _ = sndr.read_bits(record)
        if bits.size != DECISIONS:
            raise bench.BenchError(f"the model run at {level:+g} FS wrote {bits.size} decisions")
        model_ones = int((bits > 0).sum())
        transistor_ones = int(transistors[f"ones_{label}"])
        difference = 100.0 * abs(model_ones - transistor_ones) / (DECISIONS / 2)
        worst = max(worst, difference)
        print(f"ones_{label}_model = {model_ones}")
        print(f"ones_{label}_transistors = {transistor_ones}")
        print(f"err_{label}_pct_fs = {difference:.3f}")
    print(f"err_pct_fs = {worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, sndr.RecordError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
