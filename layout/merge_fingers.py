import re
import sys
from collections import OrderedDict

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "u": 1e-6, "n": 1e-9}


def value(text):
    number, unit = re.fullmatch(r"([0-9.eE+-]+)([fpun]?)", text).groups()
    return float(number) * SCALE[unit]


def merge(lines):
    devices = OrderedDict()
    kept = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or fields[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(item.split("=") for item in fields[6:])
        key = (frozenset((drain, source)), gate, bulk, model, params["l"])
        if key not in devices:
            devices[key] = {"d": drain, "s": source, "w": 0.0, "ng": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
            kept.append(key)
        device = devices[key]
        flip = drain != device["d"]
        device["w"] += value(params["w"])
        device["ng"] += 1
        device["ad"] += value(params["as" if flip else "ad"])
        device["pd"] += value(params["ps" if flip else "pd"])
        device["as"] += value(params["ad" if flip else "as"])
        device["ps"] += value(params["pd" if flip else "ps"])

    # Each finger is one device in Magic's netlist. The merged device keeps the drawn
    # junctions for ng fingers. It drops Magic's pre_layout=0, so the model's default
    # pre_layout=1 turns the kit's pre-layout gate overlap and fringe estimate on.
    result = []
    for number, item in enumerate(kept):
        if not isinstance(item, tuple):
            result.append(item)
            continue
        device = devices[item]
        _, gate, bulk, model, length = item
        result.append(
            f"XF{number} {device['d']} {gate} {device['s']} {bulk} {model} w={device['w'] * 1e6:.4g}u l={length} "
            f"ng={device['ng']} ad={device['ad'] * 1e12:.5g}p pd={device['pd'] * 1e6:.5g}u "
            f"as={device['as'] * 1e12:.5g}p ps={device['ps'] * 1e6:.5g}u")
    return result


if __name__ == "__main__":
    with open(sys.argv[1]) as source:
        lines = source.read().splitlines()
    with open(sys.argv[2], "w") as target:
        target.write("\n".join(merge(lines)) + "\n")
