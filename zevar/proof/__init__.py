# ---------------------------------------------------------------------------
#  __init__.py             proof stage: Monte Carlo, verdicts and report
# ---------------------------------------------------------------------------

# The Liberty writer reads the verdicts file through zevar.proof.verdicts, so
# this file imports no module of the stage.


class ProofError(RuntimeError):
    pass
