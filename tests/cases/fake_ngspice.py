import sys
import time
from pathlib import Path

# stands in for "ngspice -b deck.sp", driven by "*fake" lines in the deck
deck = Path(sys.argv[-1])
dat = []
code = 0
for line in deck.read_text().splitlines():
    if not line.startswith("*fake "):
        continue
    _, key, *rest = line.split(" ", 2)
    text = rest[0] if rest else ""
    if key == "log":
        print(text, flush=True)
    elif key == "dat":
        dat.append(text)
    elif key == "exit":
        code = int(text)
    elif key == "sleep":
        time.sleep(float(text))

if dat:
    deck.with_suffix(".dat").write_text("\n".join(dat) + "\n")
sys.exit(code)
