# ---------------------------------------------------------------------------
#  __init__.py             device stage: names shared by its modules
# ---------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STAGE = "devices"
GENERATOR = "zevar devices"
RESPONSES = ("lnid", "gmid")


class DeviceError(RuntimeError):
    pass


def short_name(device):
    return device.replace("sky130_fd_pr__", "")
