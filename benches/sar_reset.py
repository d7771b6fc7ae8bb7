import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
DESIGN = (LOGIC / "trim_sar.sv", LOGIC / "line_standin.sv")
TESTBENCHES = {
    "tb_reset": "unknown_outputs",
    "tb_trim_sar": "failures",
}
TIMEOUT_S = 600


class SarError(Exception):
    pass


def parse_count(text, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = pattern.findall(text)
    if not values:
        raise SarError(f"no '{name} = N' line in the testbench output")
    if len(values) > 1:
        raise SarError(f"{len(values)} '{name}' lines in the testbench output")
    if not re.fullmatch(r"\d+", values[0]):
        raise SarError(f"{name} = {values[0]!r} is not a count")
    return int(values[0])


def run_tool(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise SarError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SarError(f"{command[0]} ran over {TIMEOUT_S} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SarError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def run_testbench(top, folder, design=DESIGN):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    sources = [str(LOGIC / f"{top}.sv"), *map(str, design)]
    run_tool(["iverilog", "-g2012", "-Wall", "-I", str(LOGIC), "-s", top, "-o", str(image), *sources], folder,
             folder / f"{top}_compile.log")
    output = run_tool(["vvp", "-n", str(image)], folder, folder / f"{top}.log")
    return output


def run_figure(top, folder, design=DESIGN):
    output = run_testbench(top, folder, design)
    if top == "tb_reset" and parse_count(output, "checked_clocks") == 0:
        raise SarError("the reset test checked no clock")
    return parse_count(output, TESTBENCHES[top])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sar_reset.py")
    parser.add_argument("--bench", action="store_true", help="also run the self-checking testbench")
    parser.add_argument("--out", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar_reset")))
    args = parser.parse_args(argv)

    tops = ["tb_reset", "tb_trim_sar"] if args.bench else ["tb_reset"]
    for top in tops:
        start = time.monotonic()
        try:
            value = run_figure(top, args.out)
        except SarError as error:
            print(f"error: {top}: {error}", file=sys.stderr)
            return 1
        print(f"{TESTBENCHES[top]} = {value}")
        print(f"{top} took {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
