# ----------------------------------------------------------------------------
# magic_ext.py   devices of a flat Magic extraction, for the matching checks
# ----------------------------------------------------------------------------

import shlex

# keywords of a flat Magic extraction that carry nothing for the checks
IGNORED = {"timestamp", "version", "tech", "style", "resistclasses", "parameters",
           "node", "substrate", "cap", "attr", "port", "equiv", "killnode", "subcap",
           "distance", "abstract"}


class ExtractionError(Exception):
    pass


class Nets:
    """Net names joined by the extraction's merge lines."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        while self.parent.get(name, name) != name:
            name = self.parent[name]
        return name

    def merge(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first


def read_devices(path):
    """Devices of a flat .ext file: kind, model, point and parameters in um,
    substrate, and the net of each terminal after the merges."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}")

    unit_um = None
    nets = Nets()
    devices = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            fields = shlex.split(line)
        except ValueError:
            raise ExtractionError(f"{path}:{number}: unparsed line")
        keyword = fields[0]
        if keyword == "scale":
            try:
                if len(fields) != 4:
                    raise ValueError
                unit_um = float(fields[3]) * 0.01
            except ValueError:
                raise ExtractionError(f"{path}:{number}: unparsed scale line")
        elif keyword == "merge":
            if len(fields) < 3:
                raise ExtractionError(f"{path}:{number}: unparsed merge line")
            nets.merge(fields[1], fields[2])
        elif keyword == "device":
            devices.append(parse_device(fields, f"{path}:{number}"))
        elif keyword == "use":
            raise ExtractionError(f"{path}:{number}: the cell is not flat")
        elif keyword not in IGNORED:
            raise ExtractionError(f"{path}:{number}: unknown keyword {keyword}")

    if unit_um is None:
        raise ExtractionError(f"{path}: no scale line, not a Magic .ext file")
    if not devices:
        raise ExtractionError(f"{path}: no device lines")

    for device in devices:
        device["x"] *= unit_um
        device["y"] *= unit_um
        device["params"] = {key: value * unit_um for key, value in device["params"].items()}
        device["nets"] = [nets.find(net) for net in device["nets"]]
    return devices


def parse_device(fields, where):
    # device KIND MODEL x1 y1 x2 y2 PARAMS... substrate (net length attrs)...
    try:
        kind, model = fields[1], fields[2]
        x, y = int(fields[3]), int(fields[4])
        rest = fields[7:]
        params = {}
        while rest and "=" in rest[0]:
            key, value = rest.pop(0).split("=", 1)
            params[key] = int(value)
        substrate = rest.pop(0)
        if len(rest) % 3:
            raise ValueError
        [int(length) for length in rest[1::3]]
    except (IndexError, ValueError):
        raise ExtractionError(f"{where}: unparsed device line")
    return {"kind": kind, "model": model, "x": x, "y": y, "params": params,
            "substrate": substrate, "nets": rest[0::3], "where": where}
