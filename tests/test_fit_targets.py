import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def fit_chain():
    spec = importlib.util.spec_from_file_location("fit_chain", ROOT / "benches" / "fit_chain.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_targets_are_read_per_tap(tmp_path):
    path = tmp_path / "targets.txt"
    path.write_text("# tap and % against nominal\n1 -2.5\n16 0\n\n5 +1.25  # lead cells\n")
    assert fit_chain().read_targets(path) == {1: -2.5, 16: 0.0, 5: 1.25}


@pytest.mark.parametrize("text", ["17 1.0\n", "0 1.0\n", "1\n", "one 2\n", "1 2 3\n", "1 fast\n"])
def test_garbled_targets_fail(tmp_path, text):
    path = tmp_path / "targets.txt"
    path.write_text(text)
    with pytest.raises((SystemExit, ValueError)):
        fit_chain().read_targets(path)


def test_missing_targets_fail(tmp_path):
    with pytest.raises(OSError):
        fit_chain().read_targets(tmp_path / "none.txt")
