import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ladder.function import function_figures
from ladder.schedule import function_schedule
from ladder.waveform import read_table

folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(sys.argv[1])
table = read_table(folder / "function.txt", ["v(in)", "v(out)"])
figures = function_figures(table, function_schedule("slow"), vdd)

for (tap, edge), value in sorted(figures["errors"].items()):
    print(f"tap {tap:2d} {edge}: {value:+.2f} %")
print(f"worst edge: tap {figures['worst'][0]} {figures['worst'][1]}")
print(f"err_pct = {figures['err_pct']:.3f}")
print(f"edges = {figures['edges']}")
