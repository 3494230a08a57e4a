# ==============================================================================
# post.py  Prints the figures of one testbench run
# ==============================================================================

import importlib
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# testbench, and the module and function of ccf_pa that measure it
BENCHES = {
    "carrier":      ("carrier", "main"),
    "network":      ("network", "main"),
    "stability":    ("stability", "main"),
    "enable_edge":  ("edges", "enable"),
    "disable_edge": ("edges", "disable"),
}

if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
    sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")

module, function = BENCHES[sys.argv[1]]
measure = getattr(importlib.import_module(f"ccf_pa.{module}"), function)
folder = os.environ.get("SIGNOFF_DIR", ".")
for name, value in measure(folder).items():
    print(f"{name} = {value:.6g}")
