"""Merge the parallel fingers of a flat Magic extraction into multi-finger devices."""

import argparse
import re
import sys
from collections import Counter, defaultdict

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")
SUMMED = {"w", "nf", *JUNCTIONS}


class ExtractionError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def number(x):
    return format(x, ".10g")


def logical_lines(text):
    """Join continuation lines and drop comments, keeping the first line number."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"line {index}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([index, line.strip()])
    return lines


class Device:
    """One element line: its name, nodes, model (for X and M) and parameters."""

    def __init__(self, name, nodes, model=None, params=None, text_value=None):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params or {}
        self.text_value = text_value

    @property
    def is_transistor(self):
        return len(self.nodes) == 4 and {"w", "l", *JUNCTIONS} <= set(self.params)


def parse_element(line_number, line):
    tokens = line.split()
    name = tokens[0]
    kind = name[0].lower()
    if kind in "cr":
        if len(tokens) != 4 or "=" in line:
            raise ExtractionError(f"line {line_number}: expected NAME NODE NODE VALUE: {line!r}")
        value(tokens[3])
        return Device(name, tokens[1:3], text_value=tokens[3])
    if kind in "xm":
        positional = [token for token in tokens[1:] if "=" not in token]
        keyed = tokens[1 + len(positional):]
        if len(positional) < 3 or any("=" not in token for token in keyed):
            raise ExtractionError(f"line {line_number}: expected NAME NODES MODEL KEY=VALUE...: {line!r}")
        params = {}
        for token in keyed:
            key, _, text = token.partition("=")
            key = key.lower()
            if not key or key in params:
                raise ExtractionError(f"line {line_number}: bad or repeated parameter {token!r}")
            params[key] = value(text)
        return Device(name, positional[:-1], positional[-1], params)
    raise ExtractionError(f"line {line_number}: unexpected element {name!r}")


def parse(text):
    """Read Magic's flat ext2spice netlist: its port names and its elements."""
    ports = None
    devices = []
    ended = False
    for line_number, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if ports is not None:
                raise ExtractionError(f"line {line_number}: a second .subckt; the extraction must be flat")
            ports = line.split()[2:]
        elif word == ".ends":
            if ports is None or ended:
                raise ExtractionError(f"line {line_number}: .ends without its .subckt")
            ended = True
        elif word == ".end":
            continue
        elif word.startswith("."):
            raise ExtractionError(f"line {line_number}: unexpected control line {line!r}")
        elif ports is None or ended:
            raise ExtractionError(f"line {line_number}: element outside the subcircuit: {line!r}")
        else:
            devices.append(parse_element(line_number, line))
    if ports is None or not ended:
        raise ExtractionError("no complete .subckt in the extraction")
    if not any(device.is_transistor for device in devices):
        raise ExtractionError("the extraction holds no transistor")
    return ports, devices


def merge(devices):
    """Parallel fingers (same model, gate, bulk, length, finger width and source/drain pair)
    become one device with summed width, junctions and finger count; the rest is kept."""
    groups = {}
    merged = []
    for device in devices:
        if not device.is_transistor:
            merged.append(device)
            continue
        if device.params.get("m", device.params.get("mult", 1.0)) != 1.0:
            raise ExtractionError(f"{device.name}: a multiplier is not merged")
        drain, gate, source, bulk = device.nodes
        fingers = device.params.get("nf", 1.0)
        width = device.params["w"] / fingers
        others = tuple(sorted((key, amount) for key, amount in device.params.items() if key not in SUMMED))
        key = (device.model.lower(), gate, bulk, tuple(sorted((drain, source))), number(width), others)
        if key not in groups:
            groups[key] = []
            merged.append(key)
        groups[key].append(device)
    return [combine(groups[item]) if isinstance(item, tuple) else item for item in merged]


def combine(fingers):
    first = fingers[0]
    drain, gate, source, bulk = first.nodes
    params = {key: amount for key, amount in first.params.items() if key not in SUMMED}
    params["w"] = sum(finger.params["w"] for finger in fingers)
    params["nf"] = sum(finger.params.get("nf", 1.0) for finger in fingers)
    if drain == source:
        for key in JUNCTIONS:
            params[key] = sum(finger.params[key] for finger in fingers)
    else:
        # A finger's source may sit on the merged device's drain, so junctions go by net.
        on_net = Counter()
        for finger in fingers:
            finger_drain, _, finger_source, _ = finger.nodes
            on_net[finger_drain, "a"] += finger.params["ad"]
            on_net[finger_drain, "p"] += finger.params["pd"]
            on_net[finger_source, "a"] += finger.params["as"]
            on_net[finger_source, "p"] += finger.params["ps"]
        params.update(ad=on_net[drain, "a"], pd=on_net[drain, "p"],
                      **{"as": on_net[source, "a"], "ps": on_net[source, "p"]})
    return Device(first.name, [drain, gate, source, bulk], first.model, params)


def topology(devices):
    """Transistors for naming: parallel devices as one part, dummies left out."""
    parts = {}
    for device in devices:
        if not device.is_transistor:
            continue
        drain, gate, source, bulk = device.nodes
        if drain == gate == source:
            continue
        kind = (device.model.lower(), number(device.params["l"]))
        parts[kind, gate, bulk, tuple(sorted((drain, source)))] = None
    return list(parts)


def refine(sides, ports):
    """Colour the nets of both netlists alike by their transistors until no class splits."""
    palette = {}

    def paint(signature):
        return palette.setdefault(signature, len(palette))

    colours = []
    for parts in sides:
        nets = {net for _, gate, bulk, pair in parts for net in (gate, bulk, *pair)}
        colours.append({net: paint(("port", net) if net in ports else ("net",)) for net in nets})
    classes = None
    while True:
        refined = []
        for parts, colour in zip(sides, colours):
            touching = defaultdict(list)
            for kind, gate, bulk, pair in parts:
                part = paint((kind, colour[gate], colour[bulk], tuple(sorted(colour[net] for net in pair))))
                touching[gate].append((part, "gate"))
                touching[bulk].append((part, "bulk"))
                for net in pair:
                    touching[net].append((part, "channel"))
            refined.append({net: paint((colour[net], tuple(sorted(touching[net])))) for net in colour})
        colours = refined
        count = len({value for colour in colours for value in colour.values()})
        if count == classes:
            return colours
        classes = count


def schematic_match(devices, schematic_devices, ports):
    """Layout nets that correspond to exactly one schematic net, by their transistors alone.

    Nothing is matched unless both netlists split into the same classes, because a unique
    class is only a correspondence when the two transistor graphs can be alike."""
    layout, schematic = refine([topology(devices), topology(schematic_devices)], set(ports))
    if Counter(layout.values()) != Counter(schematic.values()):
        return {}
    alone = {colour: net for net, colour in schematic.items()}
    counts = Counter(schematic.values())
    return {net: alone[colour] for net, colour in layout.items() if counts[colour] == 1}


def legal_names(nets, ports, matched=None):
    """Labelled nets keep their names, others take the schematic's name where they match one,
    and the rest of Magic's generated names (a_10_20#) become legal ngspice names."""
    legal = re.compile(r"[A-Za-z0-9_]+")
    names = {}
    taken = {net.lower() for net in nets if legal.fullmatch(net)}
    for net in sorted(nets):
        if legal.fullmatch(net):
            names[net] = net
            continue
        if net in ports:
            raise ExtractionError(f"port {net!r} is no legal ngspice name")
        schematic = (matched or {}).get(net)
        if schematic and legal.fullmatch(schematic) and schematic.lower() not in taken:
            names[net] = schematic
            taken.add(schematic.lower())
    for net in sorted(nets):
        if net in names:
            continue
        base = re.sub(r"[^A-Za-z0-9_]", "_", net.rstrip("#")) or "net"
        name = base
        count = 1
        while name.lower() in taken:
            name = f"{base}_{count}"
            count += 1
        taken.add(name.lower())
        names[net] = name
    lowered = Counter(name.lower() for name in names.values())
    clashes = sorted(name for name, count in lowered.items() if count > 1)
    if clashes:
        raise ExtractionError(f"nets that differ only in case: {', '.join(clashes)}")
    return names


def read_schematic(path, cell):
    """Ports and kit devices of one .subckt of a schematic."""
    with open(path) as handle:
        text = handle.read()
    ports = None
    devices = []
    for line_number, line in logical_lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            ports = [token for token in tokens[2:] if "=" not in token]
        elif ports is not None and word == ".ends":
            return ports, devices
        elif ports is not None and word[0] in "xm":
            devices.append(parse_element(line_number, line))
    raise ExtractionError(f"no complete .subckt {cell} in {path}")


def write(cell, ports, magic_ports, devices, matched=None):
    missing = [port for port in ports if port not in magic_ports]
    extra = [port for port in magic_ports if port not in ports]
    if missing or extra:
        raise ExtractionError(f"ports differ from the schematic's: missing {missing}, not in the schematic {extra}")
    nets = {node for device in devices for node in device.nodes} | set(ports)
    names = legal_names(nets, ports, matched)
    lines = [f"* {cell}, extracted by Magic, parallel fingers merged", f".subckt {cell} {' '.join(ports)}"]
    for device in devices:
        nodes = " ".join(names[node] for node in device.nodes)
        if device.text_value is not None:
            lines.append(f"{device.name} {nodes} {device.text_value}")
            continue
        params = dict(device.params)
        ordered = [key for key in ("ad", "pd", "as", "ps", "w", "l", "nf") if key in params]
        ordered += sorted(key for key in params if key not in ordered)
        text = " ".join(f"{key}={number(params[key])}" for key in ordered)
        lines.append(f"{device.name} {nodes} {device.model} {text}".rstrip())
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def summary(devices):
    transistors = sum(device.is_transistor for device in devices)
    capacitors = sum(device.name[0].lower() == "c" for device in devices)
    return transistors, capacitors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", help="Magic's flat ext2spice netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True, help="SPICE file whose .subckt gives the port order")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.extraction) as handle:
            magic_ports, devices = parse(handle.read())
        merged = merge(devices)
        ports, schematic_devices = read_schematic(args.schematic, args.cell)
        matched = schematic_match(merged, schematic_devices, ports)
        text = write(args.cell, ports, magic_ports, merged, matched)
    except (OSError, ExtractionError) as error:
        print(f"merge_fingers: {args.cell}: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    before, capacitors = summary(devices)
    after, _ = summary(merged)
    generated = sum(net.endswith("#") for net in {node for device in merged for node in device.nodes})
    print(f"{args.cell}: {before} transistors merged into {after}, {capacitors} capacitors kept, "
          f"{len(matched)} nets matched to the schematic, {generated} unlabelled")
    return 0


if __name__ == "__main__":
    sys.exit(main())
