# ---------------------------------------------------------------------------
#  bench.py                clock-to-Q transient deck and its measures
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from zevar import ngspice

TEMPLATE = Path(__file__).resolve().parents[2] / "spice" / "clock_to_q.sp"

# Share of the swing between the slew thresholds (20 % to 80 %).
SLEW_SHARE = 0.6

# Data edges are fast and fixed, so that clock-to-Q sees only the clock slew.
DATA_SLEW_NS = 0.05

SUPPLY_PINS = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Timing:
    slew_ns: float
    settle_ns: float
    max_step_ns: float = None    # None keeps the step that follows the ramp

    @property
    def ramp(self):
        return self.slew_ns / SLEW_SHARE

    @property
    def period(self):
        return 2.0 * (self.ramp + self.settle_ns)

    def clock_rise(self, k):
        # start of the k-th rising clock ramp, k from 1
        return 0.1 + (k - 1) * self.period

    @property
    def stop(self):
        return self.clock_rise(3) + self.ramp + self.settle_ns

    def clock_half(self, k):
        # 50 % crossing of the k-th rising clock ramp
        return self.clock_rise(k) + self.ramp / 2.0

    @property
    def max_step(self):
        if self.max_step_ns is not None:
            return self.max_step_ns
        return min(self.ramp / 20.0, self.stop / 400.0)


def settle_for(output_slew_ns):
    # Time after a clock edge for Q to finish, in output slews.
    return 0.4 + 2.5 * output_slew_ns / SLEW_SHARE


def _pwl(points):
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def clock_pwl(timing, vdd):
    points = [(0.0, 0.0)]
    for k in (1, 2, 3):
        rise = timing.clock_rise(k)
        fall = rise + timing.period / 2.0
        points += [(rise, 0.0), (rise + timing.ramp, vdd),
                   (fall, vdd), (fall + timing.ramp, 0.0)]
    return _pwl(points)


def data_pwl(timing, vdd):
    # D rises in the low phase after the first edge and falls after the second.
    ramp = DATA_SLEW_NS / SLEW_SHARE
    up = timing.clock_rise(1) + timing.period / 2.0 + timing.ramp + timing.settle_ns / 2.0
    down = up + timing.period
    return _pwl([(0.0, 0.0), (up, 0.0), (up + ramp, vdd),
                 (down, vdd), (down + ramp, 0.0)])


# ===========================================================================
#  Deck
# ===========================================================================

def instance_line(kit, cell, pins, copy):
    nodes = []
    for port in kit.cell_ports(cell):
        if port == pins["clock"]:
            nodes.append("clk")
        elif port == pins["data"]:
            nodes.append("d")
        elif port == pins["output"]:
            nodes.append(f"q{copy}")
        elif port in SUPPLY_PINS:
            nodes.append(SUPPLY_PINS[port])
        else:
            raise BenchError(f"{cell} port {port} has no connection in the clock-to-Q bench")
    return f"xdut{copy:<4d} {' '.join(nodes)}  {cell}"


def measure_lines(step, copy, timing, vdd):
    q = f"v(q{copy})"
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    second = timing.clock_rise(2) - 0.001
    third = timing.clock_rise(3) - 0.001
    tag = f"s{step}c{copy}"
    return [
        f"meas tran qa{tag} find {q} at={second:.6g}n",
        f"meas tran qb{tag} find {q} at={third:.6g}n",
        f"meas tran dr{tag} trig v(clk) val={half} rise=1 td={second:.6g}n "
        f"targ {q} val={half} rise=1 td={second:.6g}n",
        f"meas tran sr{tag} trig {q} val={low} rise=1 td={second:.6g}n "
        f"targ {q} val={high} rise=1 td={second:.6g}n",
        f"meas tran df{tag} trig v(clk) val={half} rise=1 td={third:.6g}n "
        f"targ {q} val={half} fall=1 td={third:.6g}n",
        f"meas tran sf{tag} trig {q} val={high} fall=1 td={third:.6g}n "
        f"targ {q} val={low} fall=1 td={third:.6g}n",
    ]


def grid_pwl(times_ns):
    # The grid source stays at 0 V and drives only a resistor, so it adds
    # breakpoints and nothing else.
    return " ".join(["0 0"] + [f"{t:.6f}n 0" for t in times_ns])


def grid_vector(times_ns):
    # same breakpoints, for an alter line
    return "[ 0 0 " + " ".join(f"{t:.6f}e-9 0" for t in times_ns) + " ]"


def deck(kit, cell, pins, temp_c, vdd, section, timing, loads_ff, steps,
         corner="", seed=None, grid_ns=None, trtol=None, keep_plots=True):
    # steps: control lines run before each transient; one entry a transient.
    # grid_ns gives the breakpoints of a quiet source vgrid, which pin time
    # points where they lie. A step may move them with grid_vector. With
    # keep_plots False only the measured nodes are saved and each plot is
    # dropped once measured, so that a deck of hundreds of steps stays small.
    if not steps:
        raise BenchError("a clock-to-Q deck needs at least one step")
    if grid_ns is not None and any(later <= earlier for earlier, later
                                   in zip([0.0] + list(grid_ns), grid_ns)):
        raise BenchError("the breakpoints of a clock-to-Q deck must rise from zero")
    instances = []
    for copy, load in enumerate(loads_ff):
        instances.append(instance_line(kit, cell, pins, copy))
        instances.append(f"cload{copy:<3d} q{copy}  0  {load:.6g}f")
    grid = ""
    if grid_ns is not None:
        grid = f"vgrid     grid   0   pwl({grid_pwl(grid_ns)})\nrgrid     grid   0   1k"
    control = []
    if not keep_plots:
        control.append("save v(clk) v(d) " + " ".join(f"v(q{copy})"
                                                      for copy in range(len(loads_ff))))
    for step, lines in enumerate(steps):
        control += list(lines)
        control.append(f"tran {timing.max_step / 4:.6g}n {timing.stop:.6g}n 0 "
                       f"{timing.max_step:.6g}n")
        for copy in range(len(loads_ff)):
            control += measure_lines(step, copy, timing, vdd)
        if not keep_plots:
            # Vectors made before the first transient live on in the const plot.
            control.append("destroy all")
    options = "" if trtol is None else f"trtol={trtol:g}"
    return TEMPLATE.read_text().format(
        cell=cell, corner=corner, slew_ns=f"{timing.slew_ns:.6g}", copies=len(loads_ff),
        seed_option="" if seed is None else f"seed={int(seed)}", options=options,
        kit_models=kit.models_lib, section=section, temp_c=temp_c,
        cell_subckt=kit.cell_subckt(cell).strip(), vdd=vdd,
        clock_pwl=clock_pwl(timing, vdd), data_pwl=data_pwl(timing, vdd), grid=grid,
        instances="\n".join(instances), control="\n".join(control))


# ===========================================================================
#  Reading
# ===========================================================================

def read(values, steps, copies, vdd):
    # Result [step][copy] -> quantity in ns; a copy that did not capture fails.
    result = []
    for step in range(steps):
        row = []
        for copy in range(copies):
            tag = f"s{step}c{copy}"
            before_rise = ngspice.one(values, f"qa{tag}")
            before_fall = ngspice.one(values, f"qb{tag}")
            if before_rise > 0.1 * vdd or before_fall < 0.9 * vdd:
                raise BenchError(f"copy {copy} of step {step} did not hold its state "
                                 f"(Q {before_rise:.3g} V and {before_fall:.3g} V before the edges)")
            row.append({
                "cell_rise":       ngspice.one(values, f"dr{tag}") * 1e9,
                "cell_fall":       ngspice.one(values, f"df{tag}") * 1e9,
                "rise_transition": ngspice.one(values, f"sr{tag}") * 1e9,
                "fall_transition": ngspice.one(values, f"sf{tag}") * 1e9,
            })
        result.append(row)
    return result


def simulate(folder, kit, cell, pins, temp_c, vdd, section, timing, loads_ff, steps,
             corner="", seed=None, name="clock_to_q", grid_ns=None, trtol=None,
             keep_plots=True):
    text = deck(kit, cell, pins, temp_c, vdd, section, timing, loads_ff, steps,
                corner=corner, seed=seed, grid_ns=grid_ns, trtol=trtol, keep_plots=keep_plots)
    values = ngspice.run(text, folder, name)
    return read(values, len(steps), len(loads_ff), vdd)
