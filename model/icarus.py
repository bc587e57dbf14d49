"""Build and run the km_mixer model's sine runner in Icarus Verilog."""

import math
import subprocess
from pathlib import Path

from measure import waves

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "km_mixer.sv", ROOT / "model" / "km_mixer_run.sv"]
IMAGE = "km_mixer_run.vvp"
REQUIRED = ("rf_amp", "rf_f1", "lo_amp", "lo_f", "stop_ns", "write_ps")
OPTIONAL = ("rf_f2", "start_ns", "trim_load", "trim_phase")
CODES = ("trim_load", "trim_phase")
OUTPUT_TAIL = 20


# A ValueError, so that the posts' guarded() reports it like a bad waveform.
class ModelError(ValueError):
    pass


def _tool(command, what):
    try:
        return subprocess.run([str(part) for part in command], capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed, cannot {what}") from None


def _tail(result):
    lines = (result.stdout + result.stderr).strip().splitlines()
    return "\n".join(lines[-OUTPUT_TAIL:])


def compile(folder):
    """Build the runner into folder and return the image's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    image.unlink(missing_ok=True)
    result = _tool(["iverilog", "-g2012", "-o", image, *SOURCES], "compile the model")
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed on the model (exit {result.returncode}):\n{_tail(result)}")
    return image


def _plusargs(stimulus):
    unknown = sorted(set(stimulus) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise ModelError(f"unknown stimulus {unknown}, expected {list(REQUIRED + OPTIONAL)}")
    missing = [name for name in REQUIRED if name not in stimulus]
    if missing:
        raise ModelError(f"stimulus lacks {missing}")

    plusargs = []
    for name, value in stimulus.items():
        if name in CODES:
            if isinstance(value, bool) or not isinstance(value, int) or not -63 <= value <= 63:
                raise ModelError(f"{name} must be a whole code from -63 to 63, got {value!r}")
            plusargs.append(f"+{name}={value}")
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"stimulus {name} must be a finite number, got {value!r}")
        plusargs.append(f"+{name}={float(value):.17g}")
    return plusargs


def run(folder, params_path, out_path, **stimulus):
    """Run the runner built in folder and return its waveform as measure.waves.read gives it."""
    image = Path(folder) / IMAGE
    if not image.is_file():
        raise ModelError(f"no {IMAGE} in {folder}, call compile() first")
    params_path = Path(params_path).resolve()
    out_path = Path(out_path).resolve()
    plusargs = _plusargs(stimulus)
    out_path.unlink(missing_ok=True)

    result = _tool(["vvp", "-n", image, f"+km_mixer_params={params_path}", f"+out={out_path}",
                    *plusargs], "run the model")
    output = result.stdout + result.stderr
    # vvp exits 0 after a bad plusarg value, so its warnings fail the run too.
    if result.returncode != 0 or "FATAL" in output or "WARNING" in output or "ERROR" in output:
        raise ModelError(f"model run failed (exit {result.returncode}) with {params_path}:\n{_tail(result)}")
    if not out_path.is_file():
        raise ModelError(f"model run wrote no {out_path}")

    try:
        wave = waves.read(out_path, ["vrf", "vif"])
    except waves.WaveformError as error:
        raise ModelError(f"model output: {error}") from None

    stop_s = stimulus["stop_ns"] * 1e-9
    if abs(wave["time"][-1] - stop_s) > stimulus["write_ps"] * 1e-12:
        raise ModelError(f"{out_path} ends at {wave['time'][-1]:.6g} s, expected {stop_s:.6g} s")
    return wave
