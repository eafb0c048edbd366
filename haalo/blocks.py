# ==============================================================================
# blocks.py : block benches at the design corners
# ==============================================================================
"""python3 -m haalo.blocks BENCH [CORNER ...] [NAME=VALUE ...]

Runs benches/blocks/BENCH.sp with the corner's models and every cell in cells/
ahead of it, in build/blocks/BENCH/CORNER/, and prints its 'name = number' lines.
A NAME=VALUE argument overrides that parameter of the deck.
"""
import sys

from haalo import kit, spice

CELLS = kit.ROOT / "cells"
BENCHES = kit.ROOT / "benches" / "blocks"


def netlist(deck):
    """The cell files that the deck instantiates, with their own children."""
    files = {}
    for path in sorted(CELLS.glob("*.spice")):
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                files[words[1].lower()] = path
    wanted, queue = [], [deck]
    while queue:
        text = queue.pop()
        for line in text.splitlines():
            words = line.split("=")[0].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            for word in words[1:]:
                path = files.get(word.lower())
                if path and path not in wanted:
                    wanted.append(path)
                    queue.append(path.read_text())
    return "".join(path.read_text() for path in wanted)


def run(bench, corner, overrides=None):
    deck_path = BENCHES / f"{bench}.sp"
    if not deck_path.is_file():
        raise SystemExit(f"no block bench {deck_path}")
    deck = deck_path.read_text()
    title, _, body = deck.partition("\n")
    overrides = overrides or {}
    label = "_".join([corner] + [f"{name}_{value}" for name, value in overrides.items()])
    folder = kit.ROOT / "build" / "blocks" / bench / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist(deck))

    # overrides go last, where ngspice takes the final definition
    end = body.lower().rfind("\n.end")
    if end < 0:
        raise SystemExit(f"{deck_path} has no .end line")
    params = "".join(f".param {name}={value}\n" for name, value in overrides.items())
    body = body[:end + 1] + params + body[end + 1:]
    text = f"{title}\n.include corner.spice\n.include cells.spice\n{body}"
    log = spice.run(text, folder, corner)
    return [line.strip() for line in log.splitlines()
            if "=" in line and line.split("=")[0].strip() in spice.figures(line)]


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    bench = sys.argv[1]
    overrides = dict(arg.split("=", 1) for arg in sys.argv[2:] if "=" in arg)
    names = [arg for arg in sys.argv[2:] if "=" not in arg] or list(kit.corners())
    for corner in names:
        for line in run(bench, corner, overrides):
            label = " ".join([bench, corner] + [f"{name}={value}" for name, value in overrides.items()])
            print(f"{label}: {line}")


if __name__ == "__main__":
    main()
