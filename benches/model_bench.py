"""Model bench: block simulations at one process corner, the model's unstable bits, and the transistor check."""
import json
import os
import re
import subprocess
import sys
from dataclasses import asdict, replace

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from bridgekey import blocks  # noqa: E402
from bridgekey.model import ENROLMENT, LIMITS, Condition, convert, unstable_bits  # noqa: E402
from bridgekey.trace import TraceError, conversions, load_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
GM_COPIES = 64
BRIDGE_COPIES = 160
DIES = 100
SEED = 7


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
    def __init__(self, env):
        self.folder = env["SIGNOFF_DIR"]
        self.netlist = env["SIGNOFF_NETLIST"]
        with open(env["SIGNOFF_HEADER"]) as handle:
            self.header = handle.read()
        kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
        if not all(os.path.isfile(os.path.join(kit, model)) for model in models):
            raise BenchError(f"the kit's compiled device models are not in {kit}")
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\n")
            handle.writelines(f"osdi {os.path.join(kit, model)}\n" for model in models)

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
    return blocks.fit_noise(raw["frequency"], raw["inoise_spectrum"]), float(match.group(1)), raw, sources


def offsets(runner, conditions):
    """Nulls and transconductances of the Gm copies at each condition, and dV over the bridge voltage of the bridge
    copies at enrolment. Each condition is one run that starts from one copy's operating point there, because a
    start from another condition's point fell back to gmin stepping, at about 0.35 s an iteration on the
    extraction."""
    nulls, gms = [], []
    for index, (temp, vdd) in enumerate(conditions):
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
        bridges = BRIDGE_COPIES if index == 0 else 0
        lines += [f"xb{k} vdd vss spl{k} snl{k} top{k} bridge_copy" for k in range(1, bridges + 1)]
        lines += [".control", "set wr_singlescale", "dc vdiff 0 1m 1m",
                  "wrdata gm.txt " + " ".join(f"i(v.xg{k}.vnull)" for k in range(1, GM_COPIES + 1))]
        if bridges:
            lines.append("wrdata bridge.txt " + " ".join(f"v(spl{k},snl{k}) v(top{k},xb{k}.xcell.foot)"
                                                         for k in range(1, bridges + 1)))
        lines += [".endc", ""]
        with open(runner.path("copies.spice"), "w") as handle:
            handle.write("\n".join(lines))
        runner.run(f"offset_copies_{index}", "offset.sp", temp, vdd, mismatch=True)
        null, gm = blocks.offset_nulls(np.loadtxt(runner.path("gm.txt")))
        nulls.append(null)
        gms.append(np.abs(gm).mean())
        if bridges:
            table = np.atleast_2d(np.loadtxt(runner.path("bridge.txt")))
            if table.shape != (2, 2 * bridges + 1):
                raise BenchError(f"bridge.txt holds {table.shape} values, {2 * bridges + 1} a row expected")
            spread = table[0, 1::2] / table[0, 2::2]
    return np.array(nulls), np.array(gms), spread


def loop_at(runner, temp, vdd):
    runner.run("loop", "loop.sp", temp, vdd)
    return blocks.loop_figures(load_wrdata(runner.path("loop.txt")), vdd)


def transistors(runner, started, vdd):
    runner.finish(started)
    wave = load_wrdata(runner.path("column.txt"))
    found = [conversion for conversion in conversions(wave, vdd, [0]) if conversion.row == 0]
    if not found:
        raise BenchError("the 2 mV cell never finished its conversion")
    return found[0]


# MODEL
def main():
    env = environment()
    corner = (float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]))
    conditions = [ENROLMENT] + list(LIMITS)
    if corner not in conditions:
        raise BenchError(f"the corner's {corner[0]:g} C and {corner[1]:g} V are neither enrolment nor a limit")
    runner = Runner(env)

    # The transistor run is the longest, so it runs beside the block simulations, each on one thread.
    column = runner.start("column", "column.sp", *corner)
    try:
        noises, voltages = [], []
        for temp, vdd in conditions:
            noise, bridge_voltage, raw, sources = noise_at(runner, temp, vdd)
            noises.append(noise)
            voltages.append(bridge_voltage)
            if (temp, vdd) == corner:
                corner_sources = sources
        nulls, gms, spread = offsets(runner, conditions)
        loop, systematic, _, _ = loop_at(runner, *corner)
        cell = transistors(runner, column, corner[1])
    finally:
        if column[1].poll() is None:
            column[1].kill()
    scales = np.array(voltages) / voltages[0]

    # CONDITIONS
    # The loop constants are taken at the corner's own supply and temperature. Elsewhere u_fs follows the Gm's
    # transconductance, which the copies give at every condition; b1 is a DAC current over C1 and stays.
    here = conditions.index(corner)
    models = [Condition(loop=replace(loop, ufs=loop.ufs * gms[here] / gm), noise=noise, bridge_scale=scale,
                        offsets=null) for gm, noise, scale, null in zip(gms, noises, scales, nulls)]
    bridge_sigma = spread.std(ddof=1) * voltages[0]

    # AGREEMENT
    _, model_cycles = convert([cell.dv + systematic], models[here].loop)
    agreement = abs(int(model_cycles[0]) - cell.cycles)

    # UNSTABLE BITS
    shares, cycles = unstable_bits(models[0], models[1:], bridge_sigma, DIES, SEED)
    mean_cycles = cycles[here]

    print("model: noise is an estimate from .noise of the converting front end, not a transient noise run")
    print(f"model: corner {env['SIGNOFF_CORNER']}, loop {loop}")
    for (temp, vdd), noise, null, scale in zip(conditions, noises, nulls, scales):
        drift = np.sqrt(np.mean((null - nulls[0]) ** 2))
        print(f"model: {temp:g} C {vdd:g} V: white {np.sqrt(noise.white) * 1e9:.2f} nV/rtHz, flicker "
              f"{np.sqrt(noise.flicker / 1e3) * 1e9:.1f} nV/rtHz at 1 kHz, offset sigma {null.std(ddof=1) * 1e3:.4f} mV, "
              f"drift rms {drift * 1e6:.1f} uV, bridge voltage x{scale:.4f}")
    print(f"model: 2 mV cell, dV {cell.dv * 1e3:.4f} mV, transistors {cell.cycles} periods, model {model_cycles[0]}")
    figures = {
        "unstable_pct": 100 * shares.mean(),
        "unstable_pct_worst_die": 100 * shares.max(),
        "agreement_cycles": agreement,
        "mean_cycles": mean_cycles,
        "transistor_cycles": cell.cycles,
        "model_cycles": int(model_cycles[0]),
        "ufs_mv": loop.ufs * 1e3,
        "b1_mv": loop.b1 * 1e3,
        "a2": loop.a2,
        "k": loop.k,
        "vq_mv": loop.vq_up * 1e3,
        "first_period": loop.first,
        "x1_start_mv": loop.x1_start * 1e3,
        "systematic_offset_uv": systematic * 1e6,
        "noise_white_nv": np.sqrt(noises[here].white) * 1e9,
        "noise_1khz_nv": np.sqrt(noises[here].white + noises[here].flicker / 1e3) * 1e9,
        "noise_period_uv": noises[here].per_period() * 1e6,
        "offset_sigma_mv": nulls[0].std(ddof=1) * 1e3,
        "bridge_sigma_mv": bridge_sigma * 1e3,
    }
    for (temp, vdd), null in zip(LIMITS, nulls[1:]):
        figures[f"drift_{temp:g}c_{vdd * 1000:.0f}mv_uv"] = np.sqrt(np.mean((null - nulls[0]) ** 2)) * 1e6
    for name in ("bridge", "gm"):
        for part in (name, name + "_flicker"):
            frequency = raw["frequency"]
            figures[f"{part}_10hz_nv"] = float(np.interp(10.0, frequency, corner_sources[part])) * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    record = {"generated": f"by benches/model_bench.py, the model bench of signoff/bridgekey.toml at {env['SIGNOFF_CORNER']}",
              "corner": env["SIGNOFF_CORNER"], "figures": figures, "loop": asdict(loop),
              "conditions": [{"temp": temp, "vdd": vdd, "noise": asdict(noise), "bridge_scale": float(scale),
                              "ufs": model.loop.ufs, "offsets": null.tolist()}
                             for (temp, vdd), noise, scale, model, null in zip(conditions, noises, scales, models, nulls)],
              "bridge_sigma": bridge_sigma, "shares": shares.tolist()}
    with open(runner.path("model.json"), "w") as handle:
        json.dump(record, handle, indent=1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TraceError, OSError, ValueError) as error:
        sys.exit(f"model_bench: {error}")
