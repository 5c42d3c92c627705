# ==============================================================================
# cal.py  calibration bench: characterise, search on the model, fire
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

from retap import measure

ROOT = Path(__file__).resolve().parent.parent

CHANNELS = (
    ("3p45", 3.45e9, 0),
    ("4p05", 4.05e9, 1),
    ("4p65", 4.65e9, 2),
)
STRETCH = "4p65"

# The fallback probes skip gmin and source stepping, which failed slowly at the cold corners
# before the rails were regulated, and go straight to the transient operating point. The real
# run starts Newton from the probe's node voltages, which at tt takes more than ngspice's
# default 100 iterations.
PROBE_OPTIONS = "gminsteps=0 srcsteps=0"
# With the rail regulators ngspice's own operating point converged in 10 to 25 CPU-seconds at
# every corner (gmin stepping at ff_cold_high), where the transient operating point ended in NaN
# after 5 minutes at ff_cold_high, so it is tried first. Where Newton's first attempt ends in
# NaN, the transient operating point inherits them (4.65 GHz at ff_cold_high before the
# regulators), so the last probe skips that attempt.
PROBE_ATTEMPTS = ("", PROBE_OPTIONS, f"{PROBE_OPTIONS} noopiter")
SETTLED_OPTIONS = "itl1=500"

# Transient with a 5 ps maximum step, because a 20 ps step moved a ring period by 800 ppm.
MAX_STEP = "5p"

# Time the flush may take before the return stage takes over, by corner: the handover that the
# whole circuit showed there (15.5, 20.6, 12.2, 13.7 and 18.2 ns) and about 1.5 ns more.
FLUSH_ALLOWANCE = {"tt": 17e-9, "ss_cold": 22.5e-9, "ff_hot": 14e-9, "ss_hot_low": 15.5e-9,
                   "ff_cold_high": 20e-9}

# Loading runs: ring mode at both ends of the bank, on the 4.05 GHz channel at the second range,
# once a corner. The ring closes once the entering wave has passed 20 hops, and one period of
# warm-up comes before the four periods measured, with one more in hand for a slower line.
LOADING_CHANNEL = 1
LOADING_RANGE = 1
LOADING_CODES = (0, 127)
# The ring ran 6 to 8% slower than the chain at tt and ff_hot, so the loading runs are timed
# for a stage delay 10% above the chain's.
RING_OVER_CHAIN = 1.1
ENTRY_LAUNCH = 0.1e-9
ENTRY_HOPS = 20
ENTRY_GAP = 0.3e-9
RING_WARMUP = 1
RING_MEASURED = 4
WAVES = ["load", "trig", "tap0p", "ring_oe", "i_vdd", "i_vdrv", "tap1p", "tap1n", "tap16p", "tap16n",
         "vbn", "vbp", "plate"]
RAIL_WINDOW = 1e-9
# Each rail may sit this far from its pulse-mode level in ring mode, the bias rows' 50 uV, which
# with ideal rails at tt is worth at most 255 ppm of t_d for both together.
RAIL_BUDGET_UV = 50

# Hops of one lap of the ring, so a ring period is 2 * RING_HOPS stage delays and the pulse's
# centre frequency is estimated as RING_HOPS over the period. TAP_HOPS lie between T1 and T16.
RING_HOPS = 18
TAP_HOPS = 15
RING_PERIODS = 5.5
SETTLED_DRIFT_PPM = 100

# Whole-circuit timeline. TRIG is low for TRIG_LOW ahead of each pulse, because N0 takes about
# 10 ns to settle after the reset wave kicks it through the disabled return stage. With 5 ns
# ahead of the first pulse and 10 ns ahead of the second, the BPSK error read 11.6% at tt.
# The burst is read from BURST_LEAD after TRIG for BURST_SPAN, BPSK rises between the two
# pulses, and the idle current comes from the quiet end of the first PRF period, ENERGY_IDLE
# after TRIG until ENERGY_LEAD before the second.
CAL_ON = 0.2e-9
TRIG_HIGH = 5e-9
TRIG_LOW = 13e-9
BURST_LEAD = 0.5e-9
BURST_SPAN = 6e-9
BPSK_RISE = 11e-9
ENERGY_IDLE = 12e-9
ENERGY_LEAD = 0.3e-9
EDGE = 100e-12


class BenchError(RuntimeError):
    """A simulation or measurement of the calibration bench that did not complete."""


# ------------------------------------------------------------------ environment

def corner():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vdrv": float(os.environ["SIGNOFF_VDRV"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise BenchError(f"the calibration bench runs under signoff; {missing} is not set") from None


# ------------------------------------------------------------------ ngspice

def run_ngspice(deck, folder, name, measures_may_fail=False):
    """Run one deck in batch mode and return its output; any error fails the bench.

    With measures_may_fail, a .meas that finds nothing is left to the caller, which then gets
    no value for it.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    lines = log.splitlines()
    if measures_may_fail:
        lines = [line for line in lines if not re.search(r"(?i)^\s*error: measure\b|\bmeas\w*\b.*\bfailed!", line)]
    problems = [line for line in lines
                if re.search(r"(?i)\berror\b|singular matrix|timestep too small|aborted", line)]
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {folder / name}.cir: {reason}")
    return log


def run_settled(deck, folder, name, measures_may_fail=False):
    """Run a whole-circuit deck from a settled start of its own circuit.

    Newton from a cold start does not converge on the whole circuit at the cold corners, and
    ngspice's gmin and source stepping then take minutes before they fail. A probe of the same
    circuit, shunt included, goes straight to ngspice's transient operating point and writes
    every node voltage. A check then starts Newton from those voltages as nodesets. Where it
    converges, the real run solves its own operating point from the same nodesets. Where it
    does not, the real run holds the probe's voltages as initial conditions, and says so.
    """
    nodes = folder / f"{name}_nodes.txt"
    for attempt, options in enumerate(PROBE_ATTEMPTS):
        probe = operating_point_deck(deck, folder, name, options, nodes)
        nodes.unlink(missing_ok=True)
        try:
            run_ngspice(probe, folder, f"{name}_op{attempt}")
        except BenchError as failure:
            problem = str(failure)
        else:
            # A failed operating point still writes its file, with NaN for every node.
            if nodes.exists() and not re.search(r"(?i)\bnan\b", nodes.read_text()):
                break
            problem = "its node voltages are missing or NaN"
        print(f"cal: probe {attempt} of {folder / name} ({options}) failed: {problem}", file=sys.stderr)
    else:
        raise BenchError(f"the probe found no operating point for {folder / name}")

    guesses = folder / f"{name}_nodeset.txt"
    guesses.write_text(re.sub(r"(?m)^\.ic\b", ".nodeset", nodes.read_text()))
    check = operating_point_deck(deck, folder, name, f"{SETTLED_OPTIONS} {PROBE_OPTIONS}", None)
    check = re.sub(r"(?m)^\.end\s*$", f".include {guesses}\n.end", check)
    try:
        converged = not re.search(r"(?i)transient op started", run_ngspice(check, folder, f"{name}_newton"))
    except BenchError:
        converged = False

    start = guesses if converged else nodes
    deck = re.sub(r"(?m)^(\.option\s+rshunt=.*)$", rf"\g<1> {SETTLED_OPTIONS}", deck, count=1)
    deck = re.sub(r"(?m)^\.end\s*$", f".include {start}\n.end", deck)
    if not converged:
        print(f"cal: {folder / name} starts from the probe's transient operating point, held as "
              "initial conditions, because Newton did not converge from it", file=sys.stderr)
    log = run_ngspice(deck, folder, name, measures_may_fail)
    if converged and re.search(r"(?i)transient op started", log):
        raise BenchError(f"{folder / name} found no operating point of its own from the probe's nodesets")
    return log


def operating_point_deck(deck, folder, name, options, nodes):
    """The deck with its transient and measures replaced by an operating point."""
    text = re.sub(r"(?ms)^\.save.*?^\.endc\s*$", "", deck)
    text = re.sub(r"(?m)^\.tran\b.*$", "", text)
    text = re.sub(r"(?m)^\.meas\b.*$", "", text)
    text, found = re.subn(r"(?m)^(\.option\s+rshunt=.*)$", rf"\g<1> {options}", text, count=1)
    if not found:
        raise BenchError(f"the deck of {folder / name} sets no .option rshunt line")
    write = f"wrnodev {nodes}\n" if nodes else ""
    return re.sub(r"(?m)^\.end\s*$", f".control\nop\n{write}.endc\n.end", text)


def printed(log, name):
    """The value that a deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise BenchError(f"the deck printed no value for {name}")
    return float(found[-1])


# ------------------------------------------------------------------ characterisation

def stage_deck(env, ch, range_code, bits):
    """The stage bench with its settings rewritten; it prints td_ps for one setting."""
    text = (ROOT / "benches" / "stage.sp").read_text()
    settings = {"ch": ch, "rng": range_code, "sweep": 0}
    settings |= {f"b{i}": bit for i, bit in enumerate(bits)}
    for name, value in settings.items():
        text, count = re.subn(rf"(?im)^(\.param\b[^\n]*?\s{name}\s*=\s*)[^\s]+", rf"\g<1>{value}", text)
        if count != 1:
            raise BenchError(f"benches/stage.sp sets .param {name} {count} times, not once")
    title, _, body = text.partition("\n")
    body = re.sub(r"(?m)^(\.include\s+)(spice/)", rf"\g<1>{ROOT}/\g<2>", body)
    return "\n".join([title, f".include {env['header']}", f".include {env['netlist']}",
                      ".option rshunt=1e10 klu", body])


def characterise(env, ch):
    """Stage delay at code 0 for every RANGE, and each bank bit alone at RANGE 1."""
    folder = env["dir"] / f"char_ch{ch}"
    params = {}
    for range_code in range(4):
        log = run_ngspice(stage_deck(env, ch, range_code, [0] * 7), folder, f"range{range_code}")
        params[f"td0_{range_code}"] = printed(log, "td_ps")
    for bit in range(7):
        bits = [int(i == bit) for i in range(7)]
        log = run_ngspice(stage_deck(env, ch, 1, bits), folder, f"bit{bit}")
        params[f"k{bit}"] = printed(log, "td_ps") / params["td0_1"] - 1.0
    return params


def model_fc(params, range_code, code):
    """Centre frequency of the model at one setting, 1 / (2 t_d)."""
    scale = 1.0 + sum(params[f"k{bit}"] for bit in range(7) if (code >> bit) & 1)
    return 0.5 / (params[f"td0_{range_code}"] * 1e-12 * scale)


def ring_deck(env, ch, range_code, code, td_estimate, waves):
    """benches/ring.sp at one setting, long enough for the warm-up and measured periods."""
    close = ENTRY_LAUNCH + ENTRY_HOPS * td_estimate
    stop = close + ENTRY_GAP + (RING_WARMUP + RING_MEASURED + 1) * 2 * RING_HOPS * td_estimate
    fields = {
        "header": env["header"], "netlist": env["netlist"], "root": str(ROOT),
        "ch0": ch & 1, "ch1": ch >> 1, "range0": range_code & 1, "range1": range_code >> 1,
        "launch": f"{ENTRY_LAUNCH:.6g}", "close": f"{close:.6g}", "stop": f"{stop:.6g}",
        "step": MAX_STEP, "waves": str(waves),
    }
    fields |= {f"c{i}": (code >> i) & 1 for i in range(7)}
    text = (ROOT / "benches" / "ring.sp").read_text()
    return re.sub(r"@(\w+)@", lambda match: str(fields[match[1]]), text), close


def ring_stage_delay(env, ch, range_code, code, td_estimate, folder):
    """Stage delay of the line in place from its ring period, and its drift a period in ppm."""
    waves = folder / f"ring_{code}.txt"
    deck, close = ring_deck(env, ch, range_code, code, td_estimate, waves)
    run_ngspice(deck, folder, f"ring_{code}")
    time, columns = measure.read_wrdata(waves, ["tap0p", "vbn", "vbp"])
    settled = close + RING_WARMUP * 2 * RING_HOPS * td_estimate
    period = measure.ring_period(time, columns["tap0p"], settled)
    return period / (2 * RING_HOPS), measure.ring_drift(time, columns["tap0p"], settled)


def loading(env, params):
    """Fit the chain's model to the line in place from ring mode at codes 0 and 127.

    The chain carries a stand-in for the taps, combiner, BPSK and wiring loads. The line in
    place is modelled as the chain with a node capacitance added (a, as a fraction of the
    chain's code-0 node) and its current scaled (1/s), so that the bank's own capacitance keeps
    its value. Ring mode at the two ends of the bank gives both, from what the chip itself can
    see: t_ring(code) = s * td0 * (1 + a + sum of k over the code's bits).
    """
    folder = env["dir"] / "loading"
    td0 = params[f"td0_{LOADING_RANGE}"] * 1e-12
    span = sum(params[f"k{bit}"] for bit in range(7))
    ratios, drifts = [], []
    for code in LOADING_CODES:
        estimate = RING_OVER_CHAIN * td0 * (1 + span * code / 127)
        td_ring, drift = ring_stage_delay(env, LOADING_CHANNEL, LOADING_RANGE, code, estimate, folder)
        ratios.append(td_ring / td0)
        drifts.append(drift)
    return fit_loading(ratios, span) | {"drift": max(drifts, key=abs)}


def fit_loading(ratios, span):
    """Current scale s and added node capacitance a from t_ring/td0 at codes 0 and 127."""
    if span <= 0:
        raise BenchError(f"the bank's summed steps must be positive, not {span:g}")
    scale = (ratios[1] - ratios[0]) / span
    if scale <= 0:
        raise BenchError(f"the ring at code 127 is not slower than at code 0 ({ratios[1]:g} "
                         f"against {ratios[0]:g} of td0)")
    return {"code0": ratios[0], "scale": scale, "added": ratios[0] / scale - 1}


def loaded(params, fit):
    """The chain's parameters of any channel with the fitted loading of the line in place."""
    scaled = dict(params)
    for range_code in range(4):
        scaled[f"td0_{range_code}"] = params[f"td0_{range_code}"] * fit["code0"]
    for bit in range(7):
        scaled[f"k{bit}"] = params[f"k{bit}"] / (1 + fit["added"])
    return scaled


def write_params(params, path):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))


# ------------------------------------------------------------------ search on the model

def search(params_path, centre, folder):
    done = subprocess.run([sys.executable, "-m", "retap.search", "--params", str(params_path),
                           "--fc", repr(centre), "--work", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the search on the model failed: {(done.stderr or done.stdout).strip()[-300:]}")
    result = {}
    for name in ("range", "code", "count", "status", "fc_hz"):
        result[name] = printed(done.stdout, name)
    return result


# ------------------------------------------------------------------ whole circuit

def pwl(points):
    """PWL text from (time, level) steps with the bench's edge time."""
    text, level = ["0", f"{points[0][1]:g}"], points[0][1]
    for time, new in points[1:]:
        text += [f"{time:.6g}", f"{level:g}", f"{time + EDGE:.6g}", f"{new:g}"]
        level = new
    return " ".join(text)


def ring_timeline(env, td_estimate):
    """Ring entry and ring mode: CAL rises as TRIG falls, so the reset wave is flushed too."""
    vdd = env["vdd"]
    if env["name"] not in FLUSH_ALLOWANCE:
        raise BenchError(f"no flush allowance is set for the corner {env['name']}")
    oe_latest = CAL_ON + FLUSH_ALLOWANCE[env["name"]]
    cal_off = oe_latest + RING_PERIODS * 2 * RING_HOPS * td_estimate
    return {
        "cal_on": CAL_ON, "oe_latest": oe_latest, "cal_off": cal_off, "stop": cal_off,
        "trig": pwl([(0, vdd), (CAL_ON, 0)]),
        "cal": pwl([(0, 0), (CAL_ON, vdd)]),
        "bpsk": pwl([(0, 0)]),
    }


def pulse_timeline(env):
    """Two pulses from the rest state of pulse mode, BPSK low and then high."""
    vdd = env["vdd"]
    first = CAL_ON + TRIG_LOW
    second = first + TRIG_HIGH + TRIG_LOW
    return {
        "first": first, "second": second, "stop": second + BURST_LEAD + BURST_SPAN,
        "trig": pwl([(0, vdd), (CAL_ON, 0), (first, vdd), (first + TRIG_HIGH, 0), (second, vdd)]),
        "cal": pwl([(0, 0)]),
        "bpsk": pwl([(0, 0), (first + BPSK_RISE, vdd)]),
    }


def whole_deck(env, ch, pick, times, waves):
    code = int(pick["code"])
    range_code = int(pick["range"])
    fields = {
        "header": env["header"], "netlist": env["netlist"], "root": str(ROOT),
        "trig": times["trig"], "bpsk": times["bpsk"], "cal": times["cal"],
        "ch0": ch & 1, "ch1": ch >> 1, "range0": range_code & 1, "range1": range_code >> 1,
        "stop": f"{times['stop']:.6g}", "step": MAX_STEP, "waves": str(waves),
    }
    fields |= {f"c{i}": (code >> i) & 1 for i in range(7)}
    text = (ROOT / "benches" / "whole.cir").read_text()
    text = re.sub(r"@(\w+)@", lambda match: str(fields[match[1]]), text)
    return text


def fire(env, label, ch, pick, td_estimate):
    """The ring run and the pulse run of one channel, each from its own operating point.

    The pulses start from the rest state of pulse mode, not from rails still in their ring
    state a few ns after the ring stops.
    """
    folder = env["dir"] / f"whole_{label}"
    runs = {}
    for name, times in (("ring", ring_timeline(env, td_estimate)), ("pulse", pulse_timeline(env))):
        waves = folder / f"{name}_waves.txt"
        run_settled(whole_deck(env, ch, pick, times, waves), folder, name)
        runs[name] = (times, *measure.read_wrdata(waves, WAVES))
    return runs


# ------------------------------------------------------------------ figures

def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 16:
        raise BenchError(f"too few samples between {start:.4g} and {stop:.4g} s")
    return time[keep], values[keep]


def figures(env, label, centre, pick, runs):
    """The figures of one channel, and the reasons for any that could not be measured.

    The groups are measured apart, so a ring that never reaches four cycles still leaves the
    pulse figures, and the other way round.
    """
    vdd, vdrv = env["vdd"], env["vdrv"]
    times, time, columns = runs["pulse"]
    first, second = times["first"], times["second"]
    ring_times, ring_time_axis, ring_columns = runs["ring"]
    out, misses = {}, []

    def group(name, measure_group):
        try:
            measure_group()
        except (BenchError, measure.MeasureError) as error:
            misses.append(f"{name}: {error}")

    # pulse with BPSK low
    def pulse():
        burst_time, burst = window(time, columns["load"], first + BURST_LEAD, first + BURST_SPAN)
        # cycles first, because it refuses a load that never moved, where a spectrum is noise
        cycles = measure.burst_cycles(burst_time, burst, idle=vdrv)
        fc, bandwidth = measure.spectrum_centroid(burst_time, burst)
        out[f"fc_{label}_mhz"] = fc / 1e6
        out[f"fc_{label}_err_ppm"] = abs(fc - centre) / centre * 1e6
        out[f"bw_{label}_mhz"] = bandwidth / 1e6
        out[f"vpp_{label}_mv"] = (burst.max() - burst.min()) * 1e3
        out[f"model_{label}_err_ppm"] = abs(pick["fc_hz"] - fc) / fc * 1e6
        out[f"cycles_{label}"] = cycles

    # pulse with BPSK high
    def bpsk():
        fc = out[f"fc_{label}_mhz"] * 1e6
        shift = measure.burst_shift((time, columns["load"], first), (time, columns["load"], second),
                                    BURST_SPAN)
        out[f"bpsk_{label}_err_pct"] = measure.bpsk_error_pct(shift, fc)

    # ring mode
    def ring():
        crossings = measure.crossings(ring_time_axis, ring_columns["ring_oe"], vdd / 2, "rise")
        if crossings.size == 0:
            raise BenchError("the return stage was never enabled")
        handover = float(crossings[0])
        ring_time, ring_wave = window(ring_time_axis, ring_columns["tap0p"], handover,
                                      ring_times["cal_off"])
        start = measure.ring_startup(ring_time, ring_wave, handover, vdd)
        out[f"ring_start_{label}_ns"] = start * 1e9

        # skip half a ring period after the first full-swing cycle
        settled = handover + start
        half_period = 0.5 * (ring_time[-1] - settled) / RING_PERIODS
        period = measure.ring_period(ring_time, ring_wave, settled + half_period)
        drift = measure.ring_drift(ring_time, ring_wave, settled + half_period)
        out[f"ring_drift_{label}_ppm"] = drift
        fc = out[f"fc_{label}_mhz"] * 1e6
        error = abs(RING_HOPS / period - fc) / fc * 1e6

        # Split of the ring error: the ring's stage delay against the launch wave's mean tap
        # interval (line timing), and the centroid against that interval (shaping).
        tap_delay = measure.tap_interval((time, columns["tap1p"], columns["tap1n"]),
                                         (time, columns["tap16p"], columns["tap16n"]),
                                         first, TAP_HOPS, vdd / 2)
        out[f"line_{label}_ppm"] = (period / (2 * RING_HOPS) / tap_delay - 1) * 1e6
        out[f"shaping_{label}_ppm"] = (2 * tap_delay * fc - 1) * 1e6

        # A ring that has not settled, or whose rails sit away from those of pulse mode, is not
        # the state the pulse is fired from, so its error is refused.
        if abs(drift) > SETTLED_DRIFT_PPM:
            raise BenchError(f"the ring still drifts {drift:.0f} ppm a period, so its error of "
                             f"{error:.0f} ppm against the pulse is refused")
        for rail in ("vbn", "vbp"):
            if f"{rail}_ring_{label}_mv" not in out:
                raise BenchError(f"{rail} was not measured, so the ring error is refused")
            moved = abs(out[f"{rail}_ring_{label}_mv"] - out[f"{rail}_pulse_{label}_mv"]) * 1e3
            if moved > RAIL_BUDGET_UV:
                raise BenchError(f"{rail.upper()} sits {moved:.0f} uV from its pulse-mode level in "
                                 f"ring mode, so the ring error of {error:.0f} ppm is refused")
        out[f"ring_{label}_err_ppm"] = error

    # Rails over the second half of ring mode and just ahead of the first pulse, and the plate
    # of bit 3 of T8 on its P side, off at most codes, in both runs
    def rails():
        end = ring_time_axis[-1] - EDGE
        start = 0.5 * (ring_times["oe_latest"] + end)
        for rail in ("vbn", "vbp", "plate"):
            ring_level = measure.mean_level(ring_time_axis, ring_columns[rail], start, end)
            pulse_level = measure.mean_level(time, columns[rail], first - RAIL_WINDOW, first)
            out[f"{rail}_ring_{label}_mv"] = ring_level * 1e3
            out[f"{rail}_pulse_{label}_mv"] = pulse_level * 1e3

    # energy of the BPSK-low pulse over its whole PRF period
    def energy():
        supplies = [(-columns["i_vdd"], vdd), (-columns["i_vdrv"], vdrv)]
        out[f"energy_{label}_pj"] = measure.energy_per_pulse(
            time, supplies, first - ENERGY_LEAD, second - ENERGY_LEAD,
            (first + ENERGY_IDLE, second - ENERGY_LEAD))

    group("pulse", pulse)
    group("rails", rails)
    if f"fc_{label}_mhz" in out:
        group("bpsk", bpsk)
        group("ring", ring)
    group("energy", energy)
    return out, misses


# ------------------------------------------------------------------ main

def channel(env, label, centre, ch, chain, fit):
    """Every figure of one channel, as printed lines, and the reason it stopped short if it did."""
    lines = []
    try:
        params_path = env["dir"] / f"model_{label}.txt"
        write_params(loaded(chain(ch), fit), params_path)
        pick = search(params_path, centre, env["dir"] / f"search_{label}")
        lines += [f"range_{label} = {int(pick['range'])}", f"code_{label} = {int(pick['code'])}",
                  f"status_{label} = {int(pick['status'])}"]
        runs = fire(env, label, ch, pick, 0.5 / pick["fc_hz"])
        values, misses = figures(env, label, centre, pick, runs)
        lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    except measure.MeasureError as error:
        misses = [str(error)]
    except BenchError as error:
        return lines, [], f"{label}: {error}"
    # The chip fires at the code it ended on, so the figures stand; the STATUS rows catch a
    # search that did not end good.
    return lines, [f"{label}: {miss}" for miss in misses], None


def chosen_channels():
    """The channels to run: RETAP_CHANNELS names them, else the two that the locked rows hold."""
    names = os.environ.get("RETAP_CHANNELS", "").split()
    known = [entry[0] for entry in CHANNELS]
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BenchError(f"RETAP_CHANNELS names {' '.join(unknown)}; the channels are {' '.join(known)}")
    if names:
        return [entry for entry in CHANNELS if entry[0] in names]
    return [entry for entry in CHANNELS if entry[0] != STRETCH]


def main():
    env = corner()

    # Channels run one after the other. signoff runs the five corners side by side, and a
    # whole-circuit ngspice run holds about 1.5 GB, so three at a corner filled the machine.
    # The 4.65 GHz stretch channel gates nothing and is left to `make stretch`, which names it
    # in RETAP_CHANNELS at every corner.
    chains = {}

    def chain(ch):
        if ch not in chains:
            chains[ch] = characterise(env, ch)
        return chains[ch]

    # The loading of the line in place is fitted once a corner, because an added node
    # capacitance does not depend on the channel's current.
    try:
        fit = loading(env, chain(LOADING_CHANNEL))
    except (BenchError, measure.MeasureError) as error:
        print(f"cal: loading: {error}", file=sys.stderr)
        return 1
    print(f"loading_code0 = {fit['code0']:.6f}\nloading_scale = {fit['scale']:.6f}\n"
          f"loading_added = {fit['added']:.6f}\nloading_drift_ppm = {fit['drift']:.6g}")
    results = [channel(env, *entry, chain, fit) for entry in chosen_channels()]

    # A figure that could not be measured is left out, so its row fails as not measured; a
    # simulation that failed fails the bench.
    failures = []
    for lines, misses, failure in results:
        print("\n".join(lines))
        for miss in misses:
            print(f"cal: not measured, {miss}", file=sys.stderr)
        if failure:
            failures.append(failure)
    if failures:
        print("cal: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
