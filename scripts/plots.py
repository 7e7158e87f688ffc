#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plots.py   datasheet plots from the channel's simulation runs
# -----------------------------------------------------------------------------
"""Usage: plots.py [PLOT ...]

PLOT is one of zt, calibration, dual, noise, dnl, residual, layout, layout_idac
and layout_comparator, and every plot is made when none is named. The PNGs go to
doc/plots, and doc/plots/runs.txt records the run folder, the command and the
netlist behind each of them."""

import glob
import math
import os
import re
import shlex
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT        = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import dnl as dac_linearity  # noqa: E402

CONFIG      = "signoff/hoap.toml"
CORNERS     = ["tt_1v20_27c", "ss_1v08_0c", "ff_1v32_70c"]
TYPICAL     = "tt_1v20_27c"
RUNS        = "build/plots"
MISMATCH    = "build/mismatch/idac"
SWEEP       = "build/sweep/spec/model_sweep_full"
IMAGE       = "build/rtl/hoap_sar.vvp"
PLOT_DIR    = "doc/plots"
RUNS_FILE   = "doc/plots/runs.txt"

FIGURE_IN   = (6.4, 4.0)
DPI         = 100
LIMIT_BYTES = 200_000
COLOURS     = {"tt_1v20_27c": "tab:blue", "ss_1v08_0c": "tab:orange", "ff_1v32_70c": "tab:green"}

VREF_V      = 0.35
AMBIENT_A   = 2.35e-6
DUAL_PAIR   = 1
NOISE_MAX   = 0.5
DNL_MAX     = 0.5
RESIDUAL_MV = 100
AGREEMENT   = 1e-6


class PlotError(Exception):
    pass


def relative(path):
    return os.path.relpath(path, ROOT)


def corner_label(corner):
    match = re.fullmatch(r"([a-z]{2})_(\d)v(\d+)_(\d+)c", corner)
    if not match:
        return corner
    process, volts, decimals, celsius = match.groups()
    return f"{process}, {volts}.{decimals} V, {celsius} °C"


# =============================================================================
# Runs
# =============================================================================

def signoff_sim(bench, corner, out, at=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if at:
        command += ["--at", at]
    command += ["--out", out, "-j", "1"]
    text = shlex.join(command)
    print(f"plots: {text}", flush=True)

    # A row that misses its limit makes signoff exit 1 with a complete run, so
    # the run is judged by its folder and by the rerun below instead.
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode not in (0, 1):
        raise PlotError(f"{text} exited {result.returncode}")
    folders = glob.glob(os.path.join(ROOT, out, "spec", bench, corner + "*"))
    if len(folders) != 1 or not os.path.isfile(os.path.join(folders[0], "run.sp")):
        raise PlotError(f"{text} left no single run folder under {out}/spec/{bench}")
    return folders[0], text


def simulated(corner, folder, sim, rerun_record, out):
    return [("corner", corner), ("run", relative(folder)), ("command", sim),
            ("deck", rerun_record["deck"]), ("rerun", rerun_record["rerun"]), ("data", netlist_source(out))]


def netlist_source(out):
    folder = os.path.join(ROOT, out, "netlists")
    names = sorted(os.path.basename(path) for path in glob.glob(os.path.join(folder, "*.spice")))
    if not names:
        raise PlotError(f"{relative(folder)} holds no netlist")
    schematics = [name[:-len(".schematic.spice")] for name in names if name.endswith(".schematic.spice")]
    extracted = [name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice")]
    words = []
    if extracted:
        words.append("extracted " + ", ".join(extracted))
    if schematics:
        words.append("schematics of " + ", ".join(schematics))
    return "; ".join(words)


def printed_figures(log_path):
    figures = {}
    with open(log_path, errors="replace") as log:
        for line in log:
            match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def rerun(folder, out, lines, data_files):
    """Reruns run.sp of a signoff run folder as plot.sp, with lines added
    before .endc, and checks that every figure of the run comes out again."""
    with open(os.path.join(folder, "run.sp")) as deck:
        text = deck.read()
    ends = re.findall(r"^\.endc\b", text, flags=re.M | re.I)
    if len(ends) != 1:
        raise PlotError(f"{relative(folder)}/run.sp has {len(ends)} .endc lines, expected one")
    added = ["set wr_singlescale", "set wr_vecnames", *lines]
    text = re.sub(r"^\.endc\b", "\n".join(added) + "\n.endc", text, flags=re.M | re.I)
    with open(os.path.join(folder, "plot.sp"), "w") as deck:
        deck.write(text)

    for name in data_files:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)

    # signoff writes the kit's OSDI models into the start-up file of the run
    init_dir = os.path.relpath(os.path.join(ROOT, out, "spice"), folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=init_dir, PDK="ihp-sg13g2")
    command = f"SPICE_USERINIT_DIR={init_dir} PDK=ihp-sg13g2 ngspice -b plot.sp"
    print(f"plots: {command}   (in {relative(folder)})", flush=True)
    with open(os.path.join(folder, "plot.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    log_path = os.path.join(folder, "plot.log")
    if result.returncode != 0:
        raise PlotError(f"ngspice exited {result.returncode}; see {relative(log_path)}")

    # ngspice exits 0 after a missing vector, so its log is read for errors
    with open(log_path, errors="replace") as log:
        errors = [line.strip() for line in log if line.lower().startswith("error")]
    if errors:
        raise PlotError(f"{relative(log_path)}: {errors[0]}")
    for name in data_files:
        if not os.path.isfile(os.path.join(folder, name)):
            raise PlotError(f"the rerun wrote no {name}; see {relative(log_path)}")

    before = printed_figures(os.path.join(folder, "run.log"))
    after = printed_figures(log_path)
    if not before:
        raise PlotError(f"{relative(folder)}/run.log holds no figure to compare with")
    for name, value in before.items():
        again = after.get(name)
        if again is None or abs(again - value) > AGREEMENT * max(abs(value), 1e-30):
            raise PlotError(f"the rerun in {relative(folder)} gives {name} = {again}, the run {value}")
    print(f"plots: rerun repeats the run's {len(before)} figures", flush=True)
    deck = "run.sp with " + "; ".join(lines) + " added before .endc"
    return {"deck": deck, "rerun": command + " in the run folder"}, before


def read_wrdata(path):
    with open(path) as data:
        names = data.readline().split()
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    if values.shape[0] < 2 or values.shape[1] != len(names):
        raise PlotError(f"{relative(path)} holds {values.shape[0]} rows of {values.shape[1]} columns "
                        f"under {len(names)} names")
    return {name: values[:, column] for column, name in enumerate(names)}


def limit_band(axes, limit, label):
    for level in (limit, -limit):
        axes.axhline(level, color="tab:red", linestyle="--", linewidth=1)
    axes.plot([], [], color="tab:red", linestyle="--", linewidth=1, label=label)


def save(figure, name):
    path = os.path.join(ROOT, PLOT_DIR, name)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > LIMIT_BYTES:
        raise PlotError(f"{relative(path)} is {size} bytes, over {LIMIT_BYTES}")
    print(f"plots: wrote {relative(path)}, {size} bytes", flush=True)
    return size


# =============================================================================
# Transimpedance against frequency
# =============================================================================

def plot_zt():
    figure, axes = plt.subplots(figsize=FIGURE_IN)
    records = []
    for corner in CORNERS:
        out = f"{RUNS}/tia_ac_{corner}"
        folder, sim = signoff_sim("tia_ac", corner, out)
        rerun_record, figures = rerun(folder, out, ["wrdata zt.txt vm(out)"], ["zt.txt"])
        data = read_wrdata(os.path.join(folder, "zt.txt"))
        frequency, zt_kohm = data["frequency"], data["vm(out)"] / 1e3
        axes.semilogx(frequency, zt_kohm, color=COLOURS[corner],
                      label=f"{corner_label(corner)}, −3 dB at {figures['bw_khz']:.1f} kHz")
        records.append(simulated(corner, folder, sim, rerun_record, out))

    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(r"$|Z_\mathrm{T}|$ (kΩ)")
    axes.set_xlim(10, 1e6)
    axes.set_ylim(0, 650)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    size = save(figure, "zt_frequency.png")
    return size, records, ["tia_ac bench, AC analysis at code 0 with the 10 pF photodiode"]


# =============================================================================
# Calibration transient
# =============================================================================

def channel_waveforms(bench, out, at, extra, data_name):
    """A channel bench at tt rerun with its waveforms written out, and the
    code read from them as the bench reads it, against half the done level."""
    if not os.path.isfile(os.path.join(ROOT, IMAGE)):
        raise PlotError(f"the logic's image {IMAGE} is missing; run make rtl first")
    folder, sim = signoff_sim(bench, TYPICAL, out, at=at)
    bits = ["v(c5)", "v(c4)", "v(c3)", "v(c2)", "v(c1)", "v(c0)"]
    saved = ["v(out)", "v(done)", *extra, *bits]
    rerun_record, figures = rerun(folder, out, [f"wrdata {data_name} " + " ".join(saved)], [data_name])
    data = read_wrdata(os.path.join(folder, data_name))
    level = data["v(done)"].max() / 2
    code = sum((data[bit] > level).astype(int) << (5 - index) for index, bit in enumerate(bits))
    record = simulated(TYPICAL, folder, sim, rerun_record, out)
    return folder, record, figures, data, level, code


def plot_calibration():
    folder, record, figures, data, level, code = channel_waveforms(
        "channel", f"{RUNS}/channel_tt", f"iamb={AMBIENT_A}", [], "calibration.txt")
    time_us = data["time"] * 1e6
    if len(np.unique(code)) < 3 or data["v(done)"][-1] < level:
        raise PlotError(f"the code did not move or done did not rise in {relative(folder)}; "
                        "the logic did not run under d_cosim")
    if code[-1] != round(figures["code"]):
        raise PlotError(f"the waveform ends at code {code[-1]}, the bench printed {figures['code']:g}")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8),
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(time_us, data["v(out)"], color="tab:blue", label="out")
    upper.axhline(VREF_V, color="black", linestyle="--", linewidth=1, label="vref, 0.35 V")
    upper.set_ylabel("Voltage (V)")
    upper.set_ylim(-0.2, 1.25)
    upper.grid(True, alpha=0.3)
    upper.legend(loc="upper right")

    lower.step(time_us, code, where="post", color="tab:purple", label=f"code (c5..c0), final {code[-1]}")
    lower.set_ylabel("Code")
    lower.set_ylim(-2, 66)
    lower.set_yticks([0, 16, 32, 48, 63])
    lower.grid(True, alpha=0.3)
    done_axes = lower.twinx()
    done_axes.plot(time_us, data["v(done)"], color="tab:red", linewidth=1, label="done")
    done_axes.set_ylabel("done (V)")
    done_axes.set_ylim(-0.05, 1.35)
    lines = lower.get_legend_handles_labels()
    more = done_axes.get_legend_handles_labels()
    lower.legend(lines[0] + more[0], lines[1] + more[1], loc="upper left")
    lower.set_xlabel("Time (µs)")
    lower.set_xlim(0, time_us[-1])
    figure.tight_layout()
    size = save(figure, "calibration.png")

    notes = [f"channel bench with 2.35 uA of ambient, final code {code[-1]}, "
             f"done at {figures['t_done_us']:.1f} us, then a 0.5 uA pulse from 950 us"]
    return size, [record], notes


# =============================================================================
# Two-phase calibration and phase edges
# =============================================================================

def plot_dual():
    folder, record, figures, data, level, code = channel_waveforms(
        "channel_dual", f"{RUNS}/channel_dual_tt", f"pair={DUAL_PAIR}", ["v(phase)"], "dual.txt")
    time_us = data["time"] * 1e6
    phase_b = data["v(phase)"] > level
    if data["v(done)"][-1] < level or not phase_b.any():
        raise PlotError(f"done did not rise or phase never switched in {relative(folder)}")
    done_at = time_us[np.argmax(data["v(done)"] > level)]
    final = {"A": figures["code_a"], "B": figures["code_b"]}

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8),
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(time_us, data["v(out)"], color="tab:blue", linewidth=1, label="out")
    upper.axhline(VREF_V, color="black", linestyle="--", linewidth=1, label="vref, 0.35 V")
    upper.axvline(done_at, color="tab:red", linewidth=1, label=f"done, {done_at:.0f} µs")
    upper.set_ylabel("Voltage (V)")
    upper.set_ylim(-0.2, 1.25)
    upper.grid(True, alpha=0.3)
    upper.legend(loc="upper right", fontsize="small")

    lower.step(time_us, code, where="post", color="tab:purple", linewidth=1,
               label=f"code, final A {final['A']:.0f} and B {final['B']:.0f}")
    lower.fill_between(time_us, -2, 66, where=phase_b, step="post", color="tab:orange", alpha=0.15,
                       linewidth=0, label="phase B (input)")
    lower.set_ylabel("Code")
    lower.set_ylim(-2, 66)
    lower.set_yticks([0, 16, 32, 48, 63])
    lower.grid(True, alpha=0.3)
    lower.legend(loc="upper right", fontsize="small")
    lower.set_xlabel("Time (µs)")
    lower.set_xlim(0, time_us[-1])
    figure.tight_layout()
    size = save(figure, "dual_calibration.png")

    notes = [f"two-phase channel bench, pair {DUAL_PAIR}: 0.4 uA in phase A and 3.3 uA in phase B, "
             f"interleaved, final codes {final['A']:.0f} and {final['B']:.0f}, done at "
             f"{figures['t_done_us']:.1f} us, then four phase edges and a 0.5 uA pulse in each phase"]
    return size, [record], notes


# =============================================================================
# Input-referred noise
# =============================================================================

def plot_noise():
    figure, axes = plt.subplots(figsize=FIGURE_IN)
    sweep = "noise v(out) Iac dec 20 10 100k"
    records = []
    for corner in CORNERS:
        out = f"{RUNS}/tia_noise_{corner}"
        folder, sim = signoff_sim("tia_noise", corner, out)

        # The swept analysis leaves its integrated plot current, so the
        # spectrum plot is selected before it is written.
        lines = [sweep, "setplot previous", "wrdata noise.txt inoise_spectrum"]
        rerun_record, figures = rerun(folder, out, lines, ["noise.txt"])
        data = read_wrdata(os.path.join(folder, "noise.txt"))
        frequency, noise = data["frequency"], data["inoise_spectrum"] * 1e12
        at_1k = float(np.exp(np.interp(math.log(1e3), np.log(frequency), np.log(noise))))
        if abs(at_1k / figures["in_pa_rthz"] - 1) > 1e-3:
            raise PlotError(f"the sweep gives {at_1k:.4g} pA/rtHz at 1 kHz, the bench {figures['in_pa_rthz']:.4g}")
        axes.loglog(frequency, noise, color=COLOURS[corner],
                    label=f"{corner_label(corner)}, {at_1k:.3f} pA/√Hz at 1 kHz")
        records.append(simulated(corner, folder, sim, rerun_record, out))

    axes.plot([1e3], [NOISE_MAX], marker="v", markersize=9, color="tab:red", linestyle="none",
              label="limit at 1 kHz, 0.5 pA/√Hz")
    axes.axvline(1e3, color="tab:red", linestyle=":", linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input current noise (pA/√Hz)")
    axes.set_xlim(10, 100e3)
    axes.set_ylim(0.2, 4)
    axes.set_yticks([0.2, 0.3, 0.5, 1, 2, 3])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    size = save(figure, "noise.png")
    notes = ["an estimate from .noise, photodiode dark, DAC at code 0 with the half step on"]
    return size, records, notes


# =============================================================================
# DAC differential nonlinearity
# =============================================================================

def mismatch_figures():
    path = os.path.join(ROOT, MISMATCH, "spec", "values.csv")
    figures = {}
    with open(path) as table:
        for line in table:
            words = line.strip().split(",")
            match = re.fullmatch(r".* sample (\d+)", words[1]) if len(words) == 5 else None
            if words[0] in ("dac_dnl", "idac_dnl") and match:
                figures[int(match.group(1))] = float(words[2])
    return figures


def plot_dnl():
    pattern = os.path.join(ROOT, MISMATCH, "spec", "dac_dnl", "*_sample_*")
    folders = sorted(glob.glob(pattern), key=lambda path: int(path.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"no mismatch runs under {MISMATCH}/spec/dac_dnl; run make mismatch first")

    printed = mismatch_figures()
    curves = []
    for folder in folders:
        sample = int(folder.rsplit("_", 1)[1])
        currents, _ = dac_linearity.read_sweep(os.path.join(folder, "idac_codes.txt"))
        lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
        steps = np.diff(currents) / lsb - 1
        if sample not in printed or abs(np.abs(steps).max() - printed[sample]) > 1e-4:
            raise PlotError(f"sample {sample}: worst DNL {np.abs(steps).max():.4f} LSB against "
                            f"{printed.get(sample)} in {MISMATCH}/spec/values.csv")
        curves.append(steps)
    curves = np.array(curves)
    codes = np.arange(1, curves.shape[1] + 1)
    corner = os.path.basename(folders[0]).rsplit("_sample_", 1)[0]

    figure, axes = plt.subplots(figsize=FIGURE_IN)
    for steps in curves:
        axes.plot(codes, steps, color="0.6", linewidth=0.3, alpha=0.5)
    axes.plot(codes, curves.max(axis=0), color="tab:blue", linewidth=1.5,
              label=f"worst envelope of {len(curves)} samples")
    axes.plot(codes, curves.min(axis=0), color="tab:blue", linewidth=1.5)
    axes.plot([], [], color="0.6", linewidth=0.8, label="each sample")
    limit_band(axes, DNL_MAX, "limit, ±0.5 LSB")
    axes.set_xlabel("Code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_xlim(0, 64)
    axes.set_xticks(range(0, 65, 8))
    axes.set_ylim(-0.6, 0.6)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, 0.88), ncol=3, fontsize="small")
    figure.tight_layout()
    size = save(figure, "dnl.png")

    worst = np.abs(curves).max()
    notes = [f"{len(curves)} mismatch samples of the dac_dnl bench at {corner}, end-point LSB as in "
             f"scripts/dnl.py, worst |DNL| {worst:.4f} LSB"]
    netlist = os.path.join(MISMATCH, "netlists", "hoap_idac.spice")
    if not os.path.isfile(os.path.join(ROOT, netlist)):
        raise PlotError(f"{netlist} is missing, so the DAC's netlist is not known")
    with open(os.path.join(ROOT, netlist)) as stream:
        if "extracted by Magic" not in stream.readline():
            raise PlotError(f"{netlist} is not the extracted DAC")
    record = [("corner", corner),
              ("runs", f"{MISMATCH}/spec/dac_dnl/{corner}_sample_N, N = 1 to {len(curves)}"),
              ("command", f"make mismatch, which runs signoff sim signoff/idac.toml dac_dnl "
                          f"--samples 300 --out {MISMATCH}"),
              ("read", "idac_codes.txt of each run"),
              ("data", f"extracted hoap_idac ({netlist})")]
    return size, [record], notes


# =============================================================================
# Model residual after calibration
# =============================================================================

def read_sweep_log(path):
    rows = []
    with open(path) as log:
        for number, line in enumerate(log, 1):
            words = line.split()
            if not words or words[0] != "ambient":
                continue
            if len(words) % 2:
                raise PlotError(f"{relative(path)}:{number}: expected key-value pairs, got {line.strip()!r}")
            fields = dict(zip(words[0::2], words[1::2]))
            try:
                row = (float(fields["ambient"]), int(fields["code"]), float(fields["out"]))
            except (KeyError, ValueError) as error:
                raise PlotError(f"{relative(path)}:{number}: {error!r} in {line.strip()!r}") from None
            if not (math.isfinite(row[0]) and math.isfinite(row[2])):
                raise PlotError(f"{relative(path)}:{number}: value not finite in {line.strip()!r}")
            rows.append(row)
    if not rows:
        raise PlotError(f"{relative(path)} holds no result line starting with 'ambient'")
    return sorted(rows)


def plot_residual():
    folder = os.path.join(ROOT, SWEEP)
    if not os.path.isdir(folder):
        raise PlotError(f"no model sweep at {SWEEP}; run make sweep first")

    figure, axes = plt.subplots(figsize=FIGURE_IN)
    records = []
    worst = 0.0
    for corner in CORNERS:
        path = os.path.join(folder, corner, "model_sweep.log")
        if not os.path.isfile(path):
            raise PlotError(f"the model sweep has no {relative(path)}; run make sweep first")
        rows = read_sweep_log(path)
        ambient_ua = np.array([row[0] for row in rows]) * 1e6
        residual_mv = (np.array([row[2] for row in rows]) - VREF_V) * 1e3
        worst = max(worst, np.abs(residual_mv).max())
        axes.plot(ambient_ua, residual_mv, color=COLOURS[corner], linewidth=1, label=corner_label(corner))
        records.append([("corner", corner), ("run", relative(os.path.dirname(path))), ("command", "make sweep"),
                        ("read", "result lines of model_sweep.log"), ("data", "the real-number model")])

    limit_band(axes, RESIDUAL_MV, "limit, ±100 mV")
    axes.set_xlabel("Ambient current (µA)")
    axes.set_ylabel("out − 0.35 V (mV)")
    axes.set_xlim(0, 3.5)
    axes.set_ylim(-1.3 * RESIDUAL_MV, 1.3 * RESIDUAL_MV)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize="small")
    figure.tight_layout()
    size = save(figure, "model_residual.png")
    notes = [f"calibrated output of the model against ambient, worst |out - 0.35 V| {worst:.1f} mV"]
    return size, records, notes


# =============================================================================
# Drawn blocks
# =============================================================================

def layout_plot(cell, image_name, width):
    layout = f"build/layout/{cell}.gds"

    def plot():
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        image = os.path.join(PLOT_DIR, image_name)
        command = [python, "scripts/layout_png.py", layout, image, str(width)]
        text = shlex.join(command)
        print(f"plots: {text}", flush=True)
        result = subprocess.run(command, cwd=ROOT)
        if result.returncode != 0:
            raise PlotError(f"{text} exited {result.returncode}")
        size = os.path.getsize(os.path.join(ROOT, image))
        record = [("layout", layout), ("command", "make layout"), ("render", text), ("data", f"the drawn GDS of {cell}")]
        return size, [record], [f"{cell} rendered with the kit's KLayout layer properties"]

    return plot


# =============================================================================
# Record of runs
# =============================================================================

PLOTS = {
    "zt":                ("zt_frequency.png",       plot_zt),
    "calibration":       ("calibration.png",        plot_calibration),
    "dual":              ("dual_calibration.png",   plot_dual),
    "noise":             ("noise.png",              plot_noise),
    "dnl":               ("dnl.png",                plot_dnl),
    "residual":          ("model_residual.png",     plot_residual),
    "layout":            ("layout.png",             layout_plot("hoap_core", "layout.png", 900)),
    "layout_idac":       ("layout_idac.png",        layout_plot("hoap_idac", "layout_idac.png", 600)),
    "layout_comparator": ("layout_comparator.png",  layout_plot("hoap_comparator", "layout_comparator.png", 360)),
}

HEADER = """\
# Generated by scripts/plots.py. Each block names a PNG in doc/plots and what it
# shows, then for each corner the run folder, the command that made the run, the
# hand rerun that wrote the plotted data and the netlists that were simulated.
"""


def read_blocks():
    path = os.path.join(ROOT, RUNS_FILE)
    blocks = {}
    if os.path.isfile(path):
        with open(path) as record:
            text = record.read()
        for block in re.split(r"\n\s*\n", text):
            lines = [line for line in block.splitlines() if not line.startswith("#")]
            if lines:
                blocks[lines[0].strip()] = "\n".join(lines)
    return blocks


def format_block(image, notes, records):
    lines = [image]
    lines += [f"  shows    {note}" for note in notes]
    for record in records:
        (key, value), *rest = record
        lines.append(f"  {key:<8} {value}")
        lines += [f"    {key:<8} {value}" for key, value in rest]
    return "\n".join(lines)


def write_blocks(blocks):
    order = [image for image, _ in PLOTS.values()]
    kept = [blocks[image] for image in order
            if image in blocks and os.path.isfile(os.path.join(ROOT, PLOT_DIR, image))]
    with open(os.path.join(ROOT, RUNS_FILE), "w") as record:
        record.write(HEADER + "\n" + "\n\n".join(kept) + "\n")


# =============================================================================
# Main
# =============================================================================

def main(argv):
    names = argv[1:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        sys.exit(f"plots: no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")
    os.makedirs(os.path.join(ROOT, PLOT_DIR), exist_ok=True)

    # Every plot asked for is tried, and any that could not be made fails the
    # whole run after the others are written.
    failed = []
    for name in names:
        image, make = PLOTS[name]
        print(f"plots: {image}", flush=True)
        try:
            size, records, notes = make()
        except (PlotError, OSError, ValueError, KeyError) as error:
            print(f"plots: {image} NOT MADE: {error}", file=sys.stderr, flush=True)
            failed.append(image)
            continue
        blocks = read_blocks()
        blocks[image] = format_block(image, notes, records)
        write_blocks(blocks)
        print(f"plots: {image} made, {size} bytes, recorded in {RUNS_FILE}", flush=True)

    # blocks of PNGs that are gone are dropped
    write_blocks(read_blocks())
    if failed:
        sys.exit(f"plots: not made: {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv)
