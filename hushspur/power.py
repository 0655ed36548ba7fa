"""Supply of each block of the core on its own net, and the power that each one draws."""

import math

import numpy as np


def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined, and comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("the netlist opens with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text):
    """{name: [ports]} of every .subckt in a netlist, names and ports in lower case."""
    cells = {}
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] != ".subckt":
            continue
        if len(words) < 2:
            raise ValueError(f"a .subckt line without a name: {line[:80]}")
        cells[words[1]] = [word for word in words[2:] if "=" not in word]
    return cells


def split_supplies(core_text, cell_ports, core="pll_core", supply="vdd"):
    """The core subcircuit with every block's supply pin on a net of its own.

    Returns the text of the subcircuit CORE_split, whose port list holds one net SUPPLY_BLOCK
    for each block where the core had SUPPLY, and the blocks in netlist order. Anything else
    inside the core that touches the supply is refused, because its current would go unmetered.
    """
    lines = logical_lines(core_text)
    heads = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", core]]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} definitions of subcircuit {core} where one was expected")
    start = heads[0]
    ends = [k for k in range(start + 1, len(lines)) if lines[k].lower().split()[0] == ".ends"]
    if not ends:
        raise ValueError(f"subcircuit {core} has no .ends")
    ports = lines[start].lower().split()[2:]
    if ports.count(supply) != 1:
        raise ValueError(f"subcircuit {core} has {ports.count(supply)} ports named {supply}")

    blocks = []
    body = []
    for line in lines[start + 1:ends[0]]:
        words = line.lower().split()
        if words[0].startswith(".subckt"):
            raise ValueError(f"a subcircuit defined inside {core}: {line[:80]}")
        if not words[0].startswith("x"):
            if supply in words[1:]:
                raise ValueError(f"{words[0]} inside {core} touches {supply} outside every block")
            body.append(line)
            continue

        names = [word for word in words[1:] if "=" not in word]
        if not names:
            raise ValueError(f"instance {words[0]} names no subcircuit")
        cell, nodes = names[-1], names[:-1]
        if cell not in cell_ports:
            raise ValueError(f"instance {words[0]} uses {cell}, which the netlist does not define")
        pins = cell_ports[cell]
        if len(nodes) != len(pins):
            raise ValueError(f"instance {words[0]} has {len(nodes)} nodes where {cell} has {len(pins)} ports")
        if supply not in pins:
            raise ValueError(f"{cell} has no port named {supply}")
        pin = pins.index(supply)
        if nodes[pin] != supply or nodes.count(supply) != 1:
            raise ValueError(f"instance {words[0]} does not feed {cell} from {supply} on its {supply} port alone")
        block = words[0][1:]
        if not block or block in blocks:
            raise ValueError(f"instance name {words[0]} does not give a block name of its own")
        nodes[pin] = f"{supply}_{block}"
        blocks.append(block)
        body.append(" ".join([words[0], *nodes, cell]))

    if not blocks:
        raise ValueError(f"subcircuit {core} holds no block")
    index = ports.index(supply)
    split_ports = ports[:index] + [f"{supply}_{block}" for block in blocks] + ports[index + 1:]
    text = "\n".join([f".subckt {core}_split " + " ".join(split_ports), *body, f".ends {core}_split"]) + "\n"
    return text, blocks


def mean_power(time, current, vdd, start, stop):
    """vdd times the mean of a supply current over [start, stop], the current positive into the block.

    The mean is the integral over the window divided by its length, so uneven time steps carry no weight.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise ValueError("time and current must be one-dimensional and of one length")
    if time.size < 2:
        raise ValueError("a current needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("the current holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} is not a positive voltage")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:.4e} to {stop:.4e} s does not lie inside the run "
                         f"({time[0]:.4e} to {time[-1]:.4e} s)")

    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return vdd * np.trapezoid(values, points) / (stop - start)


def block_powers(time, currents, vdd, start, stop):
    """{block: power in W} of every block's supply current over one window."""
    if not currents:
        raise ValueError("no block currents")
    return {block: mean_power(time, current, vdd, start, stop) for block, current in currents.items()}


def match_pct(total, reference):
    """How far the sum of the blocks lies from the supply's own figure, in per cent of the latter."""
    if not (math.isfinite(total) and math.isfinite(reference)) or reference <= 0:
        raise ValueError(f"cannot compare {total} with a supply figure of {reference}")
    return 100 * (total - reference) / reference
