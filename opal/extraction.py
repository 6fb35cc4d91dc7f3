import argparse
import pathlib
import re
import sys

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
AREAS = ("ad", "as", "pd", "ps")


class ExtractionError(ValueError):
    """The extracted netlist cannot be read."""


def parse_mos(line):
    """Nets, model and parameters of one MOS line of Magic's extraction, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ExtractionError(f"unreadable parameter {word!r} in: {line}")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise ExtractionError(f"unreadable value {word!r} in: {line}") from None
    missing = [key for key in ("w", "l", *AREAS) if key not in parameters]
    if missing:
        raise ExtractionError(f"no {', '.join(missing)} in: {line}")
    return {"name": words[0], "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
            "model": words[5], **parameters}


def merge_fingers(text):
    """The netlist with the parallel fingers of each device merged into one device of nf fingers.

    Fingers are parallel when they share the model, the length, the gate, the bulk and the pair of
    source and drain nets in either order. A finger drawn the other way round brings its drain area to
    the merged device's source, so the sums follow the nets, not the order on the line.
    """
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ExtractionError("no subcircuit in the extracted netlist")

    groups, order, kept = {}, [], []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            kept.append(line)
            continue
        key = (device["model"], device["l"], device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = dict(device, nf=0, w=0.0, **{area: 0.0 for area in AREAS})
            order.append(key)
            kept.append(key)
        merged = groups[key]
        flipped = device["drain"] != merged["drain"]
        merged["nf"] += 1
        merged["w"] += device["w"]
        for area in AREAS:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[area] if flipped else area
            merged[other] += device[area]

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        device = groups[item]
        out.append(f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
                   f"{device['model']} w={device['w']:.6g} l={device['l']:.6g} nf={device['nf']} "
                   + " ".join(f"{area}={device[area]:.6g}" for area in AREAS))
    return "\n".join(out) + "\n"


def mark(text):
    """The first line says that the fingers were merged, and keeps Magic's own words ahead of it."""
    lines = text.splitlines(keepends=True)
    if not lines or not re.match(r"\*\s*\S+, extracted by magic", lines[0], re.I):
        raise ExtractionError("the netlist does not begin with Magic's extraction comment")
    lines[0] = lines[0].rstrip("\n") + ", parallel fingers merged by opal/extraction.py\n"
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("merged", type=pathlib.Path)
    args = parser.parse_args()
    try:
        text = args.extracted.read_text()
        merged = mark(merge_fingers(text))
    except (OSError, ExtractionError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        sys.exit(1)
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(merged)


if __name__ == "__main__":
    main()
