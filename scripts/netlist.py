"""Flattening of the driver's subcircuits, to find each 5 V device's terminals by node name."""

import re
from pathlib import Path

HV_DEVICES = ("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5")


class NetlistError(ValueError):
    pass


def read_subckts(*paths):
    """{name: (ports, [(instance, nodes, model)])} from SPICE files, continuation lines joined."""
    subckts = {}
    current = None
    for path in paths:
        text = Path(path).read_text().lower()
        text = re.sub(r"\n\+", " ", text)
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            fields = line.split()
            if fields[0] == ".subckt":
                ports = [f for f in fields[2:] if "=" not in f]
                current = (ports, [])
                subckts[fields[1]] = current
            elif fields[0] == ".ends":
                current = None
            elif current is not None and fields[0].startswith("x"):
                words = [f for f in fields[1:] if "=" not in f]
                current[1].append((fields[0], words[:-1], words[-1]))
    return subckts


def hv_devices(subckts, top, instance, nodes):
    """[(device path, {'g': node, 's': node, ...})] of every 5 V device below instance."""
    ports, children = subckts[top]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance}: {len(nodes)} nodes for {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nodes))
    found = []
    for name, child_nodes, model in children:
        resolved = []
        for node in child_nodes:
            if node in mapping:
                resolved.append(mapping[node])
            elif node in ("0", "gnd"):
                resolved.append("0")
            else:
                resolved.append(f"{instance}.{node}")
        if model in HV_DEVICES:
            if len(resolved) != 4:
                raise NetlistError(f"{instance}.{name}: a transistor needs four nodes")
            terminals = dict(zip("dgsb", resolved))
            terminals["type"] = "p" if "pfet" in model else "n"
            found.append((f"{instance}.{name}", terminals))
        elif model in subckts:
            found += hv_devices(subckts, model, f"{instance}.{name}", resolved)
    return found
