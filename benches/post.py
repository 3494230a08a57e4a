# ==============================================================================
# post.py  Prints the figures of one testbench run
# ==============================================================================

import importlib
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

BENCHES = ("carrier", "network", "stability")

if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
    sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")

measurement = importlib.import_module(f"ccf_pa.{sys.argv[1]}")
folder = os.environ.get("SIGNOFF_DIR", ".")
for name, value in measurement.main(folder).items():
    print(f"{name} = {value:.6g}")
