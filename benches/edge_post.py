#!/usr/bin/env python3
# ==============================================================================
# edge_post.py  Prints the figures of the enable or disable edge bench
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from ccf_pa import edges  # noqa: E402
from ccf_pa.startup import StartupError  # noqa: E402
from ccf_pa.traces import TraceError  # noqa: E402

EDGES = {"enable": edges.enable, "disable": edges.disable}

if len(sys.argv) != 2 or sys.argv[1] not in EDGES:
    sys.exit(f"usage: edge_post.py {{{','.join(EDGES)}}}")

folder = os.environ.get("SIGNOFF_DIR", ".")
try:
    figures = EDGES[sys.argv[1]](folder)
except (TraceError, StartupError) as error:
    sys.exit(f"edge_post: {error}")
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
