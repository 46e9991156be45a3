"""Generates the datasheet's plots in doc/ from the benches' runs (run from the project root)."""
import argparse
import csv
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from timvra import tail_bench  # noqa: E402

WORK = "build/datasheet"
CONVERTER_VALUES = os.environ.get("TIMVRA_VALUES", "build/signoff/timvra/spec/values.csv")
# the model run at tt, by default the one of the last signoff run
MODEL_RUN = os.environ.get("TIMVRA_MODEL_RUN", "build/signoff/timvra/spec/model/tt")
LIMIT = 150_000
DPI = 100


def fail(message):
    sys.exit(f"plots: {message}")


def run(command, **kwargs):
    print("+", " ".join(command), flush=True)
    result = subprocess.run(command, **kwargs)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}")


def save(figure, name):
    path = f"doc/{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > LIMIT:
        fail(f"{path} is {size} bytes, over {LIMIT // 1000} kB")
    print(f"wrote {path} ({size} bytes)")


def bench_deck(config, bench, corner, folder, extra=()):
    """Runs a bench at one corner through signoff and returns its run folders by name."""
    out = os.path.join(WORK, folder)
    run(["signoff", "sim", "-j", "2", config, bench, "--corner", corner, "--out", out, *extra])
    runs = os.path.join(out, "spec", bench)
    found = sorted(os.listdir(runs)) if os.path.isdir(runs) else []
    if not found:
        fail(f"signoff sim left no run of {bench} in {runs}")
    return {name: os.path.join(runs, name) for name in found}


def ngspice(folder, deck_text, name, startup=None):
    """Runs a deck in a run folder, with the start-up file that signoff wrote for that run where one is
    given (it turns off the model check that the kit's hvt devices fail at ss and 105 C)."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    log = os.path.join(folder, f"{name}.log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=startup) if startup else None
    with open(log, "w") as handle:
        run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=1800,
            env=environment)
    text = open(log).read()
    if re.search(r"^\s*Error", text, re.M) or "simulation(s) aborted" in text:
        fail(f"ngspice reported an error, see {log}")
    return text


def printed(text, name, log):
    match = re.search(rf"^{name} = (\S+)", text, re.M)
    if not match:
        fail(f"{log} prints no {name}")
    return float(match.group(1))


def columns(path, count):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    rows = []
    for line in open(path):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            fail(f"{path}: unreadable row {line.strip()!r}")
        if len(values) != count:
            fail(f"{path}: a row of {len(values)} columns, {count} expected")
        rows.append(values)
    if not rows:
        fail(f"{path} holds no data")
    return np.array(rows).T


# OTA gain and phase, and the OTA's supply current at its operating point
def ota_runs():
    runs = bench_deck("signoff/ota.toml", "ota_gain", "tt", "ota_gain")
    results = {}
    for speed in (1, 0):
        folder = runs.get(f"tt_speed_{speed}")
        if folder is None:
            fail(f"no ota_gain run at tt, speed {speed}")
        text = open(os.path.join(folder, "run.sp")).read()
        supply = re.search(r"^\.param vdd=(\S+)", text, re.M)
        if not supply:
            fail(f"{folder}/run.sp sets no vdd")

        # the bench's single-point AC becomes a sweep, and its operating point prints the supply current
        if "ac lin 1 1 1" not in text or "\nop\n" not in text:
            fail(f"{folder}/run.sp is not the ota_gain deck this script expects")
        text = text.replace("\nsave ", "\nsave vsupply#branch ", 1)
        text = text.replace("\nop\n", "\nop\nlet supply_ua = -1e6*vsupply#branch\necho \"supply_ua = $&supply_ua\"\n", 1)
        text = text.replace("ac lin 1 1 1", "ac dec 20 10 10g\nlet gain = (v(outp) - v(outn))/(v(inp) - v(inn))\n"
                            "let mag = db(gain)\nlet phase = 180/pi*cph(gain)\nset wr_singlescale\n"
                            "wrdata bode.txt mag phase", 1)
        log = ngspice(folder, text, "bode")
        frequency, magnitude, phase = columns(os.path.join(folder, "bode.txt"), 3)
        results[speed] = dict(frequency=frequency, magnitude=magnitude, phase=phase,
                              supply_ua=printed(log, "supply_ua", folder), vdd=float(supply.group(1)))
    return results


def plot_bode(results):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 6), sharex=True)
    for speed, style in ((1, "-"), (0, "--")):
        result = results[speed]
        label = "fast mode, 20 uA into ib" if speed else "slow mode, 5 uA into ib"
        top.semilogx(result["frequency"], result["magnitude"], style, color="tab:blue" if speed else "tab:green",
                     label=label)
        bottom.semilogx(result["frequency"], result["phase"], style, color="tab:blue" if speed else "tab:green")
        crossing = np.where(result["magnitude"] < 0)[0]
        if crossing.size:
            index = crossing[0]
            top.plot(result["frequency"][index], 0, "o", color="black", markersize=3)
            bottom.annotate(f"{'fast' if speed else 'slow'} mode: 0 dB at {result['frequency'][index] / 1e6:.0f} MHz, "
                            f"{result['phase'][index]:.0f} deg",
                            (result["frequency"][index], result["phase"][index]), fontsize=8,
                            xytext=(-200, 12) if speed else (-185, -16), textcoords="offset points")
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("differential gain (dB)")
    top.legend(fontsize=8)
    top.grid(True, which="both", linewidth=0.3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    top.set_title("OTA open loop at tt, extracted layout, MDAC hold-phase loads\n"
                  "ota_gain deck of signoff sim signoff/ota.toml --corner tt, swept in AC", fontsize=9)
    figure.tight_layout()
    save(figure, "ota_bode")


# The settle deck's fast-mode run at one corner, for the plots that rerun it with waveforms saved
SETTLE_TRAN = ".tran 0.5n {c3+ta+610n}"


def settle_run(corner, out):
    runs = bench_deck("signoff/timvra.toml", "mdac_settle", corner, out, ["--at", "speed=1"])
    fast = [path for name, path in runs.items() if name in (corner, f"{corner}_speed_1", f"{corner}_speed_1.0")]
    if len(fast) != 1:
        fail(f"no single fast-mode mdac_settle run at {corner} among {sorted(runs)}")
    folder = fast[0]
    text = open(os.path.join(folder, "run.sp")).read()
    if SETTLE_TRAN not in text:
        fail(f"{folder}/run.sp is not the mdac_settle deck this script expects")
    # the bench's measurements fail inside a control block, and the plots need only the waveforms
    return folder, "\n".join(line for line in text.splitlines() if not line.startswith(".meas"))


# MDAC settling in one amplify phase
def plot_settling():
    folder, text = settle_run("tt", "mdac_settle")
    text = text.replace(SETTLE_TRAN, SETTLE_TRAN + "\n.csparam c1={c1} c2={c2} c3={c3} ta={ta} "
                        "hold={hold}\n.control\nrun\nset wr_singlescale\nwrdata settle.txt v(outp) v(outn)\n"
                        "echo \"c1 = $&c1\"\necho \"c2 = $&c2\"\necho \"c3 = $&c3\"\necho \"ta = $&ta\"\n"
                        "echo \"hold = $&hold\"\n.endc", 1)
    log = ngspice(folder, text, "settle")
    time, outp, outn = columns(os.path.join(folder, "settle.txt"), 3)
    differential = outp - outn
    edges = [printed(log, name, folder) for name in ("c1", "c2", "c3")]
    start, hold = printed(log, "ta", folder), printed(log, "hold", folder)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 6), sharex=True)
    for edge, label in zip(edges, ("input +0.17 V, d = +1", "input -0.17 V, d = -1", "input +0.23 V, d = 0")):
        window = (time >= edge + start) & (time <= edge + start + hold)
        elapsed = (time[window] - edge - start) * 1e9
        residue = differential[window]
        final = np.interp(edge + start + 600e-9, time, differential)
        top.plot(elapsed, residue, label=label)
        bottom.semilogy(elapsed, np.maximum(100 * np.abs(residue - final) / abs(final), 1e-4))
    top.set_ylabel("outp - outn (V)")
    top.legend(fontsize=8)
    top.grid(True, linewidth=0.3)
    bottom.axhline(0.1, color="red", linewidth=0.8)
    bottom.axvline(80, color="red", linewidth=0.8)
    bottom.text(82, 0.12, "0.1% at 80 ns", color="red", fontsize=8)
    bottom.set_ylabel("error against the value at 600 ns (%)")
    bottom.set_xlabel("time from the amplify edge (ns)")
    bottom.set_ylim(1e-3, 200)
    bottom.grid(True, which="both", linewidth=0.3)
    top.set_title("MDAC amplify phase, fast mode, tt, extracted OTA\n"
                  "mdac_settle deck of signoff sim signoff/timvra.toml --corner tt --at speed=1", fontsize=9)
    figure.tight_layout()
    save(figure, "mdac_settling")


# Tail current and residue through the worst amplify step, where the boost acts
def plot_boost():
    folder, text = settle_run("ss_hot", "boost")
    try:
        devices = tail_bench.tail_devices(open(os.path.join(folder, "cells.spice")).read())
    except (OSError, tail_bench.NetlistError) as error:
        fail(f"no tail devices in {folder}/cells.spice: {error}")
    saves, current = tail_bench.probes(devices, "xmdac.xota")
    text = text.replace(SETTLE_TRAN, f".save {saves}\n{SETTLE_TRAN}\n.csparam c1={{c1}} "
                        "c2={c2} ta={ta}\n.control\nrun\nset wr_singlescale\n"
                        f"let tail = {current}\nwrdata boost.txt v(outp) v(outn) tail\n"
                        "echo \"c1 = $&c1\"\necho \"c2 = $&c2\"\necho \"ta = $&ta\"\n.endc", 1)
    startup = os.path.abspath(os.path.join(WORK, "boost", "spice"))
    if not os.path.isfile(os.path.join(startup, ".spiceinit")):
        fail(f"signoff left no start-up file in {startup}")
    log = ngspice(folder, text, "boost", startup)
    time, outp, outn, tail = columns(os.path.join(folder, "boost.txt"), 4)
    differential = outp - outn
    start = printed(log, "ta", folder)

    # the worse of the two reference steps at 80 ns
    steps = []
    for edge, label in ((printed(log, "c1", folder), "d = +1"), (printed(log, "c2", folder), "d = -1")):
        final = np.interp(edge + start + 600e-9, time, differential)
        error = abs(np.interp(edge + start + 80e-9, time, differential) - final) / abs(final)
        steps.append((error, edge, label))
    _, edge, label = max(steps)
    window = (time >= edge + start - 20e-9) & (time <= edge + start + 200e-9)
    elapsed = (time[window] - edge - start) * 1e9
    quiescent = np.median(tail[(time >= edge + start - 100e-9) & (time <= edge + start - 10e-9)])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5.5), sharex=True)
    top.plot(elapsed, tail[window] * 1e6)
    top.axhline(quiescent * 1e6, color="grey", linewidth=0.8, linestyle="--")
    top.text(0.98, 0.06, f"dashed: before the edge, {quiescent * 1e6:.1f} uA", transform=top.transAxes, ha="right",
             fontsize=8, color="grey")
    top.set_ylabel("first-stage tail current (uA)")
    top.grid(True, linewidth=0.3)
    bottom.plot(elapsed, differential[window])
    bottom.axvline(80, color="red", linewidth=0.8)
    bottom.set_ylabel("outp - outn (V)")
    bottom.set_xlabel("time from the amplify edge (ns)")
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"Adaptive bias in the worst amplify step ({label}), fast mode, ss_hot, extracted OTA\n"
                  "mdac_settle deck of signoff sim signoff/timvra.toml --corner ss_hot --at speed=1", fontsize=9)
    figure.tight_layout()
    save(figure, "boost")


# Power in both modes
def converter_power():
    if not os.path.isfile(CONVERTER_VALUES):
        return None
    power = {}
    with open(CONVERTER_VALUES) as handle:
        for row in csv.DictReader(handle):
            if row["row"] in ("power_fast", "power_slow") and row["where"].startswith("tt"):
                power[row["row"]] = float(row["value"])
    if len(power) != 2:
        fail(f"{CONVERTER_VALUES} lacks power_fast or power_slow at tt")
    return power


def plot_power(results):
    converter = converter_power()
    figure, axes = plt.subplots(figsize=(6.5, 4))
    modes = ["fast, 4 MHz", "slow, 1 MHz"]
    position = np.arange(2)
    ota = [results[1]["supply_ua"] * results[1]["vdd"] / 1000, results[0]["supply_ua"] * results[0]["vdd"] / 1000]
    axes.bar(position - 0.2, ota, 0.4, label="OTA with the current into its ib pin", color="tab:blue")
    if converter:
        axes.bar(position + 0.2, [converter["power_fast"], converter["power_slow"]], 0.4,
                 label="whole converter, bias current included", color="tab:orange")
    else:
        print(f"plots: {CONVERTER_VALUES} is missing, so the power plot shows the OTA alone")
    for index, limit in enumerate((1.4, 0.4)):
        axes.hlines(limit, index - 0.45, index + 0.45, color="red")
        axes.text(index - 0.45, limit * 1.02, f"limit {limit} mW", color="red", fontsize=8)
    for index, value in enumerate(ota):
        axes.text(index - 0.2, value, f"{value:.3f}", ha="center", va="bottom", fontsize=8)
    if converter:
        for index, value in enumerate((converter["power_fast"], converter["power_slow"])):
            axes.text(index + 0.2, value, f"{value:.3f}", ha="center", va="bottom", fontsize=8)
    axes.set_xticks(position, modes)
    axes.set_ylabel("power at 1.8 V (mW)")
    source = "ota_gain deck of signoff sim signoff/ota.toml --corner tt"
    if converter:
        source += "\npower rows of signoff run signoff/timvra.toml"
    axes.set_title(f"Power at tt, 1.8 V, 27 C, extracted OTA\n{source}", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    save(figure, "power")


# Model plots, once the model's run has written them
def plot_transfer():
    code, dnl, inl = columns(os.path.join(MODEL_RUN, "transfer.txt"), 3)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5), sharex=True)
    top.step(code, dnl, where="mid")
    top.set_ylabel("DNL (LSB)")
    bottom.step(code, inl, where="mid")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    top.set_title(f"Behavioural model at tt ({MODEL_RUN})", fontsize=9)
    figure.tight_layout()
    save(figure, "model_dnl_inl")


def plot_spectrum():
    frequency, power = columns(os.path.join(MODEL_RUN, "spectrum.txt"), 2)
    figure, axes = plt.subplots(figsize=(7.5, 4))
    axes.plot(frequency / 1e3, power)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Behavioural model output spectrum at tt ({MODEL_RUN})", fontsize=9)
    figure.tight_layout()
    save(figure, "model_spectrum")


PLOTS = ["bode", "settling", "boost", "power", "dnl_inl", "spectrum"]
MODEL_FILES = {"dnl_inl": "transfer.txt", "spectrum": "spectrum.txt"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(PLOTS)}; without one, every plot whose data exist, and a named "
                        "plot whose data are missing is an error")
    chosen = parser.parse_args().plots
    unknown = set(chosen) - set(PLOTS)
    if unknown:
        fail(f"no plot called {', '.join(sorted(unknown))}")
    if not chosen:
        chosen = ["bode", "settling", "boost", "power"]
        for plot, name in MODEL_FILES.items():
            if os.path.isfile(os.path.join(MODEL_RUN, name)):
                chosen.append(plot)
            else:
                print(f"plots: no {name} in {MODEL_RUN} yet, so {plot} is not drawn")
    os.makedirs(WORK, exist_ok=True)

    results = ota_runs() if {"bode", "power"} & set(chosen) else None
    if "bode" in chosen:
        plot_bode(results)
    if "settling" in chosen:
        plot_settling()
    if "boost" in chosen:
        plot_boost()
    if "power" in chosen:
        plot_power(results)
    if "dnl_inl" in chosen:
        plot_transfer()
    if "spectrum" in chosen:
        plot_spectrum()


if __name__ == "__main__":
    main()
