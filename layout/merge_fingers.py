"""Merges the parallel fingers of an extracted flat netlist into one device with m, for simulation."""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.I)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise NetlistError(f"can't read the number {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def parse_device(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOS instance line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes:
        raise NetlistError(f"an instance with no model: {line!r}")
    model = nodes[-1]
    if not MOS.match(model):
        return None
    if len(nodes) != 5 or words[1:6] != nodes:
        raise NetlistError(f"a MOS instance needs four nodes and its model before its parameters: {line!r}")
    parameters = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"can't read the parameter {word!r} in {line!r}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"a MOS instance without {key}: {line!r}")
    for value in parameters.values():
        number(value)
    return words[0], nodes[:4], model, parameters


def merge(text):
    """The netlist with each group of parallel MOS fingers as one device, and with every MOS whose
    terminals are all on one net dropped.

    Fingers are parallel when they share the model, gate, bulk, the pair of drain and source in
    either order, and every parameter other than the junctions and m. The merged device carries m
    as the fingers' sum and each junction as their mean, taken on the side where the first finger
    has its drain, so that the total junction area and perimeter on each net stay as extracted.
    Every other line is kept as it is.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read; the extraction writes none")
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s", line)]
    ends = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.ends\b", line)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("the netlist must hold exactly one flat .subckt with its .ends")

    groups, order, kept = {}, [], []
    for index, line in enumerate(lines):
        device = parse_device(line) if starts[0] < index < ends[0] else None
        if device is None:
            kept.append((index, line))
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if len({drain, gate, source, bulk}) == 1:
            continue
        # The kit computes all four junctions of a finger whose as is 0, so such a finger is kept as it is.
        if any(number(parameters.get(junction, "0")) <= 0 for junction in JUNCTIONS):
            kept.append((index, line))
            continue
        rest = tuple(sorted((key, number(value)) for key, value in parameters.items() if key not in (*JUNCTIONS, "m")))
        key = (model.lower(), gate, bulk, frozenset((drain, source)), rest)
        if key not in groups:
            groups[key] = {"index": index, "name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "parameters": parameters, "fingers": []}
            order.append(key)
        groups[key]["fingers"].append(((drain, source), parameters))

    merged = []
    for key in order:
        group = groups[key]
        drain, gate, source, bulk = group["nodes"]
        count, sums = 0, dict.fromkeys(JUNCTIONS, 0.0)
        for (finger_drain, _), parameters in group["fingers"]:
            times = number(parameters.get("m", "1"))
            if times <= 0 or times != int(times):
                raise NetlistError(f"{group['name']}: m must be a whole number above 0")
            swapped = finger_drain != drain
            for junction in JUNCTIONS:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[junction] if swapped else junction
                sums[junction] += times * number(parameters.get(side, "0"))
            count += int(times)
        parameters = {key: value for key, value in group["parameters"].items() if key not in (*JUNCTIONS, "m")}
        junctions = {junction: f"{sums[junction] / count:.12g}" for junction in JUNCTIONS}
        words = [group["name"], drain, gate, source, bulk, group["model"]]
        words += [f"{key}={value}" for key, value in {**junctions, **parameters}.items()]
        words += [f"m={count}"] if count > 1 else []
        merged.append((group["index"], " ".join(words)))

    return "\n".join(line for _, line in sorted(kept + merged)) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        text = Path(argv[0]).read_text()
        Path(argv[1]).write_text(merge(text))
    except (OSError, NetlistError) as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
