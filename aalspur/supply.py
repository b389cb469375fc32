# ==============================================================================
# supply.py  Supply current and energy of each block group
# ==============================================================================

import re
from typing import NamedTuple

from aalspur.netlist import logical_lines
from aalspur.pad import UI, PadError, checked, mean_over, supply_energy

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

REST_LIMIT = 1e-3
AMMETER    = "vsupply_"


class SupplyError(PadError):
    pass


class Share(NamedTuple):
    power: float
    energy: float


class Breakdown(NamedTuple):
    total: Share
    groups: dict
    rest: Share


# ------------------------------------------------------------------------------
# Netlist with ammeters
# ------------------------------------------------------------------------------

def _subcircuits(lines):
    """Ports, end line and instances of every subcircuit, by lower-case name."""
    found, current = {}, None
    for index, line in enumerate(lines):
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            if current is not None:
                raise SupplyError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1]
            if current in found:
                raise SupplyError(f"subcircuit {current} is defined twice")
            found[current] = {"ports": fields[2:], "end": None, "elements": {}}
        elif fields[0] == ".ends":
            if current is None:
                raise SupplyError(f"line {index + 1} closes no subcircuit")
            found[current]["end"] = index
            current = None
        elif current is not None and fields[0][0] not in "*.":
            elements = found[current]["elements"]
            if fields[0] in elements:
                raise SupplyError(f"{fields[0]} appears twice in {current}")
            elements[fields[0]] = index
    if current is not None:
        raise SupplyError(f"subcircuit {current} is never closed")
    return found


def _instance(line):
    """Nodes and cell of a subcircuit instance line, parameters left out."""
    fields = [field for field in line.lower().split() if "=" not in field]
    return fields[1:-1], fields[-1]


def ammeter_netlist(text, groups, top, instance, supply="vdd"):
    """Netlist with a zero-volt source feeding each group, and the vector of each source's current.

    groups maps a group name to instance paths below the subcircuit top, which
    the deck places as instance (xtx.xdrv is xdrv inside the top's xtx). Every
    instance of a group sits in one subcircuit, and its supply pin moves to a
    net of the group's own, fed by the source at the end of that subcircuit. An
    element that still reaches the supply fails, unless it is an instance whose
    own subcircuit feeds groups, so no path from the supply is left unmeasured.
    The current vector flows from the supply into the group.
    """
    lines = logical_lines(text)
    cells = _subcircuits(lines)
    top, instance, supply = top.lower(), instance.lower(), supply.lower()
    if top not in cells:
        raise SupplyError(f"top subcircuit {top} is not in the netlist")
    if not groups:
        raise SupplyError("no block groups given")

    # Place every group
    placed, fed, vectors = {}, {}, {}
    for group, paths in groups.items():
        group = group.lower()
        if not group.isidentifier() or not paths:
            raise SupplyError(f"group {group!r} needs a plain name and at least one instance")
        parents = set()
        for path in paths:
            parts = path.lower().split(".")
            cell, prefix = top, [instance]
            for part in parts[:-1]:
                if part not in cells[cell]["elements"]:
                    raise SupplyError(f"{part} of {path} is not in subcircuit {cell}")
                cell = _instance(lines[cells[cell]["elements"][part]])[1]
                if cell not in cells:
                    raise SupplyError(f"cell {cell} of {path} is not in the netlist")
                prefix.append(part)
            name = parts[-1]
            if not name.startswith("x") or name not in cells[cell]["elements"]:
                raise SupplyError(f"instance {path} is not in subcircuit {cell}")
            if (cell, name) in placed:
                raise SupplyError(f"instance {path} is in groups {placed[(cell, name)]} and {group}")
            placed[(cell, name)] = group
            parents.add((cell, ".".join(prefix)))
        if len(parents) != 1:
            raise SupplyError(f"group {group} spans subcircuits " + ", ".join(sorted(c for c, _ in parents)))
        cell, prefix = parents.pop()
        if supply not in cells[cell]["ports"]:
            raise SupplyError(f"subcircuit {cell} has no port {supply}")
        fed.setdefault(cell, []).append(group)
        vectors[group] = f"i(v.{prefix}.{AMMETER}{group})"

    # Move each supply pin to its group's net
    for (cell, name), group in placed.items():
        index = cells[cell]["elements"][name]
        nodes, _ = _instance(lines[index])
        hits = [position for position, node in enumerate(nodes, start=1) if node == supply]
        if len(hits) != 1:
            raise SupplyError(f"instance {name} in {cell} has {len(hits)} {supply} pins, one expected")
        pieces = re.split(r"(\s+)", lines[index].strip())
        pieces[2 * hits[0]] = f"{supply}_{group}"
        lines[index] = "".join(pieces)

    # A subcircuit placed twice would feed groups that no vector reads
    for cell in fed:
        uses = [name for body in cells.values() for name, index in body["elements"].items()
                if name.startswith("x") and _instance(lines[index])[1] == cell]
        if len(uses) != (0 if cell == top else 1):
            raise SupplyError(f"subcircuit {cell} holds groups and is placed {len(uses)} times")

    # Nothing else may reach the supply
    for cell in [top] + [cell for cell in fed if cell != top]:
        for name, index in cells[cell]["elements"].items():
            if (cell, name) in placed:
                continue
            fields = lines[index].lower().split()
            if supply not in fields[1:]:
                continue
            if name.startswith("x") and _instance(lines[index])[1] in fed:
                continue
            raise SupplyError(f"{name} in {cell} draws from {supply} outside every group")

    # Sources before each end line, last first so the indices hold
    for cell in sorted(fed, key=lambda cell: cells[cell]["end"], reverse=True):
        sources = [f"{AMMETER}{group} {supply} {supply}_{group} 0" for group in fed[cell]]
        end = cells[cell]["end"]
        lines[end:end] = ["* Supply ammeters"] + sources + [""]
    return "\n".join(lines) + "\n", vectors


# ------------------------------------------------------------------------------
# Energy of each group
# ------------------------------------------------------------------------------

def group_energy(t, supply_current, group_currents, vdd, window, ui=UI, limit=REST_LIMIT):
    """Power and energy per bit of the supply, of each group and of the rest.

    supply_current is the supply source's branch current, negative while it
    delivers, and each group current is its ammeter's, which flows from the
    supply into the group. The rest is the total less the groups' sum. A rest
    beyond limit of the total fails, since the groups then miss a path from the
    supply or a column was read wrongly.
    """
    total = Share(*supply_energy(t, supply_current, vdd, window, ui))
    if not group_currents:
        raise SupplyError("no group currents given")
    groups = {}
    for name, current in group_currents.items():
        t, current = checked(t, current)
        power = vdd * mean_over(t, current, *window)
        if power < 0:
            raise SupplyError(f"group {name} draws {power:.4g} W: its current has the wrong sign")
        groups[name] = Share(power, power * ui)
    rest = total.power - sum(share.power for share in groups.values())
    if abs(rest) > limit * total.power:
        raise SupplyError(f"the groups leave {rest * 1e3:.4f} mW of {total.power * 1e3:.4f} mW, "
                          f"{100 * limit:g} % allowed")
    return Breakdown(total, groups, Share(rest, rest * ui))
