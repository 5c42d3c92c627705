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
# The figures come from the second window, whose burst fires on VBD held through the idle time.
STAGE_DELAY = 123.5e-12
PERIOD = 60e-9
LAUNCH = PERIOD + 1e-9
RESET = LAUNCH + 5e-9
# launch, hold and the EN fall as benches/pulse.sp sets them
BENCH_LAUNCH = 1e-9 - 15e-12
BENCH_HOLD = 5e-9
FIRST_EN_OFF = BENCH_LAUNCH + BENCH_HOLD + 17 * STAGE_DELAY + 0.35e-9
EN_ON = LAUNCH - 1e-9
EN_OFF = PERIOD + FIRST_EN_OFF
START = EN_ON - 0.5e-9
STOP = 71.9e-9
QUIET = (40e-9, 55e-9)

COLUMNS = (["load"] + ["tap%dp" % k for k in range(1, 17)] + ["pulse%d" % j for j in range(1, 9)]
           + ["i_vdd", "i_vdrv", "vbd"] + ["gate%d" % j for j in range(1, 9)] + ["i_vbias", "en", "rfout", "drains"]
           + ["tail%d" % j for j in range(1, 9)])


def first(times, what, after=PERIOD):
    times = times[times >= after]
    if times.size == 0:
        raise measure.MeasureError("%s never crosses mid-supply in the second window" % what)
    return times[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdrv = float(os.environ["SIGNOFF_VDRV"])
    time, wave = measure.read_wrdata(folder / "pulse.txt", COLUMNS)
    if time[-1] < STOP:
        raise measure.MeasureError("the run stopped at %.4g s, before %.4g s" % (time[-1], STOP))
    load = wave["load"]

    # spectrum of the launch burst
    burst = (time >= LAUNCH - 0.5e-9) & (time <= RESET - 0.1e-9)
    centre, band = measure.spectrum_centroid(time[burst], load[burst])
    offset = (centre * 2 * STAGE_DELAY - 1) * 1e6

    # swing and cycles over both waves, so that a pulse on the reset wave counts too
    window = time >= PERIOD
    idle = float(np.interp(LAUNCH - 0.2e-9, time, load))
    cycles = measure.burst_cycles(time[window], load[window], idle=idle)
    swing = load[window].max() - load[window].min()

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

    # tap-to-switch-gate delays of the eight legs
    # A leg's current pulse is timed by the middle of its switch gate pulse, from the middle of
    # the tap pair that launches it. The shaper's lag on VBD moves the rising edge, and the edge
    # spread is printed too, though RFOUT's swing also moves the first leg's edge through the
    # switch's gate-drain charge.
    centres = []
    rises = []
    vbd = wave["vbd"]
    held = []
    for j in range(1, 9):
        start = first(measure.crossings(time, wave["tap%dp" % (2 * j - 1)], level, "fall"), "TAP%dP" % (2 * j - 1))
        stop = first(measure.crossings(time, wave["tap%dp" % (2 * j)], level, "rise"), "TAP%dP" % (2 * j))
        rise = first(measure.crossings(time, wave["gate%d" % j], vdrv / 2, "rise"), "the switch gate of leg %d" % j)
        fall = first(measure.crossings(time, wave["gate%d" % j], vdrv / 2, "fall"), "the switch gate of leg %d" % j)
        centres.append(0.5 * (rise + fall) - 0.5 * (start + stop))
        rises.append(rise - start)
        held.append(float(np.interp(rise - 20e-12, time, vbd)))
        if j == 4:
            gate = fall - rise
        last_gate = fall
    spread = max(centres) - min(centres)
    rise_spread = max(rises) - min(rises)

    # VBD held through the idle time, and its movement during the burst: at each leg's rising
    # edge, and at its largest, which includes the kick of each leg's own pulse
    first_tap = first(measure.crossings(time, wave["tap1p"], level, "fall"), "TAP1P")
    during = (time >= first_tap) & (time <= last_gate + 0.1e-9)
    vbd_move = vbd[during].max() - vbd[during].min()
    vbd_drift = max(held) - min(held)
    vbd_sampled = float(np.interp(FIRST_EN_OFF, time, vbd))
    vbd_launch = measure.mean_level(time, vbd, LAUNCH - 0.5e-9, LAUNCH)

    # highest pad voltage, which only the thick-oxide cascode stands
    rfout_max = wave["rfout"].max()

    # largest voltage from the switch drains to each leg's source, gate and bulk
    drains = wave["drains"]
    sw_vds = max(np.abs(drains - wave["tail%d" % j]).max() for j in range(1, 9))
    sw_vdg = max(np.abs(drains - wave["gate%d" % j]).max() for j in range(1, 9))
    sw_vdb = np.abs(drains).max()
    sw_vgs = max(np.abs(wave["gate%d" % j] - wave["tail%d" % j]).max() for j in range(1, 9))
    sw_drain = max(sw_vds, sw_vdg, sw_vdb)

    # bias cell supply current with EN high (after the branch has settled) and with EN low
    bias_on = measure.mean_level(time, -wave["i_vbias"], EN_OFF - 1e-9, EN_OFF)
    bias_off = measure.mean_level(time, -wave["i_vbias"], *QUIET)

    # energy of one pulse from each supply
    combiner = measure.energy_per_pulse(time, [(-wave["i_vdd"], vdd)], START, STOP, QUIET, PERIOD)
    driver = measure.energy_per_pulse(time, [(-wave["i_vdrv"], vdrv)], START, STOP, QUIET, PERIOD)
    bias = measure.energy_per_pulse(time, [(-wave["i_vbias"], vdd)], START, STOP, QUIET, PERIOD)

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
    print("energy_bias_pj = %.3f" % bias)
    print("bias_on_ua = %.2f" % (bias_on * 1e6))
    print("bias_off_ua = %.2f" % (bias_off * 1e6))
    print("vbd_sampled_mv = %.2f" % (vbd_sampled * 1e3))
    print("vbd_mv = %.2f" % (vbd_launch * 1e3))
    print("vbd_burst_uv = %.0f" % (vbd_move * 1e6))
    print("vbd_drift_uv = %.0f" % (vbd_drift * 1e6))
    print("rise_spread_ps = %.4f" % (rise_spread * 1e12))
    print("spread_ps = %.4f" % (spread * 1e12))
    print("rfout_max_mv = %.1f" % (rfout_max * 1e3))
    print("sw_vds_max_mv = %.1f" % (sw_vds * 1e3))
    print("sw_vdg_max_mv = %.1f" % (sw_vdg * 1e3))
    print("sw_vdb_max_mv = %.1f" % (sw_vdb * 1e3))
    print("sw_vgs_max_mv = %.1f" % (sw_vgs * 1e3))
    print("sw_drain_max_mv = %.1f" % (sw_drain * 1e3))


if __name__ == "__main__":
    try:
        main()
    except KeyError as error:
        print("pulse_post: %s is missing from the environment or the wrdata columns" % error, file=sys.stderr)
        sys.exit(1)
    except (measure.MeasureError, ValueError) as error:
        print("pulse_post: %s" % error, file=sys.stderr)
        sys.exit(1)
