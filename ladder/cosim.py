import math
import pathlib
import re
import shutil
import subprocess

from .waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIM_SAR = ROOT / "logic" / "trim_sar.sv"
WRAPPER = ROOT / "benches" / "trim_sar_cosim.sv"

# the wrapper's vectors, bit 0 first
WRAPPER_INPUTS = ("rst_n", "range_ext", "in_ext", "tap")
WRAPPER_OUTPUTS = ("in_line", "trim0", "trim1", "trim2", "trim3", "trim4", "trimh", "range_line",
                   "sel0", "sel1", "sel2", "sel3", "out_ext", "busy", "done")
EDGE_NS = 2.0
COMPILE_TIMEOUT_S = 120
# icarus may run ahead of a timestep that ngspice then rejects; the shim reports it and waits. A reversal moves an
# input event against the bench clock by at most its own length, so under a ninth of the 96.3 ns period it can
# only move a sample of tap 16 whose edge lies that close to the sampling edge, under 0.3 % of the slow count
# and 1.1 % of the fast, half a code at most
REVERSAL_LIMIT_S = 10e-9
REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!$")


class CosimError(Exception):
    pass


def compile_logic(folder, top, sources, parameters=None):
    """Compiles SystemVerilog for d_cosim and returns the image's path."""
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = (folder / top).resolve()
    command = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "logic"), "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_TIMEOUT_S)
    (folder / f"{top}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode or not image.is_file():
        raise CosimError(f"iverilog failed on {top}: {result.stdout}{result.stderr}")
    return image


def logic_lines(image, inputs, outputs, vdd):
    """Deck lines of a d_cosim instance. inputs are analog nodes, read at half the supply, and outputs are
    analog nodes or None for a bit that stays digital, each bit 0 first."""
    if not inputs or not outputs:
        raise CosimError("a d_cosim instance needs at least one input and one output")
    digital_in = [f"{node}_d" for node in inputs]
    digital_out = [f"{node}_d" if node else f"open{index}_d" for index, node in enumerate(outputs)]
    driven = [(digital, node) for digital, node in zip(digital_out, outputs) if node]

    # d_cosim lists a vector's bits as verilog concatenates them, the top bit first
    lines = [
        f"alogic_in [{' '.join(inputs)}] [{' '.join(digital_in)}] to_logic",
        f".model to_logic adc_bridge in_low={0.5 * vdd:g} in_high={0.5 * vdd:g}",
        f"alogic [{' '.join(reversed(digital_in))}] [{' '.join(reversed(digital_out))}] logic_model",
        f'.model logic_model d_cosim simulation="ivlng" sim_args=["{image}"]',
    ]
    if driven:
        lines += [
            f"alogic_out [{' '.join(digital for digital, _ in driven)}] [{' '.join(node for _, node in driven)}]"
            " to_line",
            f".model to_line dac_bridge out_low=0 out_high={vdd:g} t_rise={EDGE_NS:g}n t_fall={EDGE_NS:g}n",
        ]
    return lines


def cosim_failure(log, failure_of):
    """The reason a co-simulation failed, or None: failure_of on the log without the shim's small time
    reversals, and any reversal over REVERSAL_LIMIT_S."""
    kept = []
    for line in log.splitlines():
        match = REVERSAL.match(line.strip())
        if match is None:
            kept.append(line)
            continue
        ahead, target = float(match.group(1)), float(match.group(2))
        if not ahead - target < REVERSAL_LIMIT_S:
            return f"d_cosim time reversal of {ahead - target:.3g} s"
    return failure_of("\n".join(kept))


def measures(log, names):
    """The values of .meas lines by name; a missing or failed one is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        if not found:
            raise MeasurementError(f"no measurement {name} in the log")
        # ngspice prints the measurements of a transient run from .control twice
        if len(set(found)) > 1:
            raise MeasurementError(f"measurement {name} has {len(set(found))} different values in the log")
        try:
            value = float(found[0])
        except ValueError as error:
            raise MeasurementError(f"measurement {name} is {found[0]!r}, not a number") from error
        if not math.isfinite(value):
            raise MeasurementError(f"measurement {name} is {value}")
        values[name] = value
    return values


def code_of(levels, vdd, prefix="trim"):
    """The trim code from the five trim levels (V), each of which must sit near a rail."""
    code = 0
    for bit in range(5):
        level = levels[f"{prefix}{bit}"] / vdd
        if 0.1 < level < 0.9:
            raise MeasurementError(f"{prefix}{bit} sits at {levels[f'{prefix}{bit}']:g} V, between the rails")
        code |= (level >= 0.9) << bit
    return code
