import sys
from pathlib import Path

folder = Path(sys.argv[1]) / "params"
decks = sorted(folder.glob("*.sp"), key=lambda path: path.stat().st_mtime)
first = decks[0].stat().st_mtime
for deck in decks:
    start = deck.stat().st_mtime - first
    end = deck.with_suffix(".log").stat().st_mtime - first
    print(f"{deck.stem:20s} start {start:6.1f}  end {end:6.1f}  wall {end - start:6.1f}")
