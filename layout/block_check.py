import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

PROGRAM = "block_check"
HEADER = ["layer", "direction", "axis", "pitch", "offset", "count"]

# Track grids that keep the slices' pins on tracks: (layer, axis) -> (direction, pitch in um)
TRACKS = {
    ("Metal1", "y"): ("horizontal", 0.42),
    ("Metal2", "x"): ("vertical", 0.48),
    ("Metal3", "y"): ("horizontal", 0.42),
}
OFFSET = 0.0
TOLERANCE = 0.0005

DECLARATIONS = {
    "input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1", "assign",
    "parameter", "localparam", "defparam",
}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"({IDENTIFIER})\s+(?:#\s*\(.*?\)\s*)?({IDENTIFIER})\s*(?:\[[^\]]*\]\s*)?\((.*)\)", re.S)
MODULE = re.compile(rf"\bmodule\s+({IDENTIFIER})\s*(?:\((.*?)\))?\s*;(.*?)\bendmodule\b", re.S)


class CheckError(Exception):
    pass


@dataclass
class Track:
    direction: str
    pitch: float
    offset: float
    count: int


def read_text(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if not text.strip():
        raise CheckError(f"{path} is empty")
    return text


def near(value, wanted):
    return abs(value - wanted) <= TOLERANCE


# TRACKS

def read_tracks(path):
    lines = [(number, line.split()) for number, line in enumerate(read_text(path).splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if lines[0][1] != HEADER:
        raise CheckError(f"{path} does not begin with the header '{' '.join(HEADER)}'")

    tracks = {}
    for number, fields in lines[1:]:
        if len(fields) != len(HEADER):
            raise CheckError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        layer, direction, axis, pitch, offset, count = fields
        if axis not in ("x", "y"):
            raise CheckError(f"{path}:{number}: axis '{axis}' is neither x nor y")
        try:
            track = Track(direction, float(pitch), float(offset), int(count))
        except ValueError:
            raise CheckError(f"{path}:{number}: pitch, offset or count is not a number") from None
        tracks.setdefault((layer, axis), []).append(track)
    if not tracks:
        raise CheckError(f"{path} holds no track grid")
    return tracks


def check_tracks(tracks):
    misses = []
    for (layer, axis), (direction, pitch) in TRACKS.items():
        found = tracks.get((layer, axis), [])
        wanted = f"{direction}, pitch {pitch:.3f} um, offset {OFFSET:.3f} um"
        if len(found) != 1:
            misses.append(f"{layer} {axis}: {len(found)} track patterns, wanted one ({wanted})")
            continue
        track = found[0]
        seen = f"{track.direction}, pitch {track.pitch:.3f} um, offset {track.offset:.3f} um, {track.count} tracks"
        clean = track.direction == direction and near(track.pitch, pitch) and near(track.offset, OFFSET) and track.count > 0
        print(f"{PROGRAM}: {layer} {axis}: {seen}" + ("" if clean else f", wanted {wanted}"))
        if not clean:
            misses.append(f"{layer} {axis}: {seen}, wanted {wanted}")
    return misses


# SLICES

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def read_instances(path):
    text = strip_comments(read_text(path))
    modules = list(MODULE.finditer(text))
    if not modules:
        raise CheckError(f"{path} holds no complete Verilog module")

    masters = Counter()
    for module in modules:
        for statement in module[3].split(";"):
            statement = statement.strip()
            if not statement or re.match(r"\w*", statement)[0] in DECLARATIONS:
                continue
            instance = INSTANCE.fullmatch(statement)
            if not instance:
                raise CheckError(f"{path}: module {module[1]} has a statement that is no instance: {statement[:60]!r}")
            masters[instance[1]] += 1
    return masters


def check_slices(masters, slices, minimum):
    misses = []
    for name in slices:
        count = masters.get(name, 0)
        clean = count >= minimum
        print(f"{PROGRAM}: {name}: {count} instances" + ("" if clean else f", wanted at least {minimum}"))
        if not clean:
            misses.append(f"{name}: {count} instances, wanted at least {minimum}")
    return misses


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog=f"python -m layout.{PROGRAM}")
    commands = parser.add_subparsers(dest="command", required=True)
    tracks = commands.add_parser("tracks", help="track grids read back from the floorplan")
    tracks.add_argument("file")
    slices = commands.add_parser("slices", help="row slices in the routed netlist")
    slices.add_argument("netlist")
    slices.add_argument("--slices", required=True)
    slices.add_argument("--minimum", type=int, default=2)
    options = parser.parse_args(arguments)

    try:
        if options.command == "tracks":
            misses = check_tracks(read_tracks(options.file))
        else:
            names = options.slices.split()
            if not names or options.minimum < 1:
                raise CheckError("no slice to count, or a minimum under one")
            misses = check_slices(read_instances(options.netlist), names, options.minimum)
    except CheckError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 2

    for miss in misses:
        print(f"{PROGRAM}: FAIL {miss}", file=sys.stderr)
    if not misses:
        print(f"{PROGRAM}: {options.command} pass")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
