import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "u": 1e-6, "p": 1e-12, "n": 1e-9, "f": 1e-15, "m": 1e-3}


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    """(drain, gate, source, bulk, model, parameters) of a MOSFET line, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0].upper().startswith("X") or tokens[5] not in MOS_MODELS:
        return None
    parameters = {}
    for token in tokens[6:]:
        key, equals, text = token.partition("=")
        if not equals:
            raise ValueError(f"unreadable parameter {token!r} in: {line.strip()}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key} in: {line.strip()}")
    return tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], parameters


def merge(lines):
    """The netlist's lines with parallel fingers merged; the merged devices take the first finger's place.

    Magic writes every finger as a MOSFET of its own, which made the extracted div_iq cost three times
    its schematic in every run. Fingers that share drain, gate, source, bulk, model and length become
    one device with ng fingers and the summed width, junction areas and perimeters.
    """
    groups, order, out = {}, [], []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        drain, gate, source, bulk, model, parameters = device
        if int(parameters.get("ng", "1")) != 1 or parameters.get("m", "1") != "1":
            raise ValueError(f"a finger with ng or m set: {line.strip()}")
        # Drain and source of a finger alternate along the device, so they are compared as a pair.
        flipped = source < drain
        if flipped:
            drain, source = source, drain
        key = (drain, gate, source, bulk, model, parameters["l"], parameters.get("pre_layout", "0"))
        if key not in groups:
            groups[key] = dict(w=0.0, ad=0.0, as_=0.0, pd=0.0, ps=0.0, ng=0)
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += value(parameters["w"])
        group["ng"] += 1
        ad, as_ = value(parameters.get("ad", "0")), value(parameters.get("as", "0"))
        pd, ps = value(parameters.get("pd", "0")), value(parameters.get("ps", "0"))
        if flipped:
            ad, as_, pd, ps = as_, ad, ps, pd
        group["ad"] += ad
        group["as_"] += as_
        group["pd"] += pd
        group["ps"] += ps

    text = []
    for index, item in enumerate(out):
        if isinstance(item, str):
            text.append(item)
            continue
        drain, gate, source, bulk, model, length, pre_layout = item
        group = groups[item]
        text.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.4g}u l={length} "
            f"ng={group['ng']} ad={group['ad'] * 1e12:.6g}p as={group['as_'] * 1e12:.6g}p "
            f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u pre_layout={pre_layout}\n")
    return text, len(order)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py MAGIC_NETLIST OUTPUT")
    source = Path(argv[1])
    lines = source.read_text().splitlines(keepends=True)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no .subckt")
    merged, devices = merge(lines)
    header = f"* merged from {source.name} by scripts/merge_fingers.py: {devices} MOSFETs\n"
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(header + "".join(merged))
    print(f"{argv[2]}: {devices} MOSFETs")


if __name__ == "__main__":
    main(sys.argv)
