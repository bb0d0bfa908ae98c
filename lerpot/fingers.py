import re
import sys
from collections import OrderedDict

from lerpot.spice import joined

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class FingerError(ValueError):
    pass


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not found:
        raise FingerError(f"not a size: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def merge(text):
    """Parallel fingers of one transistor, as Magic extracts them, joined into one device with ng fingers.

    Fingers are parallel when they share gate, bulk, length and the pair of drain and source
    nets in either order. Width and junction areas and perimeters add up."""
    lines, devices, order = joined(text.splitlines()), OrderedDict(), []
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS):
            order.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        sizes = dict(word.split("=", 1) for word in words[6:])
        if "w" not in sizes or "l" not in sizes:
            raise FingerError(f"a transistor without w or l: {line}")
        key = (model, gate, bulk, frozenset((drain, source)), sizes["l"], sizes.get("m", "1"))
        if key not in devices:
            devices[key] = {"name": name, "nets": (drain, gate, source, bulk), "sizes": sizes, "fingers": 0,
                            "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
        device = devices[key]
        device["fingers"] += int(number(sizes.get("ng", "1")))
        for size in SUMMED:
            device["sums"][size] += number(sizes.get(size, "0"))

    out = []
    for entry in order:
        if not isinstance(entry, tuple):
            out.append(entry)
            continue
        device = devices[entry]
        sizes = dict(device["sizes"])
        sizes["ng"] = str(device["fingers"])
        for size in SUMMED:
            sizes[size] = f"{device['sums'][size]:.6g}"
        words = [device["name"], *device["nets"], entry[0]] + [f"{key}={value}" for key, value in sizes.items()]
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def main(source, target):
    with open(source) as stream:
        text = stream.read()
    if ".subckt" not in text.lower():
        raise FingerError(f"{source} holds no subcircuit")
    with open(target, "w") as stream:
        stream.write(merge(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m lerpot.fingers EXTRACTED MERGED")
    try:
        main(*sys.argv[1:])
    except (OSError, FingerError) as error:
        sys.exit(f"fingers: {error}")
