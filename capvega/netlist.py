"""Devices of a vga_stage netlist grouped by their role, found by what they connect to.

The schematic names its devices (XM1, XMkp) and an extraction numbers one device per finger,
so the roles are read from the terminals, which both netlists share.
"""

import re


class NetlistError(ValueError):
    """The netlist lacks the cell or a device that the model needs."""


MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# role: (polarity, gate nets, the pair of drain and source nets) for the n side (gate inp, fold fn, output outn)
ROLES = {
    "input": ("n", {"inp"}, {"fn", "tail"}),
    "cascode": ("p", {"vcg"}, {"fn", "outn"}),
    "fold": ("p", {"vfa", "vlp", "vlf", "vcmfb"}, None),
    "load": ("n", None, {"outn", "vss"}),
    "bleed": ("n", {"vtn"}, {"outn", "vss"}),
}


def subcircuit(text, name):
    """Lines of subcircuit name, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
            continue
        if body is not None:
            if words[0].lower().startswith(".ends"):
                return body
            if not line.startswith("*"):
                body.append(line)
    raise NetlistError(f"no complete .subckt {name} in the netlist")


def mos_devices(lines):
    """(instance, polarity, drain, gate, source, width, length) of each MOS device."""
    devices = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[5] not in MOS_MODELS:
            continue
        width = length = None
        for word in words[6:]:
            key, _, value = word.partition("=")
            if key == "w":
                width = spice_number(value)
            elif key == "l":
                length = spice_number(value)
        if width is None or length is None:
            raise NetlistError(f"device without w and l: {line}")
        instance, drain, gate, source = words[0].lower(), words[1], words[2], words[3]
        devices.append((instance, MOS_MODELS[words[5]], drain, gate, source, width, length))
    return devices


def spice_number(text):
    """A SPICE number with its scale suffix (1.5u, 2p, 0.15)."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def stage_roles(text):
    """Devices of the n side of vga_stage by role, each as (instance, polarity, width, length, far net).

    The far net is the channel terminal away from the fold node or output: vdd, or the
    degeneration resistor's node for a fold source.
    """
    roles = {role: [] for role in ROLES}
    for instance, polarity, drain, gate, source, width, length in mos_devices(subcircuit(text, "vga_stage")):
        if drain == source:
            continue
        channel = {drain, source}
        for role, (want_polarity, gates, nets) in ROLES.items():
            if polarity != want_polarity:
                continue
            if role == "fold":
                matched = gate in gates and "fn" in channel and "outn" not in channel
            elif role == "load":
                matched = channel == nets and gate != "vtn"
            else:
                matched = gate in gates and channel == nets
            if matched:
                far = (channel - {"fn", "outn"}).pop() if len(channel - {"fn", "outn"}) == 1 else ""
                roles[role].append((instance, polarity, width, length, far))
    for role, devices in roles.items():
        if not devices:
            raise NetlistError(f"vga_stage has no {role} device on its n side")
    return roles
