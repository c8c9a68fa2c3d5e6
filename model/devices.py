"""Device sizes and the kit's mismatch coefficients"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

MISMATCH = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
            / "sg13g2_moslv_mismatch.lib")
SIZE = re.compile(r"\b([wl])=([0-9.]+)u\b", re.IGNORECASE)


class DeviceError(ValueError):
    """A device or coefficient that the netlist or the kit does not give."""


def coefficients(path=MISMATCH):
    """Pelgrom coefficients of sg13_lv MOS: threshold in V um and current factor per um."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 4 and words[0] == ".param" and words[2] == "=":
            values[words[1]] = float(words[3])
    found = {}
    for kind in ("nmos", "pmos"):
        for parameter in ("delvto", "factuo"):
            key = f"sg13g2_lv_{kind}_{parameter}_mm"
            if key not in values:
                raise DeviceError(f"{path} gives no {key}")
            found[(kind, parameter)] = values[key]
    return found


@dataclass
class Device:
    path: str
    kind: str
    width_um: float
    length_um: float

    def parameter(self, name):
        return f"@n.{self.path}.nsg13_lv_{self.kind}[{name}]"

    def sigma(self, name, table):
        """Mismatch sigma of delvto (V) or factuo (relative), as the kit's mismatch models draw it."""
        return table[(self.kind, name)] / math.sqrt(self.width_um * self.length_um)


def sizes(netlist, subcircuit):
    """Kind, width and length of each MOS instance of one subcircuit in a netlist."""
    inside, found = False, {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subcircuit
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        model = [word for word in words if word.lower().startswith("sg13_lv_")]
        if not model:
            continue
        size = dict((key.lower(), float(value)) for key, value in SIZE.findall(line))
        if "w" not in size or "l" not in size:
            raise DeviceError(f"{words[0]} of {subcircuit} has no w and l in microns")
        found[words[0].lower()] = (model[0].lower().removeprefix("sg13_lv_"), size["w"], size["l"])
    if not found:
        raise DeviceError(f"{netlist} holds no MOS of subcircuit {subcircuit}")
    return found


def device(netlist, subcircuit, instance, path):
    """One device, named by its path in a deck."""
    table = sizes(netlist, subcircuit)
    if instance not in table:
        raise DeviceError(f"{subcircuit} has no device {instance}")
    kind, width, length = table[instance]
    return Device(path, kind, width, length)
