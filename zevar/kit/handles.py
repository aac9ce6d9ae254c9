# ---------------------------------------------------------------------------
#  handles.py              process parameters and their ngspice alter lines
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from zevar.kit import DEVICE_INSTANCE, KitError


# ===========================================================================
#  Registry
# ===========================================================================

@dataclass(frozen=True)
class Handle:
    parameter: str     # process parameter of Drennan §5.2
    handle: str        # ngspice name of the instance or model parameter
    where: str         # "instance" (alter) or "model" (altermod of its copy)
    unit: str          # unit of the parameter and of its standard deviation
    base: str          # base geometry scaling of its variance
    step: float        # one standard step
    relative: bool     # step is a share of the nominal value


HANDLES = (
    Handle("Vfb",  "delvto", "instance", "V",      "1/(WL)", 0.005, False),
    Handle("tox",  "toxe",   "model",    "m",      "1/(WL)", 0.01,  True),
    Handle("Nsub", "k1",     "model",    "V^0.5",  "1/(WL)", 0.01,  True),
    Handle("mu0",  "mulu0",  "instance", "1",      "1/(WL)", 0.01,  False),
    Handle("dL",   "lint",   "model",    "m",      "1/W",    1e-9,  False),
    Handle("dW",   "wint",   "model",    "m",      "1/L",    1e-9,  False),
    Handle("Vtl",  "dvt1",   "model",    "1",      "1/(WL)", 0.01,  True),
    Handle("rsh",  "rdsw",   "model",    "ohm um", "1/W",    0.01,  True),
    Handle("voff", "voff",   "model",    "V",      "1/(WL)", 0.005, False),
)

# alter and altermod handles
INSTANCE_HANDLES = tuple(handle.handle for handle in HANDLES if handle.where == "instance")
MODEL_HANDLES    = tuple(handle.handle for handle in HANDLES if handle.where == "model")

# kit draw to its handle
DRAW_HANDLE = {
    "delvto": "delvto",
    "vth0":   "delvto",
    "toxe":   "toxe",
    "voff":   "voff",
}


def handle_by_name(name):
    for handle in HANDLES:
        if handle.handle == name or handle.parameter == name:
            return handle
    raise KitError(f"no handle {name}")


# ===========================================================================
#  ngspice lines
# ===========================================================================

def device_path(instance, device):
    # e.g. m.xdut0.x18.msky130_fd_pr__nfet_01v8 for instance xdut0.x18
    return f"m.{instance}.{DEVICE_INSTANCE[device]}"


def value_vector(path, parameter, model=None):
    # instance or model-copy vector
    if model is None:
        return f"@{path}[{parameter}]"
    return f"@{model}[{parameter}]"


def alter_line(path, handle, expression, model=None):
    # An altermod line carries one parameter, because ngspice 45 sets only
    # the first of two. Without a model name the instance path reaches its
    # own model copy.
    if handle_by_name(handle).where == "instance":
        return f"alter @{path}[{handle}] = {expression}"
    return f"altermod {model or path} {handle} = {expression}"
