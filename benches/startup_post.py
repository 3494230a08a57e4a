#!/usr/bin/env python3
# ==============================================================================
# startup_post.py  Figures of the startup bench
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    step = read_traces(folder / "startup.dat",
                       ["v(en)", "i(vipa)", "i(vdd)", "v(rfout)", "v(xdut.vg)", "v(xdut.vbd)", CORE])
    ramp_1us = read_traces(folder / "powerup_1us.dat", ["v(vdd)", "v(vpas)", "i(vipa)", CORE])
    ramp_100us = read_traces(folder / "powerup_100us.dat", ["v(vdd)", "v(vpas)", "i(vipa)", CORE])

    # enable step
    t = step["time"]
    idle = step["i(vipa)"]
    edge = crossing_time(t, step["v(en)"], 0.5 * step["v(en)"][-1])
    on_ns = on_time_ns(t, idle, edge, step[CORE], name="i(vipa)")

    # sleep before the edge
    supply = step["i(vipa)"] - step["i(vdd)"]
    sleep = window_mean(t, supply, 0.1 * edge, 0.9 * edge)

    figures = {
        "on_ns": on_ns,
        "idle_ma": final_value(t, idle) * 1e3,
        "sleep_ua": sleep * 1e6,
        "rfout_idle_dbm": rms_dbm(t, step["v(rfout)"], name="v(rfout)"),
        "vg_v": step["v(xdut.vg)"][-1],
        "vbd_v": step["v(xdut.vbd)"][-1],
        "core_mv": final_value(t, step[CORE]) * 1e3,
        "powerup_1us_ns": ramp_settling_ns(ramp_1us),
        "powerup_100us_ns": ramp_settling_ns(ramp_100us),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except StartupError as error:
        sys.exit(f"startup_post: {error}")
