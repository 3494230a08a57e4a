#!/usr/bin/env python3
# ==============================================================================
# startup_post.py  Figures of the startup and power-up benches
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ccf_pa.startup import (StartupError, crossing_time, final_value,  # noqa: E402
                            on_time_ns, read_traces, rms_dbm, window_mean)

CORE = "v(xdut.xbias.ns)"


def ramp_settling_ns(run):
    # The ramp ends when both supplies reach their final value. A current
    # settled before then prints 0.
    t = run["time"]
    ramp_end = max(crossing_time(t, run[name], run[name][-1]) for name in ("v(vdd)", "v(vpas)"))
    return max(0.0, on_time_ns(t, run["i(vipa)"], ramp_end, run[CORE]))


def enable_figures(folder):
    step = read_traces(folder / "startup.dat",
                       ["v(en)", "i(vipa)", "i(vdd)", "v(rfout)", "v(xdut.vg)", "v(xdut.vbd)", CORE])
    idle = read_traces(folder / "idle.dat", ["v(en)", "v(rfout)"])

    # enable step
    t = step["time"]
    edge = crossing_time(t, step["v(en)"], 0.5 * step["v(en)"][-1])
    on_ns = on_time_ns(t, step["i(vipa)"], edge, step[CORE], name="i(vipa)")

    # sleep before the edge
    supply = step["i(vipa)"] - step["i(vdd)"]
    sleep = window_mean(t, supply, 0.1 * edge, 0.9 * edge)

    return {
        "on_ns": on_ns,
        "idle_ma": final_value(t, step["i(vipa)"]) * 1e3,
        "sleep_ua": sleep * 1e6,
        "rfout_idle_dbm": rms_dbm(idle["time"], idle["v(rfout)"], name="v(rfout)"),
        "vg_v": step["v(xdut.vg)"][-1],
        "vbd_v": step["v(xdut.vbd)"][-1],
        "core_mv": final_value(t, step[CORE]) * 1e3,
    }


def powerup_figures(folder):
    names = ["v(vdd)", "v(vpas)", "i(vipa)", CORE]
    return {
        "powerup_1us_ns": ramp_settling_ns(read_traces(folder / "powerup_1us.dat", names)),
        "powerup_100us_ns": ramp_settling_ns(read_traces(folder / "powerup_100us.dat", names)),
    }


BENCHES = {"startup": enable_figures, "powerup": powerup_figures}


def main(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in BENCHES[bench](folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: startup_post.py {{{','.join(BENCHES)}}}")
    try:
        main(sys.argv[1])
    except StartupError as error:
        sys.exit(f"startup_post: {error}")
