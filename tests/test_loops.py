import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "yarrow_cfia.spice"
LOOPS = ROOT / "benches" / "loops.spice"

# elements of the stability and noise decks that close a broken loop again
BREAKS = ("vinj_", "rlink_")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def top_body(text):
    lines = logical_lines(text)
    header = lines[0].split()
    if header[0].lower() != ".subckt" or lines[-1].split()[0].lower() != ".ends":
        raise ValueError("the top is not one subcircuit")
    return header[2:], lines[1:-1]


def instances(lines):
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        found[words[0].lower()] = (nets[-1], nets[:-1])
    return found


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def loop_wiring(text):
    nets = Nets()
    nets.join("vss", "0")
    lines = logical_lines(text)
    for line in lines:
        words = line.split()
        if words[0].lower().startswith(BREAKS):
            nets.join(words[1], words[2])
    return {name: (cell, [nets.find(net) for net in ports]) for name, (cell, ports) in instances(lines).items()}


def compare(top_text, loops_text):
    ports, body = top_body(top_text)
    top = instances(body)
    loops = loop_wiring(loops_text)
    if not top:
        raise ValueError("the top has no instances")
    problems = []
    if set(top) != set(loops):
        problems.append(f"instances differ: {sorted(set(top) ^ set(loops))}")
    mapping = {}
    for name in sorted(set(top) & set(loops)):
        top_cell, top_nets = top[name]
        loop_cell, loop_nets = loops[name]
        if top_cell != loop_cell:
            problems.append(f"{name}: {top_cell} in the top, {loop_cell} in the loops deck")
            continue
        if len(top_nets) != len(loop_nets):
            problems.append(f"{name}: {len(top_nets)} ports in the top, {len(loop_nets)} in the loops deck")
            continue
        for index, (top_net, loop_net) in enumerate(zip(top_nets, loop_nets)):
            if mapping.setdefault(loop_net, top_net) != top_net:
                problems.append(f"{name} port {index + 1}: {loop_net} stands for both {mapping[loop_net]} and {top_net}")
    reverse = {}
    for loop_net, top_net in mapping.items():
        if reverse.setdefault(top_net, loop_net) != loop_net:
            problems.append(f"top net {top_net} is split into {reverse[top_net]} and {loop_net}")
    return problems


def test_loops_deck_wires_the_top():
    assert compare(TOP.read_text(), LOOPS.read_text()) == []


def test_swapped_nets_are_found():
    text = LOOPS.read_text().replace("sopa sona cmca intpa intna", "sona sopa cmca intpa intna")
    assert compare(TOP.read_text(), text)


def test_break_left_open_is_found():
    text = LOOPS.read_text().replace("vinj_miller cm2 out", "vopen_miller cm2 out")
    assert compare(TOP.read_text(), text)


def test_missing_instance_is_found():
    text = "\n".join(line for line in LOOPS.read_text().splitlines() if not line.startswith("xcmfb_b"))
    assert compare(TOP.read_text(), text)


def test_garbled_top_fails():
    with pytest.raises(ValueError):
        compare("xstage_a a b pp_stage\n", LOOPS.read_text())
