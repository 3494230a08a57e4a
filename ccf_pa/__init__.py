# ==============================================================================
# __init__.py  Measurements for the ccf_pa benches
# ==============================================================================

from ccf_pa.traces import TraceError, read_values, read_wrdata

__all__ = ["TraceError", "read_values", "read_wrdata"]
