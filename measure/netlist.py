import re

from .records import MeasureError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s|\s\$$", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(text):
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            if current in found:
                raise MeasureError(f"subcircuit {current} is defined twice")
            found[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends outside a subcircuit")
            current = None
        elif current is not None and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise MeasureError(f"instance {words[0]} in {current} has no model")
            found[current].append((words[0], positional[-1], positional[:-1]))
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return found


def mos_terminals(found, top, prefix):
    """Every kit MOS below subcircuit top, as (instance path, model, nodes in its own subcircuit)."""
    if top not in found:
        raise MeasureError(f"no subcircuit {top} in the netlist")
    devices = []
    for name, model, nodes in found[top]:
        path = f"{prefix}.{name}"
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise MeasureError(f"{path} has {len(nodes)} nodes, a MOS has drain, gate, source and bulk")
            devices.append((path, model, nodes))
        elif model in found:
            devices += mos_terminals(found, model, path)
    return devices


def mos_devices(found, top, prefix):
    """Every kit MOS below subcircuit top, as (instance path, model, diode-connected)."""
    # an extracted device may list drain and source either way round
    return [(path, model, nodes[1] in (nodes[0], nodes[2])) for path, model, nodes in mos_terminals(found, top, prefix)]


def probe_name(path, model):
    # the kit wraps each PSP device in a subcircuit whose device is N<model>
    return f"n.{path}.n{model}"


def resistors(text, cell, model="rppd"):
    """The parameters on the .subckt line of cell, and its instances of model, as logical lines."""
    defaults, lines, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if defaults is not None:
                raise MeasureError(f"subcircuit {cell} is defined twice")
            defaults = [word for word in words[2:] if "=" in word]
            inside = True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if positional and positional[-1] == model:
                if len(positional) != 4:
                    raise MeasureError(f"{words[0]} in {cell} has {len(positional) - 1} nodes, {model} has three")
                lines.append(line)
    if defaults is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    if not lines:
        raise MeasureError(f"no {model} in subcircuit {cell}")
    return defaults, lines
