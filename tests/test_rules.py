import importlib.util
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("layout_rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, (x0, y0, x1, y1) in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def verdict(capsys, path):
    code = rules.main([path])
    return code, capsys.readouterr()


def tie(x):
    return [("Activ", (x, 0, x + 1, 1)), ("pSD", (x - 0.1, -0.1, x + 1.1, 1.1)), ("Cont", (x + 0.42, 0.42, x + 0.58, 0.58))]


def test_kit_layers_match_the_drawn_numbers():
    layers = rules.kit_layers()
    for name, pair in LAYERS.items():
        assert layers[name] == pair


def test_nplus_near_a_tie_passes(tmp_path, capsys):
    path = draw(tmp_path / "near.gds", [("Activ", (0, 0, 1, 1))] + tie(15))
    code, out = verdict(capsys, path)
    assert code == 0, out.out


def test_nplus_far_from_a_tie_fails(tmp_path, capsys):
    path = draw(tmp_path / "far.gds", [("Activ", (0, 0, 1, 1))] + tie(25))
    code, out = verdict(capsys, path)
    assert code == 1
    assert "LU.b" in out.out
    assert "(0.000, 0.000)" in out.out


def test_part_of_a_long_nplus_area_out_of_reach_fails(tmp_path, capsys):
    path = draw(tmp_path / "long.gds", [("Activ", (0, 0, 30, 1))] + tie(-3))
    code, out = verdict(capsys, path)
    assert code == 1
    assert "LU.b" in out.out


def test_tie_without_contact_is_no_tie(tmp_path, capsys):
    path = draw(tmp_path / "bare.gds", [("Activ", (0, 0, 1, 1)), ("Activ", (5, 0, 6, 1)), ("pSD", (4.9, -0.1, 6.1, 1.1))])
    code, out = verdict(capsys, path)
    assert code == 1
    assert "LU.b" in out.out


def test_nplus_inside_nwell_needs_no_tie(tmp_path, capsys):
    path = draw(tmp_path / "well.gds", [("Activ", (0, 0, 1, 1)), ("NWell", (-1, -1, 2, 2))])
    code, out = verdict(capsys, path)
    assert code == 0, out.out


@pytest.mark.parametrize("layer, width, run, passing, failing, rule", [
    ("Metal1", 0.5, 3.0, 0.25, 0.2, "M1.e"),
    ("Metal3", 0.5, 3.0, 0.26, 0.22, "Mn.e"),
    ("Metal2", 12.0, 20.0, 0.7, 0.4, "Mn.f"),
    ("TopMetal2", 6.0, 60.0, 5.5, 4.0, "TM2.bR"),
])
def test_space_beside_a_wide_line(tmp_path, capsys, layer, width, run, passing, failing, rule):
    for space, expected in ((passing, 0), (failing, 1)):
        line = (layer, (0, 0, run, width))
        neighbour = (layer, (0, width + space, run, width + space + 0.3))
        path = draw(tmp_path / f"{layer}_{space}.gds", [line, neighbour] + tie(0))
        code, out = verdict(capsys, path)
        assert code == expected, (space, out.out)
        assert (rule in out.out) == bool(expected)


def test_short_parallel_run_is_exempt(tmp_path, capsys):
    line = ("Metal1", (0, 0, 3, 0.5))
    neighbour = ("Metal1", (1, 0.7, 1.8, 1.0))
    path = draw(tmp_path / "short.gds", [line, neighbour])
    code, out = verdict(capsys, path)
    assert code == 0, out.out


def test_narrow_line_is_exempt(tmp_path, capsys):
    line = ("Metal1", (0, 0, 3, 0.3))
    neighbour = ("Metal1", (0, 0.5, 3, 0.8))
    path = draw(tmp_path / "narrow.gds", [line, neighbour])
    code, out = verdict(capsys, path)
    assert code == 0, out.out


def test_missing_layout_fails(tmp_path, capsys):
    code, out = verdict(capsys, str(tmp_path / "absent.gds"))
    assert code == 2
    assert "no layout" in out.err


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    code, out = verdict(capsys, str(path))
    assert code == 2
    assert "cannot read" in out.err
