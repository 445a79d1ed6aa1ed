"""Cycle model of the ORAMP pump, its output, comparator and speed controller.

The pump's nodes n1, n2, n3, nb and VOUT are advanced once per half cycle of
CLK. A plate edge steps a node by a VDD, with a = C/(C + Cs). A transfer is
charge sharing through the switch resistance Rsw, which settles as
exp(-t/(Rsw Ceq)) within the half cycle, and conducts forward only. The output
device is a drop Vd in series with Rd. At every firing each transfer switch
returns a charge Qr at the plate edge that turns it off.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

# speed controller thresholds, as the parameter defaults of rtl/oramp_speed.sv
WINDOW_CYCLES = 64
SLOW_MAX_FIRINGS = 4
FAST_RUN = 3
PHASES = 8

# the comparator strobes this long after the CLK fall
STROBE_DELAY = 5e-9


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class PumpParameters:
    vdd: float
    flying: tuple  # C of stages 1 to 3, F
    ratio: tuple  # a = C/(C + Cs) of n1 to n3
    boost: float  # series boost capacitance on nb, F
    boost_ratio: float
    switch: tuple  # Rsw of MS1 to MS3, ohm
    drop: float  # Vd of the output device, V
    returned: float  # charge each switch returns per firing, C
    period: float = 50e-9
    edge: float = 1e-9  # part of each half cycle taken by the plate edge, with no transfer

    def check(self):
        if self.vdd <= 0 or self.period <= 0 or not 0 <= self.edge < self.period / 2:
            raise ModelError("supply, period and edge must be positive, the edge shorter than half a period")
        if len(self.flying) != 3 or len(self.ratio) != 3 or len(self.switch) != 3:
            raise ModelError("the pump has three stages: three capacitances, ratios and switches")
        if min(self.flying) <= 0 or self.boost <= 0:
            raise ModelError("every capacitance must be positive")
        if not all(0 < a <= 1 for a in (*self.ratio, self.boost_ratio)):
            raise ModelError("a step ratio C/(C + Cs) lies in (0, 1]")
        if min(self.switch) < 0:
            raise ModelError("a switch resistance is negative")
        return self

    @property
    def totals(self):
        """C + Cs of n1 to n3."""
        return tuple(c / a for c, a in zip(self.flying, self.ratio))


@dataclass(frozen=True)
class LoopParameters:
    cout: float
    divider: float  # divider resistance from VOUT to VSS, ohm
    tap: float  # FB / VOUT
    vref: float
    offset: float = 0.0  # FB trip less VREF
    noise: float = 0.0  # input-referred sigma at FB
    seed: int = 1


def transfer(high, low, c_high, c_low, resistance, time, drop=0.0):
    """Charge moved from node high to node low through resistance in time, forward only.

    c_low of None is an ideal source. Returns the charge.
    """
    difference = high - low - drop
    if difference <= 0:
        return 0.0
    ceq = c_high if c_low is None else c_high * c_low / (c_high + c_low)
    if resistance == 0:
        return ceq * difference
    return ceq * difference * -math.expm1(-time / (resistance * ceq))


class Pump:
    """State of the pump nodes and the output."""

    def __init__(self, parameters, vout, cout, nodes=None):
        self.parameters = parameters.check()
        vdd = parameters.vdd
        self.v1, self.v2, self.v3, self.vb = nodes if nodes is not None else (vdd, 2 * vdd, 2 * vdd, 3 * vdd)
        self.vout = vout
        self.cout = cout  # None holds VOUT
        self.delivered = 0.0

    def half(self, firing, load):
        """Advance half a clock period. load(vout) is the current drawn from VOUT. Returns the mean VOUT."""
        p = self.parameters
        vdd, (a1, a2, a3), ab = p.vdd, p.ratio, p.boost_ratio
        c1, c2, c3 = p.totals
        cb = p.boost / ab
        time = p.period / 2 - p.edge
        start = self.vout

        # P1 rises, P2 falls; MS1 and MS3 pass Qr back before MN turns them off
        if firing:
            self.v1 += a1 * vdd - p.returned / c1
            self.v2 += -a2 * vdd + p.returned / c2
            self.v3 += a3 * vdd - p.returned / c3
            self.vb -= ab * vdd

        # transfers within the half
        arrived = 0.0
        if firing:
            q = transfer(self.v1, self.v2, c1, c2, p.switch[1], time)
            self.v1 -= q / c1
            self.v2 += q / c2
            q = transfer(self.v3, self.vb, c3, cb, 0.0, time, p.drop)
            self.v3 -= q / c3
            self.vb += q / cb
        else:
            q = transfer(vdd, self.v1, c1, None, p.switch[0], time)
            self.v1 += q / c1
            q = transfer(self.v2, self.v3, c2, c3, p.switch[2], time)
            self.v2 -= q / c2
            self.v3 += q / c3
        q = transfer(self.v3, self.vout, c3, self.cout, 0.0, time, p.drop)
        self.v3 -= q / c3
        self.delivered += q
        if self.cout is not None:
            self.vout += q / self.cout
            arrived = q / self.cout * time / (p.period / 2)

        # load over the whole half period
        drawn = load(self.vout) * p.period / 2
        self.delivered -= drawn if self.cout is None else 0.0
        if self.cout is not None:
            self.vout -= drawn / self.cout

        # P2 rises before P1 falls, and MS2 passes Qr back
        if firing:
            self.v1 += -a1 * vdd + p.returned / c1
            self.v2 += a2 * vdd - p.returned / c2
            self.v3 -= a3 * vdd
            self.vb += ab * vdd

        if self.cout is None:
            return self.vout
        return start + arrived - drawn / self.cout / 2


def resistive(resistance, current=0.0):
    """Load that draws vout / resistance plus a fixed current."""
    if resistance is None:
        return lambda vout: current
    return lambda vout: vout / resistance + current


def every_cycle(parameters, load, cout, cycles=400, average=100, vout=None):
    """Mean VOUT with the pump firing every cycle, over the last average cycles."""
    if not 0 < average <= cycles:
        raise ModelError("the averaged cycles must be a part of the run")
    pump = Pump(parameters, parameters.vdd * 3 if vout is None else vout, cout)
    means = []
    for _ in range(cycles):
        means.append(pump.half(False, load))
        means.append(pump.half(True, load))
    return float(np.mean(means[-2 * average:]))


def capacity(parameters, vout, cycles=300, average=100):
    """Current that the pump delivers into VOUT held at vout, firing every cycle."""
    pump = Pump(parameters, vout, None)
    for cycle in range(cycles):
        if cycle == cycles - average:
            pump.delivered = 0.0
        pump.half(False, lambda v: 0.0)
        pump.half(True, lambda v: 0.0)
    return pump.delivered / (average * parameters.period)


def fit_returned(parameters, cout, loads, targets):
    """Returned charge that brings the every-cycle outputs at the given loads nearest to targets.

    The outputs fall linearly with the returned charge, so the least-squares charge is exact.
    Returns the fitted parameters and the model's miss at each load (model less target).
    """
    if len(loads) != len(targets) or not loads:
        raise ModelError("the fit needs one target output for each load")

    def outputs(returned):
        trial = replace(parameters, returned=returned)
        return np.array([every_cycle(trial, load, cout) for load in loads])

    base = outputs(0.0)
    slope = (outputs(1e-12) - base) / 1e-12
    if not np.all(slope < 0):
        raise ModelError("a returned charge does not lower the output at every load")
    gap = np.array(targets) - base
    returned = float(np.dot(slope, gap) / np.dot(slope, slope))
    fitted = replace(parameters, returned=returned)
    return fitted, outputs(returned) - np.array(targets)


class SpeedController:
    """The rules of rtl/oramp_speed.sv, one call per CLK edge."""

    def __init__(self, window_cycles=WINDOW_CYCLES, slow_max_firings=SLOW_MAX_FIRINGS, fast_run=FAST_RUN):
        self.window_cycles = window_cycles
        self.slow_max_firings = slow_max_firings
        self.fast_run = fast_run
        self.disable()

    def disable(self):
        """EN low: everything cleared at once."""
        self.released = 0
        self.fired = False
        self.phase = 0
        self.window = 0
        self.firings = 0
        self.streak = 0
        self.auto_fast = True
        self.mode = True
        self.allow = False

    @property
    def running(self):
        return self.released >= 2

    def rise(self, fire):
        """CLK rise: sample FIRE AND ALLOW. Returns whether the pump fires."""
        self.fired = bool(fire and self.allow) if self.running else False
        return self.fired

    def fall(self, slow, auto):
        """CLK fall: the reset release, then ALLOW and MODE for the next cycle."""
        if not self.running:
            self.released += 1
            return

        phase = (self.phase + 1) % PHASES
        window = firings = streak = 0
        auto_fast = True
        counted = self.firings + 1 if self.fired and self.firings <= self.slow_max_firings else self.firings

        if auto and self.auto_fast:
            if self.window == self.window_cycles - 1:
                auto_fast = counted > self.slow_max_firings
            else:
                window, firings = self.window + 1, counted
        elif auto:
            auto_fast, streak = False, self.streak
            if self.allow and self.fired:
                if self.streak == self.fast_run - 1:
                    auto_fast = True
                else:
                    streak = self.streak + 1
            elif self.allow:
                streak = 0
            if auto_fast:
                streak = 0

        mode = auto_fast if auto else not slow
        self.phase, self.window, self.firings, self.streak = phase, window, firings, streak
        self.auto_fast, self.mode = auto_fast, mode
        self.allow = mode or phase == 0


@dataclass
class Record:
    time: np.ndarray  # start of each half cycle
    vout: np.ndarray  # VOUT at the start of each half
    mean: np.ndarray  # mean VOUT over each half
    firing: np.ndarray  # P1 raised in that half
    mode: np.ndarray  # MODE during that half
    fire: np.ndarray  # comparator output during that half


def regulate(pump_parameters, loop, load, halves, enable_at=0.2125e-6, slow=lambda t: False, auto=lambda t: False,
             vout=4.5, nodes=None, thresholds=None):
    """The macro from t = 0 (CLK rising), half cycle by half cycle. load(t) returns a load function.

    thresholds, when given, replace the controller's WINDOW_CYCLES, SLOW_MAX_FIRINGS and FAST_RUN.
    """
    p = pump_parameters
    pump = Pump(p, vout, loop.cout, nodes)
    controller = SpeedController(*(thresholds or ()))
    rng = np.random.default_rng(loop.seed)
    half_period = p.period / 2
    fire = False

    columns = {name: [] for name in ("time", "vout", "mean", "firing", "mode", "fire")}
    for k in range(halves):
        start = k * half_period
        enabled = start >= enable_at
        if not enabled:
            controller.disable()
        high = k % 2 == 0
        firing = False
        if high:
            firing = controller.rise(fire) and enabled
        else:
            controller.fall(slow(start), auto(start))
            drain = load(start)(pump.vout) + pump.vout / loop.divider
            seen = loop.tap * (pump.vout - drain * STROBE_DELAY / loop.cout) + rng.normal(0.0, loop.noise)
            fire = seen < loop.vref + loop.offset

        columns["time"].append(start)
        columns["vout"].append(pump.vout)
        columns["firing"].append(firing)
        columns["mode"].append(controller.mode)
        columns["fire"].append(fire)

        def drawn(v, base=load(start)):
            return base(v) + v / loop.divider

        columns["mean"].append(pump.half(firing, drawn))
    return Record(**{name: np.array(values) for name, values in columns.items()})


def window_mean(record, skip, period):
    """Mean VOUT from the first firing after skip to the last firing, as the regulation benches take it."""
    starts = record.time[record.firing & (record.time >= skip)]
    if starts.size < 2:
        raise ModelError(f"{starts.size} firings after {skip * 1e6:g} us, at least two are needed")
    inside = (record.time >= starts[0]) & (record.time < starts[-1])
    return float(np.mean(record.mean[inside]))


def firing_density(record, skip, period):
    """Firings per clock cycle from the first firing after skip to the last, last one excluded."""
    starts = record.time[record.firing & (record.time >= skip)]
    if starts.size < 2:
        raise ModelError(f"{starts.size} firings after {skip * 1e6:g} us, at least two are needed")
    return (starts.size - 1) / round((starts[-1] - starts[0]) / period)
