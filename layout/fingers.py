import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text, where):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text, re.IGNORECASE)
    if not found:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def parse_mos(line, where):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    values = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{where}: '{field}' is not a parameter")
        key, text = field.split("=", 1)
        values[key.lower()] = text
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: {name} has no {key}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "values": values, "where": where}


def join(devices):
    first = devices[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    fingers = 0
    for device in devices:
        flipped = device["drain"] != first["drain"]
        for key in SUMMED:
            source_key = SWAPPED[key] if flipped and key in SWAPPED else key
            if source_key in device["values"]:
                totals[key] += number(device["values"][source_key], device["where"])
        fingers += int(number(device["values"].get("ng", "1"), device["where"]))
    parameters = [f"w={totals['w']:.6g}", f"l={first['values']['l']}", f"ng={fingers}"]
    parameters += [f"{key}={totals[key]:.6g}" for key in ("ad", "as", "pd", "ps") if totals[key] > 0]
    parameters += [f"{key}={text}" for key, text in first["values"].items()
                   if key not in SUMMED + ("l", "ng")]
    nodes = " ".join((first["drain"], first["gate"], first["source"], first["bulk"]))
    return f"{first['name']} {nodes} {first['model']} " + " ".join(parameters)


# Magic writes every finger as a device of its own. Fingers with the same model, gate, bulk,
# length and pair of diffusion nets become one instance with the summed width and junction areas
# and ng set to their count, which the kit's model takes as the same fingers. Every other line,
# the wiring capacitances among them, is kept as it is.
def merge(lines, path="netlist"):
    groups = {}
    order = []
    kept = []
    for number_of_line, line in enumerate(lines, start=1):
        where = f"{path}:{number_of_line}"
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not expected here")
        device = parse_mos(line, where) if line[:1] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        key = (device["model"], device["gate"], device["bulk"], device["values"]["l"],
               frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        groups[key].append(device)
    if not groups:
        raise NetlistError(f"{path}: no MOS device found")
    return [join(groups[item]) if isinstance(item, tuple) else item for item in kept]


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: fingers.py EXTRACTED_SPICE MERGED_SPICE")
    source, target = arguments
    try:
        with open(source) as stream:
            lines = stream.read().splitlines()
        merged = merge(lines, source)
    except (OSError, NetlistError) as error:
        raise SystemExit(f"fingers: error: {error}") from None
    with open(target, "w") as stream:
        stream.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
