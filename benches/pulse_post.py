# ==============================================================================
# pulse_post.py  burst figures of the combiner and driver bench
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from retap import measure  # noqa: E402

# ------------------------------------------------------------------ bench timing
STAGE_DELAY = 123.5e-12
LAUNCH = 1e-9
RESET = LAUNCH + 4e-9
STOP = 8.5e-9
QUIET = (9.0e-9, 9.9e-9)
PERIOD = 60e-9

COLUMNS = (["load"] + ["tap%dp" % k for k in range(1, 17)] + ["pulse%d" % j for j in range(1, 9)]
           + ["i_vdd", "i_vdrv", "vbd", "gate4"])


def first(times, what):
    if times.size == 0:
        raise measure.MeasureError("%s never crosses mid-supply" % what)
    return times[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdrv = float(os.environ["SIGNOFF_VDRV"])
    time, wave = measure.read_wrdata(folder / "pulse.txt", COLUMNS)
    load = wave["load"]

    # spectrum of the launch burst
    burst = (time >= LAUNCH - 0.5e-9) & (time <= RESET - 0.1e-9)
    centre, band = measure.spectrum_centroid(time[burst], load[burst])
    offset = (centre * 2 * STAGE_DELAY - 1) * 1e6

    # swing and cycles over both waves, so that a pulse on the reset wave counts too
    idle = float(np.interp(LAUNCH - 0.2e-9, time, load))
    cycles = measure.burst_cycles(time, load, idle=idle)
    swing = load.max() - load.min()

    # tap-to-pulse delays
    # PULSEj starts when the P side of tap 2j-1 falls and ends when that of tap 2j rises.
    level = vdd / 2
    starts = []
    stops = []
    for j in range(1, 9):
        start = first(measure.crossings(time, wave["tap%dp" % (2 * j - 1)], level, "fall"), "TAP%dP" % (2 * j - 1))
        stop = first(measure.crossings(time, wave["tap%dp" % (2 * j)], level, "rise"), "TAP%dP" % (2 * j))
        rise = first(measure.crossings(time, wave["pulse%d" % j], level, "rise"), "PULSE%d" % j)
        fall = first(measure.crossings(time, wave["pulse%d" % j], level, "fall"), "PULSE%d" % j)
        starts.append(rise - start)
        stops.append(fall - stop)
    skew = measure.worst_spread([starts, stops])
    width = STAGE_DELAY + np.mean(stops) - np.mean(starts)
    gate = (first(measure.crossings(time, wave["gate4"], vdrv / 2, "fall"), "the switch gate of leg 4")
            - first(measure.crossings(time, wave["gate4"], vdrv / 2, "rise"), "the switch gate of leg 4"))

    # energy of one pulse from each supply
    combiner = measure.energy_per_pulse(time, [(-wave["i_vdd"], vdd)], LAUNCH - 0.5e-9, STOP, QUIET, PERIOD)
    driver = measure.energy_per_pulse(time, [(-wave["i_vdrv"], vdrv)], LAUNCH - 0.5e-9, STOP, QUIET, PERIOD)

    print("fc_mhz = %.3f" % (centre / 1e6))
    print("bw_mhz = %.2f" % (band / 1e6))
    print("vpp_mv = %.2f" % (swing * 1e3))
    print("cycles = %d" % cycles)
    print("offset_ppm = %.0f" % offset)
    print("skew_ps = %.4f" % (skew * 1e12))
    print("width_ps = %.2f" % (width * 1e12))
    print("gate_width_ps = %.2f" % (gate * 1e12))
    print("energy_combiner_pj = %.3f" % combiner)
    print("energy_driver_pj = %.3f" % driver)
    print("vbd_mv = %.1f" % (np.mean(wave["vbd"][time <= LAUNCH]) * 1e3))


if __name__ == "__main__":
    try:
        main()
    except KeyError as error:
        print("pulse_post: %s is missing from the environment or the wrdata columns" % error, file=sys.stderr)
        sys.exit(1)
    except (measure.MeasureError, ValueError) as error:
        print("pulse_post: %s" % error, file=sys.stderr)
        sys.exit(1)
