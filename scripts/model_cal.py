#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_cal.py   channel model parameters from block simulations
# -----------------------------------------------------------------------------
"""Usage: model_cal.py code | sweep | params [--pair N] [--start A] [--stop A] [--step A]

Runs as a sign-off command bench at one corner. It simulates the blocks of
the channel through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes the model's
parameter file into $SIGNOFF_DIR, and then

  code    runs the transistor channel and the model at the ambient current
          $SIGNOFF_IAMB and prints code_error, the distance of the two final
          codes in DAC steps, then the two-phase transistor channel and the
          model at photocurrent pair N (1 to 3, the pairs of the two-phase
          channel bench, 1 by default) and prints dual_code_error, the larger
          of the two phases' code distances
  sweep   runs the model over an ambient sweep in one phase, and over the
          pairs (A, 3.5 uA - A) of the same grid in two phases, interleaved and
          blocked; prints the worst residual of the calibrated output and the
          number of codes never returned, for each mode
  params  stops after the parameter file

The full sweep in 1 nA steps is the same command with --step 1e-9."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CODES = 64
V_REF = 0.35
TOTAL = 3.5e-6

# photocurrent pairs of the two-phase channel bench: phase A, phase B, schedule
PAIRS = {
    1: (0.4e-6, 3.3e-6, "interleaved"),
    2: (3.3e-6, 0.4e-6, "interleaved"),
    3: (1.7e-6, 1.75e-6, "blocked"),
}
SCHEDULES = ("interleaved", "blocked")

TIA_NAMES = ("v_ground", "i_dark", "r_f", "c_f", "out_high", "pd_low", "out_low", "pd_high")
MODEL_SOURCES = ("model/hoap_model_params.sv", "model/hoap_bias_model.sv",
                 "model/hoap_idac_model.sv", "model/hoap_tia_model.sv",
                 "model/hoap_comparator_model.sv", "model/hoap_afe_model.sv",
                 "rtl/hoap_sar.sv", "benches/model_sweep.sv")


class SimulationError(RuntimeError):
    pass


# =============================================================================
# Decks
# =============================================================================

def inline_deck(path, overrides=None, root_link=None):
    """Deck text with the sign-off header and cells after its title line, its
    own includes inlined, .param values overridden and $ROOT replaced."""
    overrides = dict(overrides or {})
    lines = path.read_text().splitlines()
    title, body = lines[0], lines[1:]
    text = [title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    text += _expand(body, path.parent, overrides, root_link)
    missing = [name for name, value in overrides.items() if value is not None]
    if missing:
        raise SimulationError(f"{path.name}: no .param line sets {', '.join(missing)}")
    return "\n".join(text) + "\n"


def _expand(lines, folder, overrides, root_link):
    result = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            included = (folder / words[1]).resolve()
            result += _expand(included.read_text().splitlines(), included.parent,
                              overrides, root_link)
            continue
        if words and words[0].lower() == ".param":
            for name in list(overrides):
                pattern = re.compile(rf"\b{re.escape(name)}\s*=\s*[^\s]+")
                if overrides[name] is not None and pattern.search(line):
                    line = pattern.sub(f"{name}={overrides[name]}", line)
                    overrides[name] = None
        if "$ROOT" in line:
            if root_link is None:
                raise SimulationError("a deck names $ROOT but no link was given")
            line = line.replace("$ROOT/build/rtl/hoap_sar.vvp", root_link)
        result.append(line)
    return result


def run_ngspice(name, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"

    # Notes go to stderr and would split the printed lines, so the two
    # streams are kept apart.
    with open(log, "w") as output, open(errors, "w") as messages:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=output, stderr=messages).returncode
    report = log.read_text()
    if status != 0:
        raise SimulationError(f"{name}: ngspice exited with {status}, see {log}")
    for line in (report + errors.read_text()).splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "Timestep too small" in line \
                or "simulation(s) aborted" in line:
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return report


def printed_values(report, names, source="run"):
    """Scalars printed by ngspice as 'name = value'; every name must appear
    exactly once with a finite value."""
    values = {}
    for line in report.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in values:
            raise SimulationError(f"{source}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{source}: {name} = {match.group(2)!r} is not a number")
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source}: {', '.join(missing)} not printed")
    return values


# =============================================================================
# Block simulations
# =============================================================================

def block_parameters(folder):
    report = run_ngspice("model_tia", inline_deck(BENCHES / "model_tia.sp"), folder)
    tia = printed_values(report, TIA_NAMES, "model_tia")

    report = run_ngspice("model_tia_open", inline_deck(BENCHES / "model_tia_open.sp"), folder)
    c_total = printed_values(report, ("c_total",), "model_tia_open")["c_total"]

    deck = inline_deck(BENCHES / "model_dac.sp", {"v_ground": f"{tia['v_ground']:.6f}"})
    report = run_ngspice("model_dac", deck, folder)
    names = [f"i_code_{code}" for code in range(CODES)] + ["i_bias", "i_half_total"]
    dac = printed_values(report, names, "model_dac")

    report = run_ngspice("comp_offset", inline_deck(BENCHES / "comp_offset.sp"), folder)
    static_mv = printed_values(report, ("vos_mv",), "comp_offset")["vos_mv"]

    # V_OS is the trip point in the channel's own wiring. comp_offset feeds
    # both inputs through 1 kohm, so the kickback is common mode there, and
    # its static offset is printed for reference only.
    report = run_ngspice("model_comp", inline_deck(BENCHES / "model_comp.sp"), folder)
    v_trip = printed_values(report, ("v_trip",), "model_comp")["v_trip"]

    parameters = dict(tia)
    parameters["c_in"] = c_total - tia["c_f"]
    parameters["v_offset"] = v_trip
    parameters["static_offset"] = static_mv / 1000
    parameters["i_bias"] = dac["i_bias"]
    parameters["i_half"] = dac["i_half_total"] - dac["i_code_0"]
    for code in range(CODES):
        parameters[f"i_code_{code}"] = dac[f"i_code_{code}"]
    check_parameters(parameters)
    return parameters


def check_parameters(parameters):
    """Stops on a block result that no working channel gives, so that a
    broken simulation never becomes a model."""
    if not 0 < parameters["c_in"]:
        raise SimulationError(f"input capacitance {parameters['c_in']:.3e} F is not positive")
    if not parameters["out_low"] < parameters["v_ground"] < parameters["out_high"]:
        raise SimulationError("virtual ground outside the output limits")
    if not parameters["pd_low"] < parameters["v_ground"] < parameters["pd_high"]:
        raise SimulationError("virtual ground outside the input clamps")
    if not (parameters["r_f"] > 0 and parameters["c_f"] > 0 and parameters["i_half"] > 0):
        raise SimulationError("R_f, C_f or the half-step current is not positive")
    if parameters["i_code_63"] <= parameters["i_code_0"]:
        raise SimulationError("DAC output does not rise with code")


def write_parameters(path, parameters, corner):
    order = ["i_bias", "i_dark", "r_f", "c_f", "c_in", "v_ground", "out_high", "out_low",
             "pd_low", "pd_high", "v_offset", "i_half"]
    order += [f"i_code_{code}" for code in range(CODES)]
    lines = ["# Hoap channel model parameters, generated by scripts/model_cal.py",
             f"# from block simulations at corner {corner}"]
    lines += [f"{name:<12} {parameters[name]:.7e}" for name in order]
    path.write_text("\n".join(lines) + "\n")


# =============================================================================
# Model and transistor channel
# =============================================================================

def compile_model(folder):
    image = folder / "model_sweep.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    status = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_sweep",
                             "-o", str(image)] + sources,
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{status.stderr}")
    return image


def grid_arguments(start, stop, step):
    """The model bench's +from, +to and +step, and the number of points that
    it counts from the same printed values."""
    values = [float(f"{value:.6e}") for value in (start, stop, step)]
    arguments = [f"+{name}={value:.6e}" for name, value in zip(("from", "to", "step"), values)]
    return arguments, int((values[1] - values[0]) / values[2] + 0.5) + 1


def run_vvp(image, arguments, log):
    with open(log, "w") as output:
        status = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=log.parent,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise SimulationError(f"model sweep exited with {status}, see {log}")
    return log.read_text().splitlines()


def check_count(rows, expected, source):
    if len(rows) != expected:
        raise SimulationError(f"{source}: {len(rows)} result lines, {expected} expected")
    return rows


def run_model(image, parameter_file, start, stop, step, folder):
    log = folder / "model_sweep.log"
    grid, points = grid_arguments(start, stop, step)
    lines = run_vvp(image, [f"+model_params={parameter_file}"] + grid, log)
    return check_count(read_sweep(lines, str(log)), points, str(log))


def run_dual(image, parameter_file, start, stop, step, schedule, folder, total=TOTAL):
    log = folder / f"model_dual_{schedule}.log"
    grid, points = grid_arguments(start, stop, step)
    lines = run_vvp(image, [f"+model_params={parameter_file}"] + grid
                    + [f"+dual={schedule}", f"+total={total:.6e}"], log)
    return check_count(read_dual(lines, str(log)), points, str(log))


def read_sweep(lines, source="sweep"):
    """Rows (ambient, code, out) of the model sweep's result lines."""
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != "ambient":
            continue
        fields = dict(zip(words[0::2], words[1::2]))
        try:
            row = (float(fields["ambient"]), int(fields["code"]), float(fields["out"]))
        except (KeyError, ValueError):
            raise SimulationError(f"{source}:{number}: unreadable result line {line.strip()!r}")
        if not (math.isfinite(row[0]) and math.isfinite(row[2]) and 0 <= row[1] < CODES):
            raise SimulationError(f"{source}:{number}: value out of range in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise SimulationError(f"{source}: no result lines")
    return rows


def read_dual(lines, source="dual"):
    """Rows ((ambient, code, out) of phase A, the same of phase B) of the
    two-phase model sweep's result lines."""
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != "ambient_a":
            continue
        fields = dict(zip(words[0::2], words[1::2]))
        try:
            row = tuple((float(fields[f"ambient_{phase}"]), int(fields[f"code_{phase}"]),
                         float(fields[f"out_{phase}"])) for phase in "ab")
            float(fields["done_us"])
        except (KeyError, ValueError):
            raise SimulationError(f"{source}:{number}: unreadable result line {line.strip()!r}")
        for ambient, code, out in row:
            if not (math.isfinite(ambient) and math.isfinite(out) and 0 <= code < CODES):
                raise SimulationError(f"{source}:{number}: value out of range in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise SimulationError(f"{source}: no result lines")
    return rows


def sweep_figures(rows, v_ref=V_REF):
    """Worst |out - v_ref| in mV, and the codes from 0 to the highest code
    returned that the search never returned."""
    residual_mv = max(abs(out - v_ref) for _, _, out in rows) * 1000
    returned = {code for _, code, _ in rows}
    missing = [code for code in range(max(returned) + 1) if code not in returned]
    return residual_mv, missing


def dual_figures(rows, v_ref=V_REF):
    """The figures of sweep_figures for two-phase rows: the worst residual
    over both phases, and each phase's missing codes."""
    figures = [sweep_figures([row[phase] for row in rows], v_ref) for phase in (0, 1)]
    residual_mv = max(residual for residual, _ in figures)
    return residual_mv, {"A": figures[0][1], "B": figures[1][1]}


def logic_link(folder):
    """The logic image, linked into the run folder under the name that
    inline_deck puts in place of $ROOT/build/rtl/hoap_sar.vvp."""
    image = ROOT / "build/rtl/hoap_sar.vvp"
    if not image.exists():
        raise SimulationError("build/rtl/hoap_sar.vvp is missing (make rtl)")
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "hoap_sar.vvp"
    if not link.exists():
        link.symlink_to(image)
    return link.name


def dac_code(value, source):
    if value != round(value) or not 0 <= value < CODES:
        raise SimulationError(f"{source}: code {value} is not a DAC code")
    return int(round(value))


def channel_code(folder, ambient):
    link = logic_link(folder)
    deck = inline_deck(BENCHES / "channel.sp", {"iamb": f"{ambient:.6e}"}, link)
    report = run_ngspice("channel", deck, folder)
    values = printed_values(report, ("code", "t_done_us"), "channel")
    return dac_code(values["code"], "channel")


def channel_dual_codes(folder, pair):
    link = logic_link(folder)
    deck = inline_deck(BENCHES / "channel_dual.sp", {"pair": str(pair)}, link)
    report = run_ngspice("channel_dual", deck, folder)
    values = printed_values(report, ("code_a", "code_b", "t_done_us"), "channel_dual")
    return (dac_code(values["code_a"], "channel_dual"),
            dac_code(values["code_b"], "channel_dual"))


# =============================================================================
# Main
# =============================================================================

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=("code", "sweep", "params"))
    parser.add_argument("--pair", type=int, choices=sorted(PAIRS), default=1)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--stop", type=float, default=TOTAL)
    parser.add_argument("--step", type=float, default=10e-9)
    arguments = parser.parse_args(argv[1:])

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise SimulationError(f"{name} is not set; run under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    if arguments.mode == "code":
        ambient = float(os.environ.get("SIGNOFF_IAMB", "nan"))
        if not math.isfinite(ambient):
            raise SimulationError("SIGNOFF_IAMB is not set")

    # block simulations
    parameters = block_parameters(folder / "blocks")
    parameter_file = folder / "model.params"
    write_parameters(parameter_file, parameters, corner)
    print(f"r_f_kohm = {parameters['r_f'] / 1e3:.2f}")
    print(f"c_f_pf = {parameters['c_f'] * 1e12:.3f}")
    print(f"step_na = {(parameters['i_code_63'] - parameters['i_code_0']) / 63 * 1e9:.2f}")
    print(f"static_offset_mv = {parameters['static_offset'] * 1e3:.3f}")
    print(f"offset_mv = {parameters['v_offset'] * 1e3:.3f}")
    if arguments.mode == "params":
        return 0

    image = compile_model(folder)

    # transistors against the model at one ambient
    if arguments.mode == "code":
        transistors = channel_code(folder / "channel", ambient)
        rows = run_model(image, parameter_file, ambient, ambient, 1e-9, folder)
        model = rows[0][1]
        print(f"channel_code = {transistors}")
        print(f"model_code = {model}")
        print(f"code_error = {abs(model - transistors)}")

        # transistors against the model at one pair, two phases
        ambient_a, ambient_b, schedule = PAIRS[arguments.pair]
        transistors = channel_dual_codes(folder / "channel_dual", arguments.pair)
        rows = run_dual(image, parameter_file, ambient_a, ambient_a, 1e-9, schedule, folder,
                        total=ambient_a + ambient_b)
        model = (rows[0][0][1], rows[0][1][1])
        print(f"channel_code_a = {transistors[0]}")
        print(f"channel_code_b = {transistors[1]}")
        print(f"model_code_a = {model[0]}")
        print(f"model_code_b = {model[1]}")
        print(f"dual_code_error = {max(abs(m - t) for m, t in zip(model, transistors))}")
        return 0

    # ambient sweep, one phase
    rows = run_model(image, parameter_file, arguments.start, arguments.stop,
                     arguments.step, folder)
    residual_mv, missing = sweep_figures(rows)
    print(f"ambients = {len(rows)}")
    print(f"residual_mv = {residual_mv:.2f}")
    print(f"missing_codes = {len(missing)}")
    if missing:
        print("never returned: " + " ".join(str(code) for code in missing))

    # pairs (A, 3.5 uA - A) of the same grid, two phases
    residuals = []
    never = {}
    for schedule in SCHEDULES:
        rows = run_dual(image, parameter_file, arguments.start, arguments.stop,
                        arguments.step, schedule, folder)
        residual_mv, missing = dual_figures(rows)
        residuals.append(residual_mv)
        for phase, codes in missing.items():
            never[f"phase {phase}, {schedule}"] = codes
    print(f"dual_residual_mv = {max(residuals):.2f}")
    print(f"dual_missing_codes = {sum(len(codes) for codes in never.values())}")
    for where, codes in never.items():
        if codes:
            print(f"never returned in {where}: " + " ".join(str(code) for code in codes))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationError, OSError) as error:
        print(f"model_cal: {error}", file=sys.stderr)
        sys.exit(1)
