"""Read transistor subcircuits back into Device lists, so a hand-drawn block (xschem) and the
generated array flatten into one device list that both the netlist and the layout use."""
import re

from .device import MODELS, Device

_PARAM = re.compile(r"(\w+)\s*=\s*([^\s]+)")


class NetlistError(ValueError):
    pass


def _join_continuations(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckt(text, name):
    """Return (ports, devices) of subckt `name`; devices carry the subckt's local net names."""
    ports, devices, inside = None, [], False
    for line in _join_continuations(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1] == name:
            inside, ports = True, [w for w in words[2:] if "=" not in w]
        elif key == ".ends" and inside:
            return ports, devices
        elif inside and key.startswith("x"):
            devices.append(_device(line, words))
        elif inside and not key.startswith("."):
            raise NetlistError(f"subckt {name}: unsupported element: {line}")
    raise NetlistError(f"no .subckt {name} (or no .ends)")


def _device(line, words):
    model = words[5].lower().removeprefix("sky130_fd_pr__")
    if model not in MODELS:
        raise NetlistError(f"not a kit transistor of ours: {line}")
    params = {k.lower(): v for k, v in _PARAM.findall(line)}
    for must in ("w", "l"):
        if must not in params:
            raise NetlistError(f"no {must.upper()} on: {line}")
    if float(params.get("nf", 1)) != 1 or float(params.get("m", 1)) != 1:
        raise NetlistError(f"only single-finger, m=1 devices are drawn: {line}")
    d, g, s, b = words[1:5]
    return Device(words[0][1:], model, float(params["w"]), float(params["l"]), d, g, s, b)


def instantiate(devices, ports, prefix, connect):
    """Place a block: rename its devices `prefix_name`, map ports through `connect` (port ->
    outer net) and give its internal nets the prefix, so each instance's nets stay its own."""
    missing = set(ports) - set(connect)
    if missing:
        raise NetlistError(f"{prefix}: ports left open: {sorted(missing)}")

    def net(n):
        return connect[n] if n in connect else f"{prefix}_{n}"
    return [Device(f"{prefix}_{d.name}", d.model, d.w, d.l, net(d.d), net(d.g), net(d.s), net(d.b))
            for d in devices]


def subckt(name, ports, devices):
    body = "\n".join(d.spice() for d in devices)
    return f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"
