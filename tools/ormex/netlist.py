"""Find a device of a cell in the netlist under simulation by its model and terminals.

A drawn cell comes back from extraction flat, its fingers split into devices with new names
(X0, X1, ...), while its nets keep their names. A device of the schematic is then found as any
device with the same model, the same gate net and the same pair of drain and source nets.
"""


class NetlistError(ValueError):
    """The netlist holds no such cell or device, or holds it in more than one form."""


def cell_lines(text, cell):
    """The device lines of .subckt cell, lower-cased, with continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside, found = True, True
        elif words[0] == ".ends":
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside:
            lines.append(line)
    if not found:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    return lines


def find_mos(text, cell, model, gate, drain, source):
    """Name of a MOS in cell with this model and gate whose drain and source are these nets (either way round).

    Fingers of one device are equal, so the first is returned; matches of unequal length fail.
    """
    model, gate, ends = model.lower(), gate.lower(), {drain.lower(), source.lower()}
    matches = []
    for line in cell_lines(text, cell):
        words = line.split()
        if len(words) < 6 or not words[0].startswith("x"):
            continue
        d, g, s, _, kind = words[1:6]
        if kind == model and g == gate and {d, s} == ends:
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            matches.append((words[0], params.get("l")))
    if not matches:
        raise NetlistError(f"no {model} in {cell} with gate {gate} between {drain} and {source}")
    if len({length for _, length in matches}) > 1:
        raise NetlistError(f"devices of unequal length match {model} {gate} {drain} {source} in {cell}")
    return matches[0][0]


def _device_keys(lines):
    """(model, gate, {drain, source}) of each MOS and (model, "", {ends}) of each kit resistor"""
    keys = {}
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0].startswith("x") and "fet" in words[5]:
            d, g, s, _, model = words[1:6]
            keys[words[0]] = (model, g, frozenset((d, s)))
        elif len(words) >= 5 and words[0].startswith("x") and "__res_" in words[4]:
            a, b, _, model = words[1:5]
            keys[words[0]] = (model, "", frozenset((a, b)))
    return keys


def finger_owners(text, schematic, cell):
    """{device in text: its device in the schematic} for every MOS and kit resistor of cell, matched by
    model and terminals; a device with no match (a shorted dummy, a resistor segment) maps to "unmatched"."""
    owners = {}
    for key, name in ((key, name) for name, key in _device_keys(cell_lines(schematic, cell)).items()):
        if key in owners:
            raise NetlistError(f"schematic devices {owners[key]} and {name} of {cell} share model and terminals")
        owners[key] = name
    return {name: owners.get(key, "unmatched") for name, key in _device_keys(cell_lines(text, cell)).items()}


def fingers(text, schematic, cell, device):
    """Lines of every device of cell in text that is device of the schematic (its fingers, once drawn)."""
    owners = finger_owners(text, schematic, cell)
    lines = [line for line in cell_lines(text, cell) if owners.get(line.split()[0]) == device.lower()]
    if not lines:
        raise NetlistError(f"no device of {cell} in the netlist matches {device} of the schematic")
    return lines


def merged_shares(shares, text, schematic, cell="ormex_csa", path="xch.xcsa"):
    """Shares of {device path: pct} with the drawn fingers of cell under path added up under their
    schematic devices; other paths pass through."""
    owners = finger_owners(text, schematic, cell)
    merged = {}
    for device, share in shares.items():
        parent, _, name = device.rpartition(".")
        if parent == path and name in owners:
            device = f"{parent}.{owners[name]}"
        merged[device] = merged.get(device, 0.0) + share
    return merged
