# ---------------------------------------------------------------------------
#  __init__.py             Liberty stage: reader, writer and digests
# ---------------------------------------------------------------------------

from zevar.liberty.reader import (LOAD_VARIABLE, SLEW_VARIABLE, Library, LibertyError, Table,
                                  read, sigma_group)
