"""Model bench: block simulations at one process corner, the model's unstable bits, and the transistor check."""
import json
import os
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, ThreadPoolExecutor, wait
import re
import subprocess
import sys
import time
from dataclasses import asdict, replace

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from bridgekey import blocks  # noqa: E402
from bridgekey.model import (COLUMNS, ENROLMENT, LIMITS, ROWS, Condition, convert, draw_die, key_inputs,  # noqa: E402
                             unstable_bits)
from bridgekey.trace import TraceError, conversions, load_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
GM_COPIES = 8       # for the mean transconductance; the offsets come from the chopped copies
BRIDGE_COPIES = 160
CHOPPED_COPIES = 24
CHOP_END = 155e-9    # the first whole chop period after the release, read from 50 to 150 ns
DIES = 100
SEED = 7
SPREAD_PAUSE = 1.0   # seconds


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# DECKS
def header_at(text, temp, vdd, mismatch=False):
    """The corner's header at another temperature and supply. With mismatch, each model section is swapped for
    its mismatch twin, which the kit gives for transistors, resistors, capacitors and bipolars."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".temp"):
            line = f".temp {temp:g}"
        elif re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
            line = f".param vdd={vdd:g}"
        elif mismatch and re.match(r"\.lib\s+\S+\s+(mos|res|cap|hbt)_\w+$", line, re.IGNORECASE):
            line += "_mismatch"
        lines.append(line)
    if not any(line.startswith(".temp") for line in lines) or not any(".param vdd" in line for line in lines):
        raise BenchError("the corner's header sets no .temp or no vdd")
    return "\n".join(lines) + "\n"


def inline(path):
    """A deck's body with $ROOT filled in and its includes of project files made absolute, without its title line.
    An include that names no project file is one the bench writes into its run folder."""
    folder = os.path.dirname(path)
    body = []
    with open(path) as handle:
        for line in handle.read().splitlines()[1:]:
            match = re.match(r"\.include\s+(\S+)", line)
            if match and not os.path.isabs(match.group(1)):
                target = os.path.normpath(os.path.join(folder, match.group(1)))
                if os.path.exists(target):
                    line = f".include {target}"
            body.append(line.replace("$ROOT", ROOT))
    return "\n".join(body) + "\n"


class Runner:
    def __init__(self, env, folder=None):
        self.folder = folder or env["SIGNOFF_DIR"]
        self.netlist = env["SIGNOFF_NETLIST"]
        with open(env["SIGNOFF_HEADER"]) as handle:
            self.header = handle.read()
        self.env = env
        kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
        if not all(os.path.isfile(os.path.join(kit, model)) for model in models):
            raise BenchError(f"the kit's compiled device models are not in {kit}")
        os.makedirs(self.folder, exist_ok=True)
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\n")
            handle.writelines(f"osdi {os.path.join(kit, model)}\n" for model in models)

    def within(self, name):
        """A runner in a folder of its own, so that decks which write the same file names can run side by side."""
        return Runner(self.env, os.path.join(self.folder, name))

    def start(self, name, deck, temp, vdd, mismatch=False):
        """One ngspice run in the background, on one thread."""
        header = os.path.join(self.folder, f"{name}.header.spice")
        with open(header, "w") as handle:
            handle.write(header_at(self.header, temp, vdd, mismatch))
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(f"{name}\n.include {header}\n.include {self.netlist}\n{inline(os.path.join(DECKS, deck))}")
        with open(os.path.join(self.folder, f"{name}.log"), "w") as log:
            return name, subprocess.Popen(["ngspice", "-b", path], cwd=self.folder, stdout=log,
                                          stderr=subprocess.STDOUT)

    def finish(self, started):
        name, process = started
        status = process.wait()
        with open(os.path.join(self.folder, f"{name}.log")) as log:
            text = log.read()
        failed = [line for line in text.splitlines() if re.search(r"\berror\b|timestep too small", line, re.IGNORECASE)
                  and "Reference value" not in line]
        if status or failed:
            raise BenchError(f"{name}: ngspice failed ({status}): {failed[:3]}")
        return text

    def run(self, name, deck, temp, vdd, mismatch=False):
        return self.finish(self.start(name, deck, temp, vdd, mismatch))

    def path(self, name):
        return os.path.join(self.folder, name)


# BLOCK SIMULATIONS
def noise_at(runner, temp, vdd):
    tag = f"noise_{temp:g}c_{vdd * 1000:.0f}mv"
    text = runner.run(tag, "noise.sp", temp, vdd)
    os.replace(runner.path("noise.raw"), runner.path(f"{tag}.raw"))
    raw = blocks.read_raw(runner.path(f"{tag}.raw"))
    sources = blocks.noise_sources(raw)
    match = re.search(r"^bridge_v\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{tag}: no bridge voltage printed")
    chopped = np.sqrt(np.maximum(raw["inoise_spectrum"] ** 2 - sources["gm_flicker"] ** 2, 0.0))
    noise = {"straight": blocks.fit_noise(raw["frequency"], raw["inoise_spectrum"]),
             "chopped": blocks.fit_noise(raw["frequency"], chopped)}
    return noise, float(match.group(1)), raw, sources


def offsets(runner, index, temp, vdd):
    """Null and mean transconductance of a few Gm copies, and dV over the bridge voltage of the bridge copies, at one
    condition. The run starts from one copy's operating point there, because a start from another condition's point
    fell back to gmin stepping, at about 0.35 s an iteration on the extraction."""
    with open(runner.path("copies.spice"), "w") as handle:
        handle.write("xg1 vdd vss inp inn vcm en enb gm_copy\n.control\nop\nprint all > single.txt\n.endc\n")
    runner.run(f"offset_single_{index}", "offset.sp", temp, vdd, mismatch=True)
    start = {}
    with open(runner.path("single.txt")) as handle:
        for line in handle:
            match = re.match(r"\s*xg1\.(\S+)\s*=\s*(\S+)", line)
            if match:
                start[match.group(1)] = float(match.group(2))
    if not start:
        raise BenchError(f"offset_single_{index}: no operating point of the single copy")

    lines = [f"xg{k} vdd vss inp inn vcm en enb gm_copy" for k in range(1, GM_COPIES + 1)]
    lines += [".nodeset " + " ".join(f"v(xg{k}.{node})={value:.6g}" for node, value in start.items())
              for k in range(1, GM_COPIES + 1)]
    lines += [f"xb{k} vdd vss spl{k} snl{k} top{k} bridge_copy" for k in range(1, BRIDGE_COPIES + 1)]
    lines += [".control", "set wr_singlescale", "dc vdiff 0 1m 1m",
              "wrdata gm.txt " + " ".join(f"i(v.xg{k}.vnull)" for k in range(1, GM_COPIES + 1)),
              "wrdata bridge.txt " + " ".join(f"v(spl{k},snl{k}) v(top{k},xb{k}.xcell.foot)"
                                              for k in range(1, BRIDGE_COPIES + 1)),
              ".endc", ""]
    with open(runner.path("copies.spice"), "w") as handle:
        handle.write("\n".join(lines))
    runner.run(f"offset_copies_{index}", "offset.sp", temp, vdd, mismatch=True)
    null, gm = blocks.offset_nulls(np.loadtxt(runner.path("gm.txt")))
    table = np.atleast_2d(np.loadtxt(runner.path("bridge.txt")))
    if table.shape != (2, 2 * BRIDGE_COPIES + 1):
        raise BenchError(f"bridge.txt holds {table.shape} values, {2 * BRIDGE_COPIES + 1} a row expected")
    return null, np.abs(gm).mean(), table[0, 1::2] / table[0, 2::2]


def chopped(runner, index, temp, vdd, gm):
    """Residual offset and own offset of the chopped front-end copies at one condition, over the DC copies' mean
    transconductance there. Each copy integrates what int1 takes from its output chopper, and the window is the
    first whole chop period after the release.

    The window was chosen on scratch runs of this deck on the schematic (tt at 27 C and 1.2 V, ss at 0 C and 85 C
    and 1.08 V): a window one or two chop periods later moved the 24 residuals by 0.01 uV rms against a sigma of
    8 uV. A 1 mV step on the copies gave a chopped transconductance within 2% of the DC copies', so those refer both
    offsets to the input. The condition starts from one copy's operating point, which saves the copies' gmin
    stepping."""
    instance = "vdd vss incm vcmsrc vcmgsrc en enb ch1 ch2 rst rstb chopped_copy"
    charges = " ".join(f"v(xc{k}.charge)" for k in range(1, CHOPPED_COPIES + 1))
    with open(runner.path("copies.spice"), "w") as handle:
        handle.write(f"xc1 {instance}\n.control\nop\nprint all > single.txt\n.endc\n")
    runner.run(f"chopped_single_{index}", "chopped.sp", temp, vdd, mismatch=True)
    start = blocks.operating_point(runner.path("single.txt"), "xc1")
    start.pop("charge", None)

    # The integrating capacitors start empty. At the operating point their sources already carry each copy's
    # output current, which would charge them to kilovolts on rshunt and leak into the window.
    lines = [f"xc{k} {instance}" for k in range(1, CHOPPED_COPIES + 1)]
    lines += [".nodeset " + " ".join(f"v(xc{k}.{node})={value:.6g}" for node, value in start.items())
              for k in range(1, CHOPPED_COPIES + 1)]
    lines += [".ic " + " ".join(f"v(xc{k}.charge)=0" for k in range(1, CHOPPED_COPIES + 1))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save v(ch1) v(rstb) {charges}",
              f"tran 1n {CHOP_END * 1e9:g}n", f"wrdata chopped.txt v(ch1) v(rstb) {charges}", ".endc", ""]
    with open(runner.path("copies.spice"), "w") as handle:
        handle.write("\n".join(lines))
    runner.run(f"chopped_{index}", "chopped.sp", temp, vdd, mismatch=True)
    wave = load_wrdata(runner.path("chopped.txt"))
    found = [wave[name] for name in wave if name.endswith(".charge)")]
    if len(found) != CHOPPED_COPIES:
        raise BenchError(f"chopped_{index}: {len(found)} copies' charges, {CHOPPED_COPIES} expected")
    if "v(ch1)" not in wave or "v(rstb)" not in wave:
        raise BenchError(f"chopped_{index}: no chop phase or no reset in the trace")
    # 1 pF turns a volt into a picocoulomb
    residual, own = blocks.chopped_offsets(wave["time"], wave["v(ch1)"], wave["v(rstb)"], np.array(found) * 1e-12,
                                           vdd / 2)
    return residual / gm, own / gm


def blocks_at(runner, index, temp, vdd):
    """Every block simulation of one condition, in that condition's own folder."""
    runner = runner.within(f"condition_{index}")
    noise, bridge_voltage, raw, sources = noise_at(runner, temp, vdd)
    _, gm, spread = offsets(runner, index, temp, vdd)
    residual, own = chopped(runner, index, temp, vdd, gm)
    return {"noise": noise, "voltage": bridge_voltage, "raw": raw, "sources": sources, "gm": gm, "spread": spread,
            "residual": residual, "own": own}


def idle_cores(loadavg="/proc/loadavg"):
    """Cores that no runnable task holds at this moment, this process left out."""
    with open(loadavg) as handle:
        fields = handle.read().split()
    try:
        running = int(fields[3].split("/")[0])
    except (IndexError, ValueError):
        raise BenchError(f"{loadavg} gives no count of runnable tasks") from None
    return len(os.sched_getaffinity(0)) - (running - 1)


def side_by_side(work, items):
    """work(item) for every item, in threads. One runs at once, and each further one starts only while a core is
    idle, so that the bench spreads out on an idle machine and queues behind the other runs on a busy one."""
    results, running, waiting = {}, {}, list(items)
    with ThreadPoolExecutor(len(waiting)) as pool:
        while waiting or running:
            if waiting and (not running or idle_cores() > 0):
                item = waiting.pop(0)
                running[pool.submit(work, item)] = item
                # a started ngspice shows in the run queue only once it has been scheduled
                time.sleep(SPREAD_PAUSE)
                continue
            done, _ = wait(running, timeout=SPREAD_PAUSE, return_when=FIRST_COMPLETED)
            for future in done:
                results[running.pop(future)] = future.result()
    return [results[item] for item in items]


def loop_at(runner, started, vdd):
    runner.finish(started)
    return blocks.loop_figures(load_wrdata(runner.path("loop.txt")), vdd)


def transistors(runner, started, vdd):
    """The 2 mV and the 0.05 mV cell's conversions on transistors."""
    runner.finish(started)
    wave = load_wrdata(runner.path("column.txt"))
    found = {conversion.row: conversion for conversion in conversions(wave, vdd, [0, 1])}
    if set(found) != {0, 1}:
        raise BenchError(f"the transistor run finished rows {sorted(found)}, rows 0 and 1 expected")
    return found[0], found[1]


def model_conditions(loop, here, noises, voltages, gms, spreads, residuals, owns):
    """The model's condition at enrolment and at each limit, for CHOP high and low, with the bridge scales and each
    cell's own drift.

    A cell's dV over the bridge voltage changes mostly by a scale that every cell shares, which moves no sign and
    joins the bridge voltage's scale, and by a small part of its own. The loop constants are taken at the corner's
    own supply and temperature. Elsewhere u_fs follows the Gm's transconductance, which the copies give at every
    condition; b1 is a DAC current over C1 and stays. With CHOP high the columns take the residual of the chopped
    copies and the Gm's own offset moves with the chop; with CHOP low they take the same copies' own offsets, the
    noise keeps the Gm's flicker, and the loop is the same unchopped, with the chopped loop's u_fs."""
    splits = [blocks.bridge_drift(spreads[0], spread) for spread in spreads]
    scales = np.array(voltages) / voltages[0] * (1 + np.array([scale for scale, _ in splits]))
    drifts = np.array([own for _, own in splits]) * np.array(voltages)
    modes = {}
    for mode in ("chopped", "straight"):
        modes[mode] = [
            Condition(loop=replace(loop, ufs=loop.ufs * gms[here] / gm,
                                   toggles=loop.toggles if mode == "chopped" else ()),
                      noise=noise[mode], bridge_scale=scale, bridge_drift=drift,
                      offsets=residual if mode == "chopped" else own, gm_offsets=own if mode == "chopped" else None)
            for gm, noise, scale, drift, residual, own in zip(gms, noises, scales, drifts, residuals, owns)]
    return modes, scales, drifts


# MODEL
def main():
    env = environment()
    corner = (float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]))
    conditions = [ENROLMENT] + list(LIMITS)
    if corner not in conditions:
        raise BenchError(f"the corner's {corner[0]:g} C and {corner[1]:g} V are neither enrolment nor a limit")
    runner = Runner(env)

    # The transistor run and the loop deck start first, each on one thread, and the five conditions' block
    # simulations follow beside them as cores come free. The model's unstable bits need no transistor run, so they
    # run while it finishes.
    here = conditions.index(corner)
    column = runner.start("column", "column.sp", *corner)
    opened = runner.start("loop", "loop.sp", *corner)
    try:
        found = side_by_side(lambda index: blocks_at(runner, index, *conditions[index]), range(len(conditions)))
        loop, systematic, _, _ = loop_at(runner, opened, corner[1])
        noises = [result["noise"] for result in found]
        voltages = [result["voltage"] for result in found]
        gms = np.array([result["gm"] for result in found])
        spreads = np.array([result["spread"] for result in found])
        residuals = np.array([result["residual"] for result in found])
        owns = np.array([result["own"] for result in found])
        modes, scales, drifts = model_conditions(loop, here, noises, voltages, gms, spreads, residuals, owns)
        bridge_sigma = spreads[0].std(ddof=1) * voltages[0]

        # UNSTABLE BITS
        # The two modes and the comparison of their bits are independent runs of the model, so they take a process
        # each.
        with ProcessPoolExecutor(len(modes) + 1) as pool:
            futures = {mode: pool.submit(unstable_bits, conditions_of_mode[0], conditions_of_mode[1:], bridge_sigma,
                                         DIES, SEED) for mode, conditions_of_mode in modes.items()}
            compared = pool.submit(mode_flips, modes["chopped"][0], bridge_sigma)
            strong, weak = transistors(runner, column, corner[1])
            results = {mode: future.result() for mode, future in futures.items()}
            flips = compared.result()
    finally:
        for _, process in (column, opened):
            if process.poll() is None:
                process.kill()
    raw = found[-1]["raw"]
    corner_sources = found[here]["sources"]

    # AGREEMENT
    models = modes["chopped"]
    _, model_cycles, model_votes = convert([strong.dv + systematic, weak.dv + systematic], models[here].loop,
                                           record=True)
    agreement = abs(int(model_cycles[0]) - strong.cycles)
    agreement_small = abs(int(model_cycles[1]) - weak.cycles)
    gap = max(blocks.vote_gap(model_votes[0], strong.votes), blocks.vote_gap(model_votes[1], weak.votes))
    shares, cycles = results["chopped"]
    mean_cycles = cycles[here]

    print("model: noise is an estimate from .noise of the converting front end, not a transient noise run; with "
          "CHOP high the Gm's flicker is left out and the rest of the spectrum kept")
    print(f"model: corner {env['SIGNOFF_CORNER']}, loop {loop}")
    print("model: b1, a2, k, Vq, the first period, the X1 start error and the chop phase are taken at the corner's "
          "own condition and copied to the other four; u_fs follows the Gm copies' transconductance there")
    for (temp, vdd), noise, own, residual, scale, drift in zip(conditions, noises, owns, residuals, scales, drifts):
        print(f"model: {temp:g} C {vdd:g} V: white {np.sqrt(noise['chopped'].white) * 1e9:.2f} nV/rtHz, flicker "
              f"{np.sqrt(noise['straight'].flicker / 1e3) * 1e9:.1f} (CHOP low) and "
              f"{np.sqrt(noise['chopped'].flicker / 1e3) * 1e9:.1f} (CHOP high) nV/rtHz at 1 kHz, "
              f"Gm offset sigma {own.std(ddof=1) * 1e3:.4f} mV, drift rms {rms(own - owns[0]) * 1e6:.1f} uV, "
              f"chopped residual sigma {residual.std(ddof=1) * 1e6:.2f} uV, mean {residual.mean() * 1e6:+.2f} uV, "
              f"drift rms {rms(residual - residuals[0]) * 1e6:.2f} uV, bridge dV x{scale:.4f}, "
              f"each cell's own drift rms {drift * 1e6:.3f} uV")
    print(f"model: 2 mV cell, dV {strong.dv * 1e3:.4f} mV, transistors {strong.cycles} periods, model {model_cycles[0]}")
    print(f"model: 0.05 mV cell, dV {weak.dv * 1e3:.4f} mV, transistors {weak.cycles} periods, model {model_cycles[1]}")
    for mode, (mode_shares, _) in results.items():
        print(f"model: CHOP {'high' if mode == 'chopped' else 'low'}: unstable bits mean {100 * mode_shares.mean():.3f}%, "
              f"90th-percentile die {100 * np.percentile(mode_shares, 90):.3f}%, worst die {100 * mode_shares.max():.3f}%, "
              f"dies with 10 or more {100 * np.mean(mode_shares * ROWS * COLUMNS >= 10):.0f}%")
    straight_shares = results["straight"][0]
    figures = {
        "unstable_pct": 100 * shares.mean(),
        "unstable_pct_p90_die": 100 * np.percentile(shares, 90),
        "unstable_pct_worst_die": 100 * shares.max(),
        "dies_over_3pct_pct": 100 * np.mean(shares * ROWS * COLUMNS >= 10),
        "unstable_pct_chop_low": 100 * straight_shares.mean(),
        "unstable_pct_worst_die_chop_low": 100 * straight_shares.max(),
        "dies_over_3pct_pct_chop_low": 100 * np.mean(straight_shares * ROWS * COLUMNS >= 10),
        "mode_flip_pct": flips,
        "agreement_cycles": agreement,
        "agreement_small_cycles": agreement_small,
        "vote_gap": gap,
        "mean_cycles": mean_cycles,
        "transistor_cycles": strong.cycles,
        "model_cycles": int(model_cycles[0]),
        "transistor_cycles_small": weak.cycles,
        "model_cycles_small": int(model_cycles[1]),
        "ufs_mv": loop.ufs * 1e3,
        "b1_mv": loop.b1 * 1e3,
        "a2": loop.a2,
        "k": loop.k,
        "vq_mv": loop.vq_up * 1e3,
        "first_period": loop.first,
        "chop_phase": loop.toggles[0],
        "x1_start_mv": loop.x1_start * 1e3,
        "systematic_offset_uv": systematic * 1e6,
        "noise_white_nv": np.sqrt(noises[here]["chopped"].white) * 1e9,
        "noise_1khz_nv": np.sqrt(noises[here]["chopped"].white + noises[here]["chopped"].flicker / 1e3) * 1e9,
        "noise_1khz_nv_chop_low": np.sqrt(noises[here]["straight"].white + noises[here]["straight"].flicker / 1e3) * 1e9,
        "noise_period_uv": noises[here]["chopped"].per_period() * 1e6,
        "offset_sigma_mv": owns[0].std(ddof=1) * 1e3,
        "residual_sigma_uv": residuals[0].std(ddof=1) * 1e6,
        "residual_mean_uv": residuals[0].mean() * 1e6,
        "bridge_sigma_mv": bridge_sigma * 1e3,
    }
    for index, (temp, vdd) in enumerate(LIMITS, start=1):
        tag = f"{temp:g}c_{vdd * 1000:.0f}mv"
        figures[f"drift_{tag}_uv"] = rms(owns[index] - owns[0]) * 1e6
        figures[f"residual_drift_{tag}_uv"] = rms(residuals[index] - residuals[0]) * 1e6
        figures[f"bridge_drift_{tag}_uv"] = drifts[index] * 1e6
    for name in ("bridge", "gm"):
        for part in (name, name + "_flicker"):
            frequency = raw["frequency"]
            figures[f"{part}_10hz_nv"] = float(np.interp(10.0, frequency, corner_sources[part])) * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    record = {"generated": f"by benches/model_bench.py, the model bench of signoff/bridgekey.toml at {env['SIGNOFF_CORNER']}",
              "corner": env["SIGNOFF_CORNER"], "figures": figures, "loop": asdict(loop),
              "copied": ["b1", "a2", "k", "vq_up", "vq_dn", "first", "x1_start", "toggles"],
              "conditions": [{"temp": temp, "vdd": vdd, "noise": asdict(noise["chopped"]),
                              "noise_chop_low": asdict(noise["straight"]), "bridge_scale": float(scale),
                              "bridge_drift": float(drift), "ufs": model.loop.ufs, "offsets": residual.tolist(),
                              "gm_offsets": own.tolist()}
                             for (temp, vdd), noise, scale, drift, model, residual, own
                             in zip(conditions, noises, scales, drifts, models, residuals, owns)],
              "bridge_sigma": bridge_sigma, "shares": shares.tolist(), "shares_chop_low": straight_shares.tolist()}
    with open(runner.path("model.json"), "w") as handle:
        json.dump(record, handle, indent=1)


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def mode_flips(chopped, bridge_sigma, dies=DIES):
    """Share of bits, in percent, that a noiseless enrolment reads differently with CHOP high and CHOP low. With
    CHOP low each column takes its own copy's Gm offset on top of the residual."""
    rng = np.random.default_rng(SEED + 1)
    straight = replace(chopped, loop=replace(chopped.loop, toggles=()), offsets=chopped.offsets + chopped.gm_offsets,
                       gm_offsets=None)
    flipped = 0
    for _ in range(dies):
        die = draw_die(bridge_sigma, len(chopped.offsets), rng)
        bits = []
        for condition in (chopped, straight):
            inputs, gm_offsets = key_inputs(die, condition)
            bits.append(convert(inputs, condition.loop, gm_offsets=gm_offsets)[0])
        flipped += np.count_nonzero(bits[0] != bits[1])
    return 100 * flipped / (dies * ROWS * COLUMNS)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TraceError, OSError, ValueError) as error:
        sys.exit(f"model_bench: {error}")
