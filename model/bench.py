#!/usr/bin/env python3
# ==============================================================================
# bench.py  block runs, model and its transistor staircase
# ==============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import array_match  # noqa: E402
import staircase  # noqa: E402
import stage as model  # noqa: E402
from array_match import MatchError  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

# The kit's sw_mm_cmim: the relative sigma of one cap_mim_m3_1 times the
# square root of its area in um2, drawn size plus the corner's dw.
MIM_MISMATCH   = 4.7e-3
SAMPLES        = 8192
SINE_HZ        = 1e6
LEVEL_DB       = -1.0
NOISE_SEED     = 1
MISMATCH_SEEDS = (1, 2, 3, 4, 5)
NUMBER         = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE        = re.compile(r"^\s*error\b|aborted|timestep too small|failed!", re.I | re.M)


class BenchError(Exception):
    """A run failed or printed something that can't be read."""


# ------------------------------------------------------------------------------
# Reading simulator output
# ------------------------------------------------------------------------------
def check_log(name, log):
    """Raise on any ngspice error line."""
    found = FAILURE.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:log.find("\n", found.start())]
        raise BenchError(f"{name}: ngspice reported: {line.strip()}")


def figure(log, name):
    """The one value printed as `name = number`."""
    lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.M | re.I)
    if len(lines) != 1:
        raise BenchError(f"{name} printed {len(lines)} times, once expected")
    text = lines[0].strip()
    if not re.fullmatch(NUMBER, text):
        raise BenchError(f"{name} = {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{name} = {text} is not finite")
    return value


def trip_errors(log):
    """Trip errors of comparators 1 to 8 in V, from the thresholds bench."""
    errors = []
    for k in range(1, model.UNITS + 1):
        lines = re.findall(rf"^\s*comparator {k} trip error (.*) mV\s*$", log, re.M)
        if len(lines) != 1 or not re.fullmatch(NUMBER, lines[0].strip()):
            raise BenchError(f"comparator {k}: no single trip error in mV")
        errors.append(float(lines[0]) * 1e-3)
    figure(log, "threshold_error_mv")
    return tuple(errors)


# ------------------------------------------------------------------------------
# Decks at the corner
# ------------------------------------------------------------------------------
def cells_of(netlist_text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}


def linked(text, folder):
    """Each $ROOT/PATH in text as a relative PATH, linked from the run folder.

    ngspice lowercases a .model line's strings, so an absolute path to the
    compiled logic fails under any folder whose name has a capital letter.
    """
    def link(match):
        relative = Path(match[1])
        target = folder / relative
        if not target.exists():
            target.parent.mkdir(parents=True, exist_ok=True)
            target.symlink_to(ROOT / relative)
        return str(relative)
    return re.sub(r"\$ROOT/([^\s\"\]]+)", link, text)


def flattened(text):
    """Probes into the MDAC's children as the extracted MDAC names them.

    The drawn MDAC is one flat netlist whose inner nets are named as in its
    schematic with the child's instance joined by an underscore, so
    XMDAC.XOTA.SOURCEP is XMDAC.XOTA_SOURCEP there.
    """
    return re.sub(r"\b(xmdac)\.(x\w+)\.(\w+)", r"\1.\2_\3", text, flags=re.I)


def localized(source, header, netlist, folder, cells, flat=False):
    """A project deck rewritten to run on the corner's header and netlist.

    Includes of listed cells are dropped. Other included files are copied
    into the run folder, and every path in the deck is relative to it. With
    flat, probes into the MDAC's children follow its extracted names.
    """
    lines = Path(source).read_text().splitlines()
    body = [f'.include "{os.path.relpath(header, folder)}"', f'.include "{os.path.relpath(netlist, folder)}"']
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
        if not match:
            body.append(linked(line, folder))
            continue
        path = Path(match[1])
        if path.parent.name == "circuits" and path.stem.lower() in cells:
            continue
        (folder / path.name).write_text(linked((ROOT / path).read_text(), folder))
        body.append(f'.include "{path.name}"')
    text = "\n".join([lines[0], *body]) + "\n"
    return flattened(text) if flat else text


@dataclass
class Simulator:
    folder:  Path
    header:  str
    netlist: str
    cells:   set
    seconds: dict = field(default_factory=dict)
    flat:    bool = False

    def run(self, name, source):
        """Run one deck in the run folder and return its log."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(localized(source, self.header, self.netlist, self.folder, self.cells, self.flat))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=self.folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.seconds[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {name}.log")
        check_log(name, log)
        return log


# ------------------------------------------------------------------------------
# Capacitors from the simulated netlist
# ------------------------------------------------------------------------------
def drawn_mdac(netlist_text):
    """Whether the netlist holds the MDAC flat, as extracted, rather than as
    instances of its schematic's cells."""
    match = re.search(r"^\s*\.subckt\s+mdac\s(.*?)^\s*\.ends", netlist_text, re.M | re.I | re.S)
    return bool(match) and not re.search(r"\scapacitor_array\s*$", match[1], re.M | re.I)


def array_capacitances(netlist_text, header, folder):
    """Each unit's and Cf's capacitance to its summing node, and one unit
    device's mismatch sigma, both in F."""
    if drawn_mdac(netlist_text):
        netlist = array_match.read_netlist(netlist_text, "mdac")
        feedback = array_match.MDAC_FEEDBACK
    else:
        netlist = array_match.read_netlist(netlist_text)
        feedback = array_match.FEEDBACK
    values, (width, length) = array_match.mim_values(netlist, header, folder)
    total = array_match.capacitances(netlist, lambda w, l: values[(w, l)], feedback)

    # effective area from one micron more on each side, so the kit's dw is
    # taken at the corner: C = Ca (w + dw)(l + dw)
    unit = values[(width, length)]
    wider = array_match.mim_value(header, folder, width + 1, length)
    longer = array_match.mim_value(header, folder, width, length + 1)
    area = (unit / (wider - unit)) * (unit / (longer - unit))
    sigma = unit * MIM_MISMATCH / math.sqrt(area)
    return total, sigma


# ------------------------------------------------------------------------------
# Block runs, model and comparison
# ------------------------------------------------------------------------------
def environment():
    try:
        corner = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in
                  ("dir", "header", "netlist", "vdd", "vref", "vcm", "fclk", "temp")}
        for name in ("vdd", "vref", "vcm", "fclk", "temp"):
            corner[name] = float(corner[name])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise BenchError(f"a corner value is not a number: {error}") from None
    return corner


def measure(corner):
    folder = Path(corner["dir"])
    netlist_text = Path(corner["netlist"]).read_text()
    simulator = Simulator(folder, corner["header"], corner["netlist"], cells_of(netlist_text),
                          flat=drawn_mdac(netlist_text))
    figures = {}

    total, device_sigma = array_capacitances(netlist_text, corner["header"], folder)

    log = simulator.run("ota", ROOT / "benches" / "ota.sp")
    figures["ota_gain_db"] = figure(log, "dc_gain_db")

    log = simulator.run("loop", ROOT / "benches" / "loop.sp")
    for name in ("loop_unity_mhz", "phase_margin_deg", "feedback_factor", "loop_gain_db"):
        figures[name] = figure(log, name)

    log = simulator.run("thresholds", ROOT / "benches" / "thresholds.sp")
    trips = trip_errors(log)

    log = simulator.run("noise", ROOT / "model" / "noise.sp")
    sampled_charge = figure(log, "sampled_charge_c")
    output_noise = figure(log, "output_noise_v")

    simulator.run("staircase", ROOT / "benches" / "staircase.sp")
    transistors = staircase.evaluate(read_wrdata(folder / "staircase.txt"), corner["vdd"], corner["vref"])

    # noise to the input: the charge over the eight units, the output over the gain
    units_p = tuple(total[f"BP{k}"] for k in range(1, 9))
    units_n = tuple(total[f"BN{k}"] for k in range(1, 9))
    units = (sum(units_p) + sum(units_n)) / 2
    feedback = (total["OUTP"] + total["OUTN"]) / 2
    sampled = sampled_charge / units
    amplified = output_noise * feedback / units

    # in-circuit loop gain from the OTA's gain at 0.35 V and the loop's beta
    gain = 10 ** (figures["ota_gain_db"] / 20)

    stage = model.Stage(
        vref=corner["vref"], vcm=corner["vcm"],
        units_p=units_p, units_n=units_n, feedback_p=total["OUTP"], feedback_n=total["OUTN"],
        loop_gain=gain * figures["feedback_factor"],
        unity_hz=figures["loop_unity_mhz"] * 1e6, phase_margin_deg=figures["phase_margin_deg"],
        settling_s=model.settling_time(corner["fclk"]), trip_errors=trips,
        noise_rms=math.hypot(sampled, amplified))
    return stage, figures, transistors, device_sigma, (sampled, amplified), simulator.seconds


def report(corner, stage, figures, transistors, device_sigma, noise, seconds):
    """Every line that the bench prints, agreement and SNDR last."""
    levels = staircase.levels(corner["vref"])
    model_errors = [error * 1e3 for error in model.residue_error(stage, levels)]
    transistor_errors = transistors["point_errors_mv"]
    if len(transistor_errors) != len(levels):
        raise BenchError(f"{len(transistor_errors)} staircase points, {len(levels)} expected")
    agreement = max(abs(a - b) for a, b in zip(model_errors, transistor_errors))

    def sndr(of, seed):
        return model.converter_sndr(of, count=SAMPLES, rate=corner["fclk"], frequency=SINE_HZ,
                                    level_db=LEVEL_DB, seed=seed)

    sampled, amplified = noise
    lines = [
        "unit capacitances P in fF (extracted): " + " ".join(f"{c * 1e15:.4f}" for c in stage.units_p),
        "unit capacitances N in fF (extracted): " + " ".join(f"{c * 1e15:.4f}" for c in stage.units_n),
        f"feedback_p_ff = {stage.feedback_p * 1e15:.4f}",
        f"feedback_n_ff = {stage.feedback_n * 1e15:.4f}",
        f"ota_gain_db = {figures['ota_gain_db']:.6g}",
        f"feedback_factor = {figures['feedback_factor']:.6g}",
        f"loop_gain_db = {figures['loop_gain_db']:.6g}",
        f"static_loop_gain_db = {20 * math.log10(stage.loop_gain):.6g}",
        f"loop_unity_mhz = {figures['loop_unity_mhz']:.6g}",
        f"phase_margin_deg = {figures['phase_margin_deg']:.6g}",
        f"settling_ns = {stage.settling_s * 1e9:.6g}",
        f"settling_left_ppm = {model.settling_fraction(stage) * 1e6:.6g}",
        "comparator trip errors in mV (schematic, nominal): " + " ".join(f"{e * 1e3:+.1f}" for e in stage.trip_errors),
        "kT/C of the eight units alone by formula, 2kT / sum Cu, for comparison:",
        f"ktc_units_uv = {model.sampled_ktc(sum(stage.units_p), corner['temp']) * 1e6:.4g}",
        "noise is a .noise estimate (ngspice has no periodic noise analysis), rms and input-referred:",
        f"noise_estimate_sampling_uv = {sampled * 1e6:.4g}",
        f"noise_estimate_amplification_uv = {amplified * 1e6:.4g}",
        f"noise_estimate_uv = {stage.noise_rms * 1e6:.4g}",
        "point errors in mV, transistors: " + " ".join(f"{e:+.3f}" for e in transistor_errors),
        "point errors in mV, model:       " + " ".join(f"{e:+.3f}" for e in model_errors),
        f"staircase_error_mv = {transistors['residue_error_mv']:.4g}",
        f"staircase_code_errors = {transistors['code_errors']}",
        f"staircase_in_circuit_gain_db = {transistors['ota_gain_in_circuit_db']:.4g}",
        f"model_error_mv = {max(abs(e) for e in model_errors):.4g}",
        f"mim_unit_sigma_pct = {100 * device_sigma / stage.units_p[0]:.4g}",
    ]
    for seed in MISMATCH_SEEDS:
        value = sndr(model.with_mismatch(stage, device_sigma, seed), NOISE_SEED)
        lines.append(f"sndr_mismatch_seed{seed}_db = {value:.4g}")
    lines.append("CPU seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in seconds.items()))
    lines.append(f"agreement_mv = {agreement:.4g}")
    lines.append(f"sndr_db = {sndr(stage, NOISE_SEED):.4g}")
    return lines


def main():
    try:
        corner = environment()
        measured = measure(corner)
        lines = report(corner, *measured)
    except (BenchError, MatchError, MeasureError, model.ModelError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    write_record(Path(corner["dir"]) / "model_codes.txt", measured[0], corner)
    return 0


def write_record(path, stage, corner):
    """The converter's codes for the sine that sndr_db reads, for the datasheet's spectrum."""
    codes, cycles = model.converter_record(stage, count=SAMPLES, rate=corner["fclk"], frequency=SINE_HZ,
                                           level_db=LEVEL_DB, seed=NOISE_SEED)
    path.write_text(f"# cycles {cycles}\n" + "\n".join(str(value) for value in codes) + "\n")


if __name__ == "__main__":
    sys.exit(main())
