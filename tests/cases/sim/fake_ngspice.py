import sys
from pathlib import Path

here = Path(__file__).parent

if sys.argv[1:] == ["-v"]:
    print("******\n** ngspice-45 : Circuit level simulation program\n******")
    sys.exit(0)

# DECK MARKERS
# Comment lines of the form "* <key> <fields>" steer the output, for example
# "* init ic", "* points 0 1 2", "* names t_clk_rise_50", "* fail ic 1",
# "* case <canned output file>" and "* exit 3".
marks = {}
for line in Path(sys.argv[-1]).read_text().splitlines():
    if line.startswith("* "):
        key, _, rest = line[2:].partition(" ")
        marks.setdefault(key, []).append(rest.split())

init = marks.get("init", [["-"]])[0][0]
points = marks.get("points", [[]])[0]
with open(here / "calls.log", "a") as calls:
    calls.write(f"{init} {' '.join(points)}\n")

# OUTPUT
if "case" in marks:
    print(Path(marks["case"][0][0]).read_text(), end="")
else:
    failing = {p for fields in marks.get("fail", []) if fields[0] in (init, "all") for p in fields[1:]}
    for point in points:
        print("\nDoing analysis at TEMP = 25.000000 and TNOM = 25.000000\n")
        print(f"adkin point {point} status {'short' if point in failing else 'ok'}")
        for n, name in enumerate(marks["names"][0]):
            print(f"adkin meas {point} {name} {(int(point) + 1) * 1e-10 + n * 1e-12:.6E}")
    print("Note: Simulation executed from .control section", file=sys.stderr)

sys.exit(int(marks.get("exit", [["0"]])[0][0]))
