import sys
from pathlib import Path
sys.path.insert(0, "/work/main")
from brefab import params
# merge_deck.py FOLDER: FOLDER/settling.sp with the behavioural ring's parallel copies merged (attempt D)
path = Path(sys.argv[1]) / "settling.sp"
text = path.read_text()
start = text.index(".subckt ring_behavioural")
end = text.index(".ends", start) + len(".ends")
merged = params.merge_parallel(text[start:end]).rstrip("\n")
path.write_text(text[:start] + merged + text[end:])
print(text[start:end].count("\nx"), "->", merged.count("\nx"))
