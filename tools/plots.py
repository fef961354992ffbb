#!/usr/bin/env python3
"""Draws the datasheet plots in doc/plots/ from the waveforms of the plots runs (make plots)."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CONFIG = "tools/plots.toml"
RUNS = os.path.join(ROOT, "build/signoff")
OUT = os.path.join(ROOT, "doc/plots")
NETLISTS = "ldo_core, ldo_pass, ldo_divider and ldo_cout each as its extracted layout (capacitance only)"

SIZE = (6.4, 4.0)
DPI = 100
LOADS = ("100u", "1m", "5m")
LOAD_LABELS = {"100u": "0.1 mA", "1m": "1 mA", "5m": "5 mA"}


class PlotError(Exception):
    pass


# RUNS

def command(bench, corners, extra=""):
    return f"signoff sim {CONFIG} {bench} --corner {','.join(corners)}{extra}"


def run_folder(bench, point):
    path = os.path.join(RUNS, f"plots.sim.{bench}", "spec", bench, point)
    if not os.path.isdir(path):
        raise PlotError(f"{path} is missing; run make plots")
    return path


def check_extracted(bench):
    # The captions say that the core is extracted, so a run on its schematic must not pass for one.
    path = os.path.join(RUNS, f"plots.sim.{bench}", "netlists", "ldo_core.spice")
    try:
        with open(path) as handle:
            first = handle.readline()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if "extracted" not in first:
        raise PlotError(f"{path} is not the extracted ldo_core")


def waveform(bench, point, filename, *names):
    return measure.load(run_folder(bench, point), filename, *names)


def transient(bench, point, filename, *names):
    columns = waveform(bench, point, filename, "time", *names)
    measure.rising(filename, columns[0])
    return columns


# FIGURES

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True)
    return figure, axes


def labelled(axes, title, xlabel, ylabel):
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)


def save(figure, name, run):
    figure.text(0.01, 0.01, f"{run}, extracted ldo_core", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = os.path.join(OUT, name)
    # No Software entry, so the files change only when the curves do.
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def caption(name, subject, run):
    return f"- {name}: {subject} Run: `{run}`, with {NETLISTS}."


# PLOTS

def loadstep():
    bench, corners = "plot_loadstep", ("tt", "ss_cold", "ff_hot")
    check_extracted(bench)
    figure, axes = new_figure()
    for corner in corners:
        time, vout = transient(bench, corner, "loadstep.txt", "v(vout)")
        axes.plot(time * 1e6, vout, label=corner, linewidth=1)
    labelled(axes, "VOUT, load step 0.1 to 5 mA at 2 us and back at 7 us, 100 ns edges", "time (us)", "VOUT (V)")
    run = command(bench, corners)
    save(figure, "loadstep.png", run)
    return caption("loadstep.png", "VOUT during the 0.1 to 5 mA load step and back (100 ns edges) at tt, "
                   "ss_cold and ff_hot, each at its own supply and temperature.", run)


def loop():
    bench, extra = "plot_loop", " --at iload=100u,1m,5m"
    check_extracted(bench)
    figure, (gain_axes, phase_axes) = new_figure(rows=2)
    for load in LOADS:
        directory = run_folder(bench, f"tt_iload_{load}")
        frequency, gain = measure.tian_loop_gain(measure.injection_run(directory, "stability_voltage.txt"),
                                                 measure.injection_run(directory, "stability_current.txt"))
        margin, _ = measure.margins(frequency, gain)
        label = f"{LOAD_LABELS[load]}, PM {margin:.0f} deg"
        gain_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label, linewidth=1)
        phase_axes.semilogx(frequency, measure.loop_phase(gain), linewidth=1)
    gain_axes.axhline(0, color="0.5", linewidth=0.8, linestyle="--")
    phase_axes.axhline(-180, color="0.5", linewidth=0.8, linestyle="--")
    gain_axes.set_title("Loop gain broken at the divider tap (Tian), tt, 1.8 V, 27 C", fontsize=9)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3)
    gain_axes.legend(fontsize=7)
    run = command(bench, ("tt",), extra)
    save(figure, "loop.png", run)
    return caption("loop.png", "Loop gain and phase at the divider tap by Tian's method, 0.1, 1 and 5 mA, tt, "
                   "with the phase margin of each load in the legend.", run)


def psrr():
    bench = "plot_psrr"
    check_extracted(bench)
    frequency, vin, vout = waveform(bench, "tt", "psrr_sweep.txt", "frequency", "v(vin)", "v(vout)")
    if np.any(vin == 0):
        raise PlotError("psrr_sweep.txt: no supply signal")
    figure, axes = new_figure()
    axes.semilogx(np.real(frequency), -20 * np.log10(np.abs(vout / vin)), linewidth=1)
    axes.set_title("PSRR, 5 mA load, tt, 1.8 V, 27 C", fontsize=9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(alpha=0.3, which="both")
    run = command(bench, ("tt",))
    save(figure, "psrr.png", run)
    return caption("psrr.png", "PSRR from VIN to VOUT, 100 Hz to 10 MHz, 5 mA load, tt.", run)


def dropout():
    bench, corners = "plot_dropout", ("tt", "ss_cold")
    check_extracted(bench)
    figure, axes = new_figure()
    for corner in corners:
        sweep, vin, vout = waveform(bench, corner, "dropout.txt", "v-sweep", "v(vin)", "v(vout)")
        label = f"{corner}, dropout {measure.dropout_mv(sweep, vin, vout):.0f} mV"
        axes.plot(vin, vout, label=label, linewidth=1)
    labelled(axes, "VOUT against VIN, 5 mA load", "VIN (V)", "VOUT (V)")
    run = command(bench, corners)
    save(figure, "dropout.png", run)
    return caption("dropout.png", "VOUT against VIN as the supply is swept down from 1.8 to 1.2 V at 5 mA, "
                   "tt (27 C) and ss_cold (-40 C), with the dropout (VOUT 2% low) in the legend.", run)


def supply_waveform(bench, filename, title, name, subject, stop=None):
    check_extracted(bench)
    time, source, vout = transient(bench, "tt", filename, "v(src)", "v(vout)")
    figure, axes = new_figure()
    axes.plot(time * 1e6, source, label="VIN (source)", linewidth=1)
    axes.plot(time * 1e6, vout, label="VOUT", linewidth=1)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    if stop is not None:
        axes.set_xlim(0, stop * 1e6)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    run = command(bench, ("tt",))
    save(figure, name, run)
    return caption(name, subject, run)


def brownout():
    return supply_waveform("plot_brownout", "brownout.txt",
                           "Brown-out, supply dips from 1.8 to 1.25 V and to 1.0 V, 5 mA load, tt", "brownout.png",
                           "VIN and VOUT as the supply dips from 1.8 to 1.25 V for 10 us and comes back, then to "
                           "1.0 V for 10 us, which re-arms the soft-start, 5 mA load, tt.")


def powerup():
    benches = (("plot_powerup", "powerup.txt", "10 us"), ("plot_powerup_fast", "powerup_fast.txt", "1 us"))
    figure, axes = new_figure()
    for bench, filename, ramp in benches:
        check_extracted(bench)
        time, source, vout = transient(bench, "tt", filename, "v(src)", "v(vout)")
        axes.plot(time * 1e6, source, label=f"VIN, {ramp} ramp", linewidth=1, linestyle="--")
        axes.plot(time * 1e6, vout, label=f"VOUT, {ramp} ramp", linewidth=1)
    axes.set_xlim(0, 30)
    labelled(axes, "Power-up, supply ramps of 1 and 10 us to 1.8 V, 1.2 kOhm load, tt (first 30 us of 60 us)",
             "time (us)", "voltage (V)")
    run = " and ".join(command(bench, ("tt",)) for bench, _, _ in benches)
    save(figure, "powerup.png", run)
    return caption("powerup.png", "VIN and VOUT as the supply ramps from 0 to 1.8 V in 1 us and in 10 us, "
                   "1.2 kOhm load, tt, over the first 30 us of the 60 us runs.", run)


def model():
    bench, corner = "model", "tt"
    check_extracted(bench)
    figure, axes = new_figure()
    time, vout = transient(bench, corner, "loadstep.txt", "v(vout)")
    axes.plot(time * 1e6, vout, label="transistors", linewidth=1)
    time, vout = transient(bench, corner, "model_step.txt", "vout")
    axes.plot(time * 1e6, vout, label="model", linewidth=1, linestyle="--")
    labelled(axes, "VOUT, model and transistors, load step 0.1 to 5 mA and back, tt", "time (us)", "VOUT (V)")
    run = command(bench, (corner,))
    save(figure, "model.png", run)
    return caption("model.png", "VOUT of the real-number model (parameters from the same run's block simulations) "
                   "and of the transistors, through the same load step at tt.", run)


def main():
    os.makedirs(OUT, exist_ok=True)
    lines = ["# Datasheet plots", "",
             "Made by make plots from fresh runs of the configuration tools/plots.toml.", ""]
    try:
        for draw in (loadstep, loop, psrr, dropout, brownout, powerup, model):
            lines.append(draw())
    except (PlotError, measure.MeasureError) as error:
        sys.exit(f"plots: {error}")
    with open(os.path.join(OUT, "captions.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"plots: wrote {len(lines) - 4} plots and captions.md in {OUT}")


if __name__ == "__main__":
    main()
