#!/usr/bin/env python3
# ==============================================================================
# array_match.py  extracted unit match of the capacitor array
# ==============================================================================

import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

CELL = "capacitor_array"
MIM = "sky130_fd_pr__cap_mim_m3_1"
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$", re.I)
UNITS = {**{f"BP{k}": "SUMP" for k in range(1, 9)}, **{f"BN{k}": "SUMN" for k in range(1, 9)}}
FEEDBACK = {"OUTP": "SUMP", "OUTN": "SUMN"}
DEVICES = {**{net: 1 for net in UNITS}, "OUTP": 2, "OUTN": 2}

# The drawn MDAC holds the array with its outputs named as the stage's
MDAC_FEEDBACK = {"RESP": "SUMP", "RESN": "SUMN"}
JOINING_OHMS = 1e6
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class MatchError(Exception):
    """The netlist can't give the figures."""


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def number(word):
    """A SPICE number with an optional scale suffix and unit letters."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise MatchError(f"not a number: {word}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip() if not raw.lstrip().startswith("*") else ""
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise MatchError(f"a continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(text, cell=CELL):
    """Ports, MIM devices (top, bottom, w, l, m) and capacitors (a, b, farads) of one subcircuit.

    Transistors are passed over only in a cell other than the array, such as
    the drawn MDAC that holds it.
    """
    ports, mims, capacitors, resistors = None, [], [], []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if cell.lower() != CELL:
            # Magic writes the MDAC's inner nets in lower case; SPICE names are not case-sensitive
            words = [words[0], *(word if "=" in word or word.lower().startswith("sky130") else word.upper()
                                 for word in words[1:])]
        if key == ".subckt":
            if words[1].lower() == cell.lower():
                if ports is not None:
                    raise MatchError(f"{cell} is defined twice")
                ports, inside = [word for word in words[2:] if "=" not in word], True
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if key[0] == "c" and len(words) >= 4:
            capacitors.append((words[1], words[2], number(words[3])))
        elif key[0] == "r" and len(words) >= 4:
            resistors.append((words[1], words[2], number(words[3])))
        elif key[0] == "x" and len(words) >= 4 and words[3].lower() == MIM.lower():
            values = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in values or "l" not in values or len(values) != len(words[4:]):
                raise MatchError(f"a MIM device without plain w and l: {line}")
            mims.append((words[1], words[2], number(values["w"]), number(values["l"]), number(values.get("m", "1"))))
        elif key[0] == "x" and cell.lower() != CELL and any(TRANSISTOR.match(word) for word in words[1:]):
            continue
        else:
            raise MatchError(f"a line that is no MIM device, capacitor or resistor: {line}")
    if ports is None:
        raise MatchError(f"no subcircuit {cell}")
    if inside:
        raise MatchError(f"{cell} has no .ends")
    return ports, mims, capacitors, resistors


def joined(resistors):
    """Net pieces joined by wire resistance, each named by its first piece."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for a, b, ohms in resistors:
        if ohms < JOINING_OHMS and "0" not in (a, b):
            parent[find(b)] = find(a)
    return find


# ------------------------------------------------------------------------------
# Unit capacitances
# ------------------------------------------------------------------------------
def capacitances(netlist, mim_farads, feedback=None):
    """Capacitance of each bottom-plate net to its summing node, MIM devices and coupling, in F.

    The figures are keyed by the array's own names, so the MDAC's RESP and RESN
    come back as OUTP and OUTN.
    """
    ports, mims, capacitors, resistors = netlist
    feedback = feedback or FEEDBACK
    if feedback is FEEDBACK:
        missing = [net for net in [*DEVICES, "SUMP", "SUMN"] if net not in ports]
    else:
        named = set(ports) | {net for mim in mims for net in mim[:2]}
        missing = [net for net in [*UNITS, *feedback, "SUMP", "SUMN"] if net not in named]
    if missing:
        raise MatchError(f"nets missing: {' '.join(missing)}")
    as_array = dict(zip(feedback, FEEDBACK))
    net_of = joined(resistors)
    wanted = {frozenset((net_of(bottom), net_of(top))): as_array.get(bottom, bottom)
              for bottom, top in {**UNITS, **feedback}.items()}
    if len(wanted) != len(DEVICES):
        raise MatchError("two bottom-plate nets are joined")
    total = dict.fromkeys(DEVICES, 0.0)
    devices = dict.fromkeys(DEVICES, 0)
    for top, bottom, width, length, count in mims:
        net = wanted.get(frozenset((net_of(top), net_of(bottom))))
        if net:
            total[net] += count * mim_farads(width, length)
            devices[net] += count
    for a, b, farads in capacitors:
        net = wanted.get(frozenset((net_of(a), net_of(b))))
        if net:
            total[net] += farads
    wrong = [f"{net} has {devices[net]:g}" for net in DEVICES if devices[net] != DEVICES[net]]
    if wrong:
        raise MatchError(f"MIM devices to the summing node: {', '.join(wrong)} (units 1, feedback 2)")
    return total


def figures(total, mim_unit):
    """Worst unit against the mean of the sixteen, and each side's feedback against two units."""
    units = [total[net] for net in UNITS]
    mean = sum(units) / len(units)
    worst = max(units, key=lambda value: abs(value - mean))
    feedback = []
    for side, summing in FEEDBACK.items():
        side_mean = sum(total[net] for net, node in UNITS.items() if node == summing) / 8
        feedback.append(100 * (total[side] - 2 * side_mean) / (2 * side_mean))
    wiring = [value - mim_unit for value in units]
    return {"unit_deviation_pct": 100 * abs(worst - mean) / mean,
            "cf_deviation_pct": max(abs(value) for value in feedback),
            "unit_mean_ff": mean * 1e15,
            "unit_wiring_ff": sum(wiring) / len(wiring) * 1e15,
            "unit_wiring_spread_ff": (max(wiring) - min(wiring)) * 1e15}


# ------------------------------------------------------------------------------
# MIM value at the corner
# ------------------------------------------------------------------------------
def mim_value(header, folder, width, length):
    """One MIM device's capacitance from a 1 MHz AC run with the corner's models."""
    deck = folder / f"mim_{width:g}x{length:g}.sp"
    deck.write_text(f"""* MIM unit at the corner
.include "{os.path.relpath(header, folder)}"
XC TOP BOTTOM {MIM} w={width:g} l={length:g}
VTOP TOP 0 dc 0 ac 1
VBOTTOM BOTTOM 0 dc 0
.control
set num_threads=1
ac lin 1 1meg 1meg
let farads = abs(imag(i(vbottom))) / (2 * pi * 1e6)
print farads
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    (folder / f"{deck.stem}.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^farads\s*=\s*(\S+)", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1:
        raise MatchError(f"ngspice gave no MIM value (exit {done.returncode}); see {deck.stem}.log")
    value = number(found[0])
    if not 1e-15 < value < 1e-11:
        raise MatchError(f"MIM value {value:g} F is out of range")
    return value


def mim_values(netlist, header, folder):
    """Each drawn MIM size's value at the corner, and the size most devices share.

    A unit drawn to another size gets its own value, so it reads as a deviation.
    """
    drawn = Counter((width, length) for _, _, width, length, _ in netlist[1])
    if not drawn:
        raise MatchError("no MIM device in the array")
    values = {size: mim_value(header, folder, *size) for size in drawn}
    return values, drawn.most_common(1)[0][0]


def main():
    try:
        netlist_path, header = Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_HEADER"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        print(f"array_match: {missing} is not set", file=sys.stderr)
        return 2
    try:
        netlist = read_netlist(netlist_path.read_text())
        values, common = mim_values(netlist, header, folder)
        unit = values[common]
        total = capacitances(netlist, lambda width, length: values[(width, length)])
        for name, value in figures(total, unit).items():
            print(f"{name} = {value:.6g}")
    except (OSError, MatchError) as problem:
        print(f"array_match: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
