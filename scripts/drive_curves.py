# ==============================================================================
# drive_curves.py  Output, gain, PAE and AM-PM against drive
# ==============================================================================

import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ccf_pa import model  # noqa: E402
from ccf_pa.traces import read_values  # noqa: E402


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main(run, png):
    sweep = model.read_sweep(os.path.join(run, "sweep.csv"))
    small = read_values(os.path.join(run, "model_ac.txt"))
    pin = sweep["pin_dbm"]
    fitted = model.fit(pin, sweep["pout_dbm"], sweep["phase_deg"],
                       complex(small["gain_small_re"], small["gain_small_im"]))
    fine = np.linspace(pin[0], pin[-1], 400)
    pout_model, phase_model = fitted.gain_curve(fine)
    op1db = model.op1db_dbm(pin, sweep["pout_dbm"])

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    left.plot(pin, sweep["pout_dbm"], "o", markersize=3, color="C0", label="Pout, transistors")
    left.plot(fine, pout_model, "-", color="C0", linewidth=1, label="Pout, model")
    left.plot(pin, sweep["pout_dbm"] - pin, "s", markersize=3, color="C1", label="gain, transistors")
    left.plot(fine, pout_model - fine, "-", color="C1", linewidth=1, label="gain, model")
    left.plot(pin, sweep["pae_pct"], "^", markersize=3, color="C2", label="PAE (%), transistors")
    left.axhline(op1db, color="grey", linewidth=0.6, linestyle=":")
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("dBm, dB, %")
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=7)

    right.plot(pin, sweep["phase_deg"] - sweep["phase_deg"][0], "o", markersize=3,
               label="transistors")
    right.plot(fine, phase_model - sweep["phase_deg"][0], "-", linewidth=1, label="model")
    right.set_xlabel("available input power (dBm)")
    right.set_ylabel("AM-PM (degrees, from the lowest drive)")
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)

    figure.suptitle(f"2.4 GHz, tt: model bench sweep, extracted power stage and driver, "
                    f"rest schematic (commit {commit()}); 1 dB below the gain at -20 dBm: "
                    f"{op1db:.2f} dBm, dotted",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: drive_curves.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
