# ==============================================================================
# search.py  calibration search of the RTL on the line model
# ==============================================================================
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = ("model/retap_line.sv", "model/retap_prf_clock.sv", "rtl/retap_cal.sv", "model/retap_search_top.sv")

CLK_HZ = 16.7e6
GATE_PERIODS = 8192
RING_STAGES = 18
PRESCALE = 32

# A search has at most 13 steps of GATE_PERIODS plus settling and reading.
MAX_CYCLES = 16 * (GATE_PERIODS + 128)

PARAMETER_NAMES = tuple(f"td0_{r}" for r in range(4)) + tuple(f"k{i}" for i in range(7))
RESULT_NAMES = ("target", "range", "code", "count", "status", "cycles", "td_ps", "fc_hz")


class SearchError(RuntimeError):
    """A search that could not be built, run or read."""


# ------------------------------------------------------------------ inputs

def target_count(centre_hz):
    """RING_DIV cycles in the gate when the pulse is centred at centre_hz."""
    ring_div_hz = centre_hz / RING_STAGES / PRESCALE
    return round(ring_div_hz * GATE_PERIODS / CLK_HZ)


def read_params(path):
    """The line parameters of a 'name value' file; anything else in it is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SearchError(f"cannot read parameter file {path}: {error.strerror}") from None

    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise SearchError(f"{path} line {number}: expected 'name value', read {line.strip()!r}")
        name, value = fields
        if name not in PARAMETER_NAMES:
            raise SearchError(f"{path} line {number}: unknown name {name!r}")
        if name in params:
            raise SearchError(f"{path} line {number}: {name} given twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise SearchError(f"{path} line {number}: {name} has no number: {value!r}") from None

    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise SearchError(f"{path}: missing {', '.join(missing)}")
    for name, value in params.items():
        if name.startswith("td0"):
            valid = 1.0 < value < 1.0e4
        else:
            valid = 0.0 <= value < 10.0
        if not valid:
            raise SearchError(f"{path}: {name} = {value} is out of range")
    return params


def centre_frequency(params, range_code, code):
    """Pulse centre frequency of the model at one setting, 1 / (2 t_d)."""
    bank = sum(params[f"k{i}"] for i in range(7) if code >> i & 1)
    stage_delay = params[f"td0_{range_code}"] * (1.0 + bank) * 1e-12
    return 1.0 / (2.0 * stage_delay)


# ------------------------------------------------------------------ simulation

def build(work):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "search.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    (work / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SearchError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    return image


def simulate(image, params_path, target, work, harmonic=0, dead=False):
    command = ["vvp", "-n", str(image), f"+params={Path(params_path).resolve()}", f"+target={target}",
               f"+max_cycles={MAX_CYCLES}", f"+harmonic={harmonic}", f"+dead={int(dead)}"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=work)
    log = done.stdout + done.stderr
    (work / "search.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log:
        reason = [line for line in log.splitlines() if line.strip()]
        raise SearchError(f"the search simulation failed: {reason[0] if reason else 'exit code ' + str(done.returncode)}")

    result = {}
    for name in RESULT_NAMES:
        found = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", done.stdout)
        if not found:
            raise SearchError(f"the search simulation printed no {name}")
        result[name] = float(found[-1])
    return result


def search(params_path, centre_hz, work, harmonic=0, dead=False):
    """Run one full-length search and return its figures."""
    params = read_params(params_path)
    target = target_count(centre_hz)
    if not 0 < target < 1 << 16:
        raise SearchError(f"TARGET {target} for {centre_hz:g} Hz does not fit 16 bits")
    image = build(Path(work))
    result = simulate(image, params_path, target, Path(work), harmonic, dead)
    if int(result["target"]) != target:
        raise SearchError(f"the simulation read TARGET {int(result['target'])}, not {target}")
    # The harness prints the model's own f_c; it must agree with the Python form of the model.
    expected = centre_frequency(params, int(result["range"]), int(result["code"]))
    if abs(result["fc_hz"] / expected - 1.0) > 1e-8:
        raise SearchError(f"model f_c {result['fc_hz']:.9e} Hz differs from {expected:.9e} Hz")
    result["fc_err_ppm"] = (result["fc_hz"] / centre_hz - 1.0) * 1e6
    return result


# ------------------------------------------------------------------ command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration search of retap_cal on the line model.")
    parser.add_argument("--params", required=True, help="line parameter file, one 'name value' a line")
    parser.add_argument("--fc", required=True, type=float, help="channel centre frequency in Hz")
    parser.add_argument("--work", default=str(ROOT / "build" / "search"), help="build and run folder")
    parser.add_argument("--harmonic", type=int, default=0, help="ring closures that start at 3 f")
    parser.add_argument("--dead", action="store_true", help="ring that never runs")
    args = parser.parse_args(argv)

    try:
        result = search(args.params, args.fc, args.work, args.harmonic, args.dead)
    except SearchError as error:
        print(f"search: {error}", file=sys.stderr)
        return 1

    for name in ("target", "range", "code", "count", "status"):
        print(f"{name} = {int(result[name])}")
    print(f"fc_hz = {result['fc_hz']:.9e}")
    print(f"fc_err_ppm = {result['fc_err_ppm']:.1f}")
    print(f"cycles = {int(result['cycles'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
