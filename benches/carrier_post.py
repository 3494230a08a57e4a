# ==============================================================================
# carrier_post.py  Prints the carrier testbench figures
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from ccf_pa import carrier  # noqa: E402

folder = os.environ.get("SIGNOFF_DIR", ".")
for name, value in carrier.main(folder).items():
    print(f"{name} = {value:.6g}")
