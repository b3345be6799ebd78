#!/usr/bin/env python3
"""Device voltage stress"""

import argparse
from dataclasses import dataclass
import re
import sys
from pathlib import Path

# Ratings from the ORIVA architecture, Device ratings
HV_GATE_SOURCE = 5.5
HV_DRAIN_SOURCE = 10.5
HV_GATE_DRAIN = 10.5
HV_BODY_SOURCE = 5.5
LV_ANY_PAIR = 1.95
MIM_PLATES = 5.0
WELL_SUBSTRATE = 16.0
POLY_BODY = 10.5
FORWARD_BIAS = 0.4
# The kit's 5 V vertical PNP, which the architecture does not list: every terminal pair at its 5.0 V
PNP_ANY_PAIR = 5.0

LIMITS = {
    "hvn": {"gs": HV_GATE_SOURCE, "gd": HV_GATE_DRAIN, "ds": HV_DRAIN_SOURCE, "bs": HV_BODY_SOURCE},
    "hvp": {"gs": HV_GATE_SOURCE, "gd": HV_GATE_DRAIN, "ds": HV_DRAIN_SOURCE, "bs": HV_BODY_SOURCE, "well": WELL_SUBSTRATE},
    "lvn": {pair: LV_ANY_PAIR for pair in ("gs", "gd", "ds", "gb", "sb", "db")},
    "lvp": {pair: LV_ANY_PAIR for pair in ("gs", "gd", "ds", "gb", "sb", "db")},
    "mim": {"plates": MIM_PLATES},
    "poly": {"body": POLY_BODY},
    "pnp": {pair: PNP_ANY_PAIR for pair in ("eb", "cb", "ce")},
}
GROUNDS = {"0", "gnd", "vss"}


class StressError(Exception):
    pass


@dataclass
class Worst:
    share: float
    where: tuple
    well: float
    plates: float
    forward_startup: float
    forward_startup_device: str
    forward_settled: float
    forward_settled_device: str


def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, model)])} for every .subckt in the files."""
    found = {}
    for path in paths:
        text = Path(path).read_text(errors="replace")
        text = re.sub(r"\n\+", " ", text)
        current = None
        for raw in text.split("\n"):
            line = re.sub(r"\s(\$\s|;).*", "", raw).strip()
            if not line or line[0] == "*":
                continue
            words = [word for word in line.split() if "=" not in word]
            first = words[0].lower()
            if first == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:]], [])
            elif first.startswith(".ends"):
                current = None
            elif current and first[0] == "x":
                found[current][1].append((first, [word.lower() for word in words[1:-1]], words[-1].lower()))
    return found


def device_kind(model):
    name = model.removeprefix("sky130_fd_pr__")
    if re.match(r"[np]fet_g5v0d10v5$", name):
        return "hv"
    if re.match(r"[np]fet_01v8(_hvt|_lvt)?$", name):
        return "lv"
    if name.startswith("cap_mim_m3_"):
        return "mim"
    if re.match(r"res_(x)?high_po", name):
        return "poly"
    if re.match(r"pnp_05v5_", name):
        return "pnp"
    raise StressError(f"no rating is known for the kit device {model}")


def flatten(subcircuits, cell, prefix, nodes, devices):
    """Append (path, kind, polarity, {terminal: node}) for every kit device below the cell."""
    ports, elements = subcircuits[cell]
    if len(ports) != len(nodes):
        raise StressError(f"{prefix} connects {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
    names = dict(zip(ports, nodes))

    def node(local):
        if local in names:
            return names[local]
        return "0" if local in GROUNDS else f"{prefix}.{local}"

    for instance, local_nodes, model in elements:
        path = f"{prefix}.{instance}"
        outer = [node(one) for one in local_nodes]
        if model.startswith("sky130_fd_pr__"):
            kind = device_kind(model)
            terminals = {"mim": ("c0", "c1"), "poly": ("r0", "r1", "b"), "pnp": ("c", "b", "e")}.get(kind, ("d", "g", "s", "b"))
            polarity = "p" if "pfet" in model else "n"
            devices.append((path, kind, polarity, dict(zip(terminals, outer))))
        elif model in subcircuits:
            flatten(subcircuits, model, path, outer, devices)
        else:
            raise StressError(f"{path} uses {model}, which none of the netlists defines")


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def measures(path, kind, polarity, terminals):
    """ngspice lines that leave one line of worst magnitudes for the device in stress.txt."""
    v = {terminal: voltage(node) for terminal, node in terminals.items()}
    lines, fields = [], []
    if kind in ("hv", "lv"):
        # Take as source the channel terminal nearer the body, at each time point
        near = f"(abs({v['b']}-{v['s']}) le abs({v['b']}-{v['d']}))"
        lines.append(f"let st_s = {near}*{v['s']} + (1-{near})*{v['d']}")
        lines.append(f"let st_d = {near}*{v['d']} + (1-{near})*{v['s']}")
        pairs = {"gs": f"{v['g']}-st_s", "gd": f"{v['g']}-st_d", "ds": f"st_d-st_s"}
        if kind == "lv":
            pairs |= {"gb": f"{v['g']}-{v['b']}", "sb": f"st_s-{v['b']}", "db": f"st_d-{v['b']}"}
        for name, expression in pairs.items():
            lines.append(f"let st_{name} = vecmax(abs({expression}))")
            fields.append(name)
        reverse = f"{v['b']}-st_s" if polarity == "p" else f"st_s-{v['b']}"
        forward = f"st_s-{v['b']}" if polarity == "p" else f"{v['b']}-st_s"
        drain_forward = f"st_d-{v['b']}" if polarity == "p" else f"{v['b']}-st_d"
        lines.append(f"let st_bs = vecmax({reverse})")

        # Split forward bias into start-up and the settled window
        lines.append(f"let st_fwdsource = {forward}")
        lines.append(f"let st_fwddrain = {drain_forward}")
        lines.append("let st_fwdworst = (st_fwdsource gt st_fwddrain)*st_fwdsource + (st_fwdsource le st_fwddrain)*st_fwddrain")
        lines.append("let st_fwd = vecmax(st_fwdworst*(1-st_settled))")
        lines.append("let st_fwdl = vecmax(st_fwdworst*st_settled)")
        fields += ["bs", "fwd", "fwdl"]
        if kind == "hv" and polarity == "p":
            lines.append(f"let st_well = vecmax({v['b']})")
            fields.append("well")
    elif kind == "mim":
        lines.append(f"let st_plates = vecmax(abs({v['c0']}-{v['c1']}))")
        fields.append("plates")
    elif kind == "pnp":
        for name, (one, other) in {"eb": ("e", "b"), "cb": ("c", "b"), "ce": ("c", "e")}.items():
            lines.append(f"let st_{name} = vecmax(abs({v[one]}-{v[other]}))")
            fields.append(name)
    else:
        lines.append(f"let st_body = vecmax(abs({v['b']}-{v['r0']}))")
        lines.append(f"let st_bodyr1 = vecmax(abs({v['b']}-{v['r1']}))")
        lines.append("let st_body = (st_body gt st_bodyr1)*st_body + (st_body le st_bodyr1)*st_bodyr1")
        fields.append("body")
    values = " ".join(f"{name} $&st_{name}" for name in fields)
    label = kind + polarity if kind in ("hv", "lv") else kind
    lines.append(f'echo "{path} {label} {values}" >> stress.txt')

    # A let on a missing node keeps the old vector without stopping, so drop every vector here.
    # A node that the simulation lacks then leaves an empty field, which the judge refuses.
    made = sorted({line.split()[1] for line in lines if line.startswith("let ")})
    lines.append("unlet " + " ".join(made))
    return lines


def plan(arguments):
    subcircuits = read_subcircuits(arguments.netlist)
    top = arguments.top.lower()
    if top not in subcircuits:
        raise StressError(f"no .subckt {arguments.top} in the netlists")
    nodes = arguments.nodes.lower().split() if arguments.nodes else ["0" if port in GROUNDS else port for port in subcircuits[top][0]]
    devices = []
    flatten(subcircuits, top, arguments.instance.lower(), nodes, devices)
    lines = [
        "* Device stress measures, written by scripts/stress.py plan",
        "echo stress > stress.txt",
        f"let st_settled = time ge (vecmax(time) - {arguments.settled})",
    ]
    for device in devices:
        lines += measures(*device)
    lines.append("unlet st_settled")
    lines.append(f'echo "devices {len(devices)}" >> stress.txt')
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"stress plan: {len(devices)} devices into {arguments.out}")

    # List every node that the measures read, for a bench that saves no more
    if arguments.saves:
        nodes = sorted({node for *_, terminals in devices for node in terminals.values() if node != "0"})
        groups = [nodes[start:start + 40] for start in range(0, len(nodes), 40)]
        Path(arguments.saves).write_text("".join("save " + " ".join(group) + "\n" for group in groups))
        print(f"stress plan: {len(nodes)} nodes into {arguments.saves}")


def read_results(text):
    """[(path, kind, {field: value})] from stress.txt; anything unexpected is an error."""
    lines = [line.split() for line in text.strip().split("\n")]
    if not lines or lines[0] != ["stress"]:
        raise StressError("stress.txt does not start with its header line")
    if len(lines) < 2 or len(lines[-1]) != 2 or lines[-1][0] != "devices":
        raise StressError("stress.txt has no closing device count, so the run stopped early")
    results = []
    for words in lines[1:-1]:
        if len(words) < 4 or len(words) % 2:
            raise StressError(f"garbled stress line: {' '.join(words)}")
        path, kind, rest = words[0], words[1], words[2:]
        if kind not in LIMITS:
            raise StressError(f"unknown device kind {kind} for {path}")
        fields = {}
        for name, value in zip(rest[::2], rest[1::2]):
            try:
                fields[name] = float(value)
            except ValueError:
                raise StressError(f"{path}: {name} is not a number: {value}") from None
            if fields[name] != fields[name]:
                raise StressError(f"{path}: {name} is not a number: {value}")
        expected = set(LIMITS[kind]) | ({"bs", "fwd", "fwdl"} if kind[:2] in ("hv", "lv") else set())
        if set(fields) != expected:
            raise StressError(f"{path}: fields {sorted(fields)} where {sorted(expected)} were expected")
        results.append((path, kind, fields))
    if len(results) != int(lines[-1][1]):
        raise StressError(f"stress.txt holds {len(results)} devices but its count says {lines[-1][1]}")
    return results


def worst(results):
    """Worst share of a rating in %, its device and field, and the worst well, plate and forward figures."""
    share, where = -1.0, ("", "")
    well = plates = startup = settled = 0.0
    startup_device = settled_device = ""
    for path, kind, fields in results:
        for name, value in fields.items():
            if name == "fwd":
                if value > startup:
                    startup, startup_device = value, path
                continue
            if name == "fwdl":
                if value > settled:
                    settled, settled_device = value, path
                continue
            limit = LIMITS[kind].get(name, LV_ANY_PAIR if name == "bs" else None)
            if value / limit * 100 > share:
                share, where = value / limit * 100, (path, name)
            if name == "well":
                well = max(well, value)
            if name == "plates":
                plates = max(plates, value)
    if share < 0:
        raise StressError("no device was measured")
    return Worst(share, where, well, plates, startup, startup_device, settled, settled_device)


def judge(arguments):
    path = Path(arguments.results)
    if not path.is_file():
        raise StressError(f"{path} is missing, so the stress measures did not run")
    found = worst(read_results(path.read_text()))
    print(f"stress worst device: {found.where[0]} {found.where[1]}")
    print(f"stress forward start-up device: {found.forward_startup_device or 'none'}")
    print(f"stress forward settled device: {found.forward_settled_device or 'none'}")
    print(f"stress_pct = {found.share:.3f}")
    print(f"well_max_v = {found.well:.4f}")
    print(f"cap_plates_max_v = {found.plates:.4f}")
    print(f"forward_bias_mv = {max(found.forward_startup, found.forward_settled) * 1000:.1f}")
    print(f"forward_startup_mv = {found.forward_startup * 1000:.1f}")
    print(f"forward_settled_mv = {found.forward_settled * 1000:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    planner = commands.add_parser("plan", help="write the ngspice measures for every kit device below a top cell")
    planner.add_argument("--top", required=True)
    planner.add_argument("--instance", required=True, help="the top cell's instance name in the bench")
    planner.add_argument("--nodes", help="the bench's nodes on the top cell's ports, in order (default: the port names, ground as 0)")
    planner.add_argument("--out", required=True)
    planner.add_argument("--saves", help="also write ngspice save commands for the nodes that the measures read")
    planner.add_argument("--settled", default="20u", help="the last stretch of the run whose forward bias counts as settled (default: 20u)")
    planner.add_argument("netlist", nargs="+")
    judging = commands.add_parser("judge", help="read stress.txt and print the worst share of a rating")
    judging.add_argument("results")
    arguments = parser.parse_args(argv)
    try:
        (plan if arguments.command == "plan" else judge)(arguments)
    except (StressError, OSError) as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
