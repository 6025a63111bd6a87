import math
import re
from pathlib import Path

import numpy as np

GATE_LENGTH_NM = 20


class MismatchError(Exception):
    pass


def _length_nm(text):
    match = re.search(r"\bl\s*=\s*([0-9.eE+-]+)\s*(n|u)?\b", text, re.I)
    if not match:
        return None
    value = float(match[1])
    unit = (match[2] or "").lower()
    return value * 1000 if unit == "u" else value if unit == "n" else value * 1e9


def fin_count(text, gate_length_nm=GATE_LENGTH_NM):
    """Fins that share one device's offset: nfin, times its gates in series when it is longer than one gate.

    A long device stands for a series stack of minimum gates (the dac's k=60 stacks), and every fin of
    the stack carries its own offset, so the stack averages nfin times its gate count of them."""
    match = re.search(r"\bnfin\s*=\s*(\d+)\b", text, re.I)
    if not match or int(match[1]) < 1:
        raise MismatchError(f"device without a fin count: {text.split()[0] if text.split() else text!r}")
    fins = int(match[1])
    if gate_length_nm is None:
        return fins
    length = _length_nm(text)
    gates = 1 if length is None else max(1, round(length / gate_length_nm))
    return fins * gates


def seeded_netlist(netlist_path, seed, out_path, sigma_mv=20, gate_length_nm=GATE_LENGTH_NM):
    """Copy of a netlist with delvtrand on every N device, sigma_mv/sqrt(fins) times a Gaussian draw.

    Draws come from one generator seeded with seed, one per device in file order. Every instance of a
    subcircuit shares its devices' draws. gate_length_nm=None counts nfin alone. Returns the offsets in
    volts by device name (subcircuit-qualified)."""
    lines = Path(netlist_path).read_text().splitlines()
    rng = np.random.default_rng(seed)
    devices = []
    subckt = ""
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1:
            subckt = fields[1]
        elif word == ".ends":
            subckt = ""
        elif word.startswith("n"):
            last = index
            while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
                last += 1
            devices.append((f"{subckt}.{fields[0]}" if subckt else fields[0], index, last))
    if not devices:
        raise MismatchError(f"{netlist_path} holds no N device")

    offsets = {}
    for name, first, last in devices:
        text = " ".join(lines[first:last + 1])
        sigma = sigma_mv * 1e-3 / math.sqrt(fin_count(text, gate_length_nm))
        offset = sigma * rng.standard_normal()
        offsets[name] = offset
        for number in range(first, last + 1):
            lines[number] = re.sub(r"\s+delvtrand\s*=\s*\S+", "", lines[number], flags=re.I)
        lines[last] = f"{lines[last]} delvtrand={offset:.6e}"
    Path(out_path).write_text("\n".join(lines) + "\n")
    return offsets


def own_copies(netlist_path, parents, out_path):
    """Copy of a netlist in which every subcircuit instance inside the named parents gets its own copy of
    its subcircuit, named after the parent and the instance, so that seeded_netlist draws for each instance.

    A line of identical cells written as one cell subcircuit would otherwise repeat one draw in every cell
    and hide the cells' mismatch. Instances nested deeper are copied in the same way. Returns the names of
    the copies made."""
    lines = Path(netlist_path).read_text().splitlines()
    bodies = {}
    order = []
    current = None
    for line in lines:
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word == ".subckt" and len(fields) > 1:
            current = fields[1]
            bodies[current.lower()] = [line]
            order.append(current.lower())
        elif current is not None:
            bodies[current.lower()].append(line)
            if word == ".ends":
                current = None
    missing = [parent for parent in parents if parent.lower() not in bodies]
    if missing:
        raise MismatchError(f"{netlist_path} has no subcircuit {', '.join(missing)}")

    made = {}

    def expand(name, prefix):
        body = bodies[name]
        out = []
        for line in body:
            fields = line.split()
            if fields and fields[0].lower().startswith("x") and fields[-1].lower() in bodies:
                child = fields[-1].lower()
                copy = f"{prefix}_{fields[0].lower()}_{child}"
                if copy not in made:
                    made[copy] = None
                    made[copy] = expand(child, copy)
                line = " ".join(fields[:-1] + [copy])
            out.append(line)
        return out

    result = []
    for name in order:
        body = bodies[name]
        if name in (parent.lower() for parent in parents):
            body = expand(name, name)
        result += body
    for copy, body in made.items():
        ends = [f".ends {copy}" if line.split()[:1] == [".ends"] or line.lower().startswith(".ends") else line
                for line in body[1:]]
        result += [body[0].replace(body[0].split()[1], copy, 1), *ends]
    Path(out_path).write_text("\n".join(result) + "\n")
    return list(made)
