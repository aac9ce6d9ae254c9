# ---------------------------------------------------------------------------
#  __init__.py             cells package, with its benches registered
# ---------------------------------------------------------------------------

# Each bench registers itself when its module is loaded.
from zevar.cells import (capacitance, clock_to_q, constraint, leakage,  # noqa: F401
                         power, pulse_width)
