# ==============================================================================
# blocks.py : block benches at the design corners
# ==============================================================================
"""python3 -m haalo.blocks BENCH [CORNER ...]

Runs benches/blocks/BENCH.sp with the corner's models and every cell in cells/
ahead of it, in build/blocks/BENCH/CORNER/, and prints its 'name = number' lines.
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


def run(bench, corner):
    deck_path = BENCHES / f"{bench}.sp"
    if not deck_path.is_file():
        raise SystemExit(f"no block bench {deck_path}")
    deck = deck_path.read_text()
    title, _, body = deck.partition("\n")
    folder = kit.ROOT / "build" / "blocks" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist(deck))
    text = f"{title}\n.include corner.spice\n.include cells.spice\n{body}"
    log = spice.run(text, folder, corner)
    return [line.strip() for line in log.splitlines()
            if "=" in line and line.split("=")[0].strip() in spice.figures(line)]


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    bench = sys.argv[1]
    names = sys.argv[2:] or list(kit.corners())
    for corner in names:
        for line in run(bench, corner):
            print(f"{bench} {corner}: {line}")


if __name__ == "__main__":
    main()
