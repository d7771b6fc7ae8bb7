import importlib.util
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMETERS = re.compile(r"gyre_cell (wn=\S+ nn=\d+ wp=\S+ np=\d+(?: wi=\S+ wpi=\S+)?(?: li=\S+)?)$", re.M)


def chain_cell(index):
    text = (ROOT / "cells" / "chain.spice").read_text()
    match = re.search(rf"^xc{index} .*?{PARAMETERS.pattern}", text, re.M)
    assert match, f"xc{index} not found in chain.spice"
    return match.group(1)


def bench_cells(name, prefix):
    text = (ROOT / "benches" / name).read_text()
    found = re.findall(rf"^{prefix}\d* .*?{PARAMETERS.pattern}", text, re.M)
    assert found, f"no {prefix} cells in {name}"
    return found


def test_cell_bench_c20_rows_are_chain_c20():
    assert set(bench_cells("cell.sp", "xs20_") + bench_cells("cell.sp", "xf20_")) == {chain_cell(20)}


def test_cell_bench_c5_rows_are_chain_c5():
    rows = bench_cells("cell.sp", "xs5_") + bench_cells("cell.sp", "xf5_") + bench_cells("cell.sp", "xg5_")
    assert len(rows) == 9
    assert set(rows) == {chain_cell(5)}


def test_leakage_cell_is_chain_c20():
    assert bench_cells("leakage.sp", "xcell") == [chain_cell(20)]


def test_c20_and_c5_differ():
    assert chain_cell(20) != chain_cell(5)


def test_function_deck_is_generated():
    spec = importlib.util.spec_from_file_location("gen_function", ROOT / "benches" / "gen_function.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (ROOT / "benches" / "function.sp").read_text() == generator.deck_text()


def instances(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in ("xbias", "xchain", "xmux", "xout"):
            found[words[0].lower()] = [word.lower() for word in words[1:]]
    return found


def test_power_bench_blocks_are_the_top_level_split_by_supply():
    top = instances((ROOT / "cells" / "gyre_ladder.spice").read_text())
    bench = instances((ROOT / "benches" / "power.sp").read_text())
    assert set(top) == set(bench) == {"xbias", "xchain", "xmux", "xout"}
    supplies = set()
    for name, nodes in top.items():
        ours = bench[name]
        assert len(ours) == len(nodes)
        for node, bench_node in zip(nodes, ours):
            if node == "vdd":
                supplies.add(bench_node)
            else:
                assert bench_node == ("0" if node == "vss" else node), (name, node, bench_node)
    assert len(supplies) == 4


def test_output_skew_cells_are_chain_cells():
    for prefix, index in (("xc4_fast", 4), ("xc5_fast", 5), ("xc6_fast", 6), ("xc19_slow", 19), ("xc20_slow", 20)):
        assert bench_cells("output_skew.sp", prefix) == [chain_cell(index)]


def test_output_skew_load_cell_is_chain_load_cell():
    chain = re.search(r"^xload .*? gyre_cell(.*)$", (ROOT / "cells" / "chain.spice").read_text(), re.M)
    bench = re.findall(r"^xload_cell_slow .*? gyre_cell(.*)$", (ROOT / "benches" / "output_skew.sp").read_text(), re.M)
    assert chain and bench == [chain.group(1)]


def test_leakage_sense_is_chain_c20_nmos_starver():
    text = (ROOT / "cells" / "chain.spice").read_text()
    length = re.search(r"^xns1 .*? sg13_lv_nmos .*?\bl=(\S+)", text, re.M).group(1)
    cell = re.search(r"wn=(\S+) nn=(\d+)", chain_cell(20))
    sense = re.findall(r"^xsense sense vctrln 0 0 sg13_lv_nmos (.*)$", (ROOT / "benches" / "leakage.sp").read_text(), re.M)
    assert sense == [f"w={cell.group(1)} l={length} ng={cell.group(2)}"]
