import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ladder.waveform import MeasurementError  # noqa: E402

RECORD = ROOT / "runs" / "model_fit.txt"
CORNERS = ("tt", "ss", "ff")
RANGES = ("slow", "fast")
# fitted apart in each range; the fast range's value goes to NAME_fast
PER_RANGE = ("csel", "vw", "vhigh", "vlow", "count_fit", "vhigh0", "vlow0", "vhigh31", "vlow31",
             *[f"r{cell}" for cell in range(1, 21)])
SHARED = ("c", "vth")
TITLE = "# line model fits on the extracted chain, written by benches/model_fit.py (make model-fit)"


def read_params(path):
    params = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split(" = ")
        if len(fields) != 2:
            raise MeasurementError(f"{path}, line {number}: not 'name = value'")
        params[fields[0].strip()] = number_of(fields[1], f"{path}, line {number}")
    return params


def number_of(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{where}: {text.strip()!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {value} is not finite")
    return value


def write_record(fits, path=RECORD):
    lines = [TITLE, "corner range parameter value"]
    for corner in CORNERS:
        for range_name in RANGES:
            params = fits[corner, range_name]
            lines += [f"{corner} {range_name} {key} {value:.6g}" for key, value in params.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def load_record(path=RECORD):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error
    if len(lines) < 2 or lines[1].split() != ["corner", "range", "parameter", "value"]:
        raise MeasurementError(f"{path}: no header line 'corner range parameter value'")
    fits = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if len(fields) != 4 or fields[0] not in CORNERS or fields[1] not in RANGES:
            raise MeasurementError(f"{path}, line {number}: not 'corner range parameter value'")
        params = fits.setdefault((fields[0], fields[1]), {})
        if fields[2] in params:
            raise MeasurementError(f"{path}, line {number}: {fields[2]} given twice for {fields[0]} {fields[1]}")
        params[fields[2]] = number_of(fields[3], f"{path}, line {number}")
    for corner in CORNERS:
        for range_name in RANGES:
            missing = [key for key in ("ip20", "in20", *SHARED, *PER_RANGE)
                       if key not in fits.get((corner, range_name), {})]
            if missing:
                raise MeasurementError(f"{path}: {corner} {range_name} lacks {', '.join(missing)}")
    return fits


def both_ranges(slow, fast):
    """One parameter set for both ranges: the slow range's fit, and the fast range's where it differs.
    Each fit gives the current per reference count over the range's own gain, 1 in the slow range and 4 in
    the fast."""
    if not slow["ip20"] > 0 or not fast["ip20"] > 0:
        raise MeasurementError("a fitted current is not positive")
    params = dict(slow)
    params["gain_fast"] = 4.0 * fast["ip20"] / slow["ip20"]
    for key in PER_RANGE:
        params[f"{key}_fast"] = fast[key]
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_fit.py")
    parser.add_argument("folder", type=pathlib.Path, help="holds CORNER_RANGE/model_params.txt")
    args = parser.parse_args(argv)
    try:
        fits = {(corner, range_name): read_params(args.folder / f"{corner}_{range_name}" / "model_params.txt")
                for corner in CORNERS for range_name in RANGES}
        write_record(fits)
        load_record()
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
