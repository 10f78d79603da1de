import numpy as np
from scipy.integrate import solve_ivp

from .kits import CLOCK_EDGE, CLOCK_PERIOD, LOAD
from .tables import RangeError

# the differential state: one output, the source of M5 on its side, and the preamplifier output driving that side
SOURCES = ("input", "M1", "M5", "M3")
BOLTZMANN = 1.380649e-23
RESET_STEP = 5e-12
EVALUATION_STEP = 1e-12
EVALUATION = 0.4e-9
# the supply step of the offset bench comes this long before the deciding edge
STEP_LEAD = 0.5e-9
# after a decision the two sides run apart until the reset switch has brought the outputs this close
EQUALISED = 0.01


class TransientError(Exception):
    pass


def adjoint(systems, output=0):
    """Backward Euler's adjoint: for each step (h, mass, conductance) of M·dx/dt = G·x + i, the final
    value of node output per unit charge added at each node in that step. Charge q at node j in step k
    enters as A_k·x_k = M_(k-1)·x_(k-1) + q·e_j with A_k = M_k − h·G_k, so the sensitivities run back
    from A_N^T·s_N = e_output through A_k^T·s_k = M_k^T·s_(k+1)."""
    count = len(systems)
    if count == 0:
        raise TransientError("no steps to integrate")
    size = systems[0][1].shape[0]
    found = np.zeros((count, size))
    for index in range(count - 1, -1, -1):
        step, mass, conductance = systems[index]
        if index == count - 1:
            following = np.zeros(size)
            following[output] = 1.0
        else:
            following = mass.T @ found[index + 1]
        found[index] = np.linalg.solve((mass - step * conductance).T, following)
    return found


def channel(gate, drain, source, body):
    """VGS, VDS and VSB of a channel whose noise is the same either way round, with the lower of its
    two ends taken as the source."""
    if drain < source:
        drain, source = source, drain
    return gate - source, drain - source, source - body


def charge_variance(shifts, densities, steps):
    """The variance of a sum of white currents, each step's one-sided density S giving a charge of
    variance S/2·h that moves the result by its shift per unit charge."""
    shifts, densities, steps = (np.asarray(values, dtype=float) for values in (shifts, densities, steps))
    if not shifts.shape == densities.shape == steps.shape:
        raise TransientError("the shifts, densities and steps differ in length")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise TransientError("a noise density is negative or not a number")
    return float(np.sum(shifts ** 2 * densities / 2 * steps))


class Latch:
    """The latch through one reset and one evaluation, from the device tables.

    The common-mode transient runs first: outputs, the sources of M5 and M6, the latch tail and the
    preamplifier outputs, with the clock's feedthrough into the outputs and the tail. It starts from the
    last decision, whose high output holds its cross-coupled NMOS on and so lifts the sources and the tail
    while the reset switch pulls the outputs together against the pull-up that is still on. The differential
    response around that trajectory is then integrated for a unit input and for 1 V at the gate of M1,
    M5 and M3 on one side; each response at the end of the evaluation, where one growing mode is left,
    over that of the input is the device's weight at the input."""

    def __init__(self, corner, preamplifier, step=0.0):
        self.corner = corner
        self.nominal = corner.vdd
        self.step = step
        self.reset = CLOCK_PERIOD / 2
        self.nominal_preamplifier_v = preamplifier["output_v"]
        self.gain = preamplifier["gain"]
        self.steps = None
        self.resistance = preamplifier["resistance"]
        wiring = corner.wiring
        self.wires = {"out": wiring.get("outp", 0.0), "between": wiring.get("outn:outp", 0.0),
                      "x": wiring.get("xp", 0.0), "lt": wiring.get("lt", 0.0),
                      "p": preamplifier["pair"]["cdd"] + wiring.get("pp", 0.0),
                      "p_x": wiring.get("pp:xn", 0.0), "p_lt": wiring.get("lt:pp", 0.0),
                      "clk_out": wiring.get("clk:outp", 0.0), "clk_lt": wiring.get("clk:lt", 0.0),
                      "out_vdd": wiring.get("outp:vdd", 0.0)}

    def supply(self, time):
        """The supply, stepped down in one clock edge before the deciding edge; the clock's high level follows it."""
        return self.nominal - self.step * min(max((time - self.reset + STEP_LEAD) / CLOCK_EDGE, 0.0), 1.0)

    def supply_slope(self, time):
        return -self.step / CLOCK_EDGE if 0.0 <= time - self.reset + STEP_LEAD < CLOCK_EDGE else 0.0

    def clock_high(self, time):
        return min(self.supply(time), self.corner.highest_vgs)

    def clock(self, time):
        return min(max((time - self.reset) / CLOCK_EDGE + 0.5, 0.0), 1.0) * self.clock_high(time)

    def clock_slope(self, time):
        return self.clock_high(time) / CLOCK_EDGE if abs(time - self.reset) < CLOCK_EDGE / 2 else 0.0

    def point(self, name, vgs, vds, vsb=0.0):
        corner = self.corner
        found = corner.point(name, min(max(vgs, 0.0), corner.highest_vgs), min(max(vds, 0.0), corner.highest_vds),
                             min(max(vsb, 0.0), corner.highest_vsb))
        if vgs <= 0 or vds <= 0:
            found = dict(found, id=0.0)
        return found

    def current(self, name, vgs, vds, vsb=0.0):
        corner = self.corner
        if vgs <= 0 or vds <= 0:
            return 0.0
        return corner.current(name, min(vgs, corner.highest_vgs), min(vds, corner.highest_vds),
                              min(max(vsb, 0.0), corner.highest_vsb))

    def devices(self, time, output, source, tail, gate):
        clock, vdd = self.clock(time), self.supply(time)
        return {"M3": self.point("M3", vdd - output, vdd - output),
                "M5": self.point("M5", output - source, output - source, source),
                "M1": self.point("M1", gate - tail, source - tail, tail),
                "M8": self.point("M8", clock, tail),
                "M7": self.point("M7", output - clock, self.corner.lowest_vds)}

    # common mode
    def common_mass(self, found):
        m3, m5, m1, m8, m7 = (found[name] for name in ("M3", "M5", "M1", "M8", "M7"))
        gs5, gs1, gs3 = m5["cgg"] - m5["cgd"], m1["cgg"] - m1["cgd"] + self.wires["p_lt"], m3["cgg"] - m3["cgd"]
        gd1 = m1["cgd"] + self.wires["p_x"]
        mass = np.zeros((4, 4))
        # the clock reaches each output through the reset switch's gate-drain capacitance alone; once the
        # switch is off, most of its gate capacitance is to the well
        mass[0, 0] = LOAD + self.wires["out"] + m3["cdd"] + m5["cdd"] + m3["cgd"] + m5["cgd"] + gs3 + gs5 + m7["cgd"]
        mass[0, 1] = mass[1, 0] = -gs5
        mass[1, 1] = self.wires["x"] + m5["cdd"] - m5["cgd"] + gs5 + m1["cdd"] + self.wires["p_x"]
        mass[1, 3] = mass[3, 1] = -gd1
        # the tail is shared by both sides
        mass[2, 2] = self.wires["lt"] + m8["cdd"] + 2 * gs1 + 2 * (m1["cdd"] - m1["cgd"])
        mass[2, 3] = -2 * gs1
        mass[3, 2] = -gs1
        mass[3, 3] = self.wires["p"] + gd1 + gs1
        feed = np.array([m7["cgd"] + self.wires["clk_out"], 0.0, m8["cgd"] + self.wires["clk_lt"], 0.0])
        # the pull-up's gate and drain, the reset switch's drains and the wiring tie each output to the supply
        supply = np.array([gs3 + m3["cdd"] + m7["cdd"] + self.wires["out_vdd"], 0.0, 0.0, 0.0])
        return mass, feed, supply

    def slope(self, time, state):
        output, source, tail, gate = state
        vdd = self.supply(time)
        through_m5 = self.current("M5", output - source, output - source, source)
        through_m1 = self.current("M1", gate - tail, source - tail, tail)
        into_output = self.current("M3", vdd - output, vdd - output) - through_m5
        into_source = through_m5 - through_m1
        into_tail = 2 * through_m1 - self.current("M8", self.clock(time), tail)
        # the loads follow the supply
        into_gate = (self.nominal_preamplifier_v - self.nominal + vdd - gate) / self.resistance
        mass, feed, supply = self.common_mass(self.devices(time, output, source, tail, gate))
        currents = np.array([into_output, into_source, into_tail, into_gate])
        return np.linalg.solve(mass, currents + feed * self.clock_slope(time) + supply * self.supply_slope(time))

    # both sides after a decision
    def conducted(self, name, gate, one, other):
        """The current from one end of a channel to the other, with the lower end as its source."""
        if one >= other:
            return self.current(name, gate - other, one - other, other)
        return -self.current(name, gate - one, other - one, one)

    def sides(self, time, state):
        """The slope of both outputs, both sources, the tail and the preamplifier outputs."""
        high, low, source_high, source_low, tail, gate = state
        vdd, clock = self.supply(time), self.clock(time)
        up_high, up_low = self.current("M3", vdd - low, vdd - high), self.current("M3", vdd - high, vdd - low)
        down_high = self.current("M5", low - source_high, high - source_high, source_high)
        down_low = self.current("M5", high - source_low, low - source_low, source_low)
        pair_high, pair_low = self.conducted("M1", gate, source_high, tail), self.conducted("M1", gate, source_low, tail)
        switch = self.current("M7", max(high, low) - clock, abs(high - low)) * np.sign(high - low)
        into_gate = (self.nominal_preamplifier_v - self.nominal + vdd - gate) / self.resistance
        currents = np.array([up_high - down_high - switch, up_low - down_low + switch, down_high - pair_high,
                             down_low - pair_low, pair_high + pair_low - self.current("M8", clock, tail), into_gate])
        # each node's own capacitance at the mean of the two sides
        mass = self.common_mass(self.devices(time, (high + low) / 2, (source_high + source_low) / 2, tail, gate))[0]
        return currents / np.diag(mass)[[0, 0, 1, 1, 2, 3]]

    def equalisation(self):
        """Both sides from a decision (one output at the supply, the other, the sources and the tail at
        ground) until the reset switch has brought the outputs within EQUALISED of each other."""
        def met(time, state):
            return state[0] - state[1] - EQUALISED

        met.terminal = True
        state = [self.nominal, 0.0, 0.0, 0.0, 0.0, self.nominal_preamplifier_v]
        try:
            span = solve_ivp(self.sides, (0.0, self.reset - STEP_LEAD), state, method="BDF", max_step=5e-12,
                             rtol=1e-5, atol=1e-6, events=met)
        except (RangeError, np.linalg.LinAlgError) as error:
            raise TransientError(f"the latch transient at {self.corner.corner.name} failed: {error}") from None
        if span.status != 1:
            raise TransientError(f"the reset switch leaves the outputs {span.y[0, -1] - span.y[1, -1]:.3g} V apart "
                                 f"at {self.corner.corner.name}")
        return span.t, np.array([(span.y[0] + span.y[1]) / 2, (span.y[2] + span.y[3]) / 2, span.y[4], span.y[5]])

    def trajectory(self):
        """From a decision through the reset and the evaluation: both sides until the outputs meet, then
        the common mode."""
        times, states = self.equalisation()
        # the supply's step and the clock's edge each start a span of their own
        bounds = [times[-1], self.reset - STEP_LEAD, self.reset - CLOCK_EDGE / 2, self.reset + EVALUATION]
        state = states[:, -1]
        times, states = [times], [states]
        for begin, end, longest in zip(bounds, bounds[1:], (50e-12, 5e-12, 2e-12)):
            try:
                span = solve_ivp(self.slope, (begin, end), state, method="BDF", max_step=longest, rtol=1e-5, atol=1e-6)
            except (RangeError, np.linalg.LinAlgError) as error:
                raise TransientError(f"the latch transient at {self.corner.corner.name} failed: {error}") from None
            if not span.success:
                raise TransientError(f"the latch transient at {self.corner.corner.name} did not finish: {span.message}")
            times.append(span.t[1:])
            states.append(span.y[:, 1:])
            state = span.y[:, -1]
        return np.concatenate(times), np.concatenate(states, axis=1)

    # differential
    def linearised(self):
        """The differential half circuit (the output, the source of M5 and the preamplifier output) at each
        step of the grid along the common-mode trajectory: time, step, mass and conductance matrices, the
        drive of each of SOURCES and the devices' bias, kept for the next call."""
        if self.steps is None:
            self.steps = list(self.linearise())
        return self.steps

    def linearise(self):
        times, states = self.trajectory()
        edge = self.reset - CLOCK_EDGE
        grid = np.concatenate([np.arange(0.0, edge, RESET_STEP), np.arange(edge, self.reset + EVALUATION, EVALUATION_STEP)])
        trajectory = [np.interp(grid, times, row) for row in states]
        for index in range(1, len(grid)):
            time, step = grid[index], grid[index] - grid[index - 1]
            output, source, tail, gate = (row[index] for row in trajectory)
            found = self.devices(time, output, source, tail, gate)
            m3, m5, m1, m7 = found["M3"], found["M5"], found["M1"], found["M7"]
            gs5, gs1, gs3 = m5["cgg"] - m5["cgd"], m1["cgg"] - m1["cgd"] + self.wires["p_lt"], m3["cgg"] - m3["cgd"]
            gd1 = m1["cgd"] + self.wires["p_x"]
            mass = np.zeros((3, 3))
            # the gate-drain capacitances of the cross-coupled pairs see the output swing twice
            mass[0, 0] = LOAD + self.wires["out"] + self.wires["between"] + m3["cdd"] + m5["cdd"] + 3 * (m3["cgd"] + m5["cgd"]) \
                + gs3 + gs5 + m7["cdd"]
            mass[0, 1] = mass[1, 0] = gs5
            mass[1, 1] = self.wires["x"] + m5["cdd"] - m5["cgd"] + gs5 + m1["cdd"] + self.wires["p_x"]
            mass[1, 2] = mass[2, 1] = -gd1
            mass[2, 2] = self.wires["p"] + gd1 + gs1
            reset_switch = m7["gds"] if output - self.clock(time) > 0 else 0.0
            conductance = np.zeros((3, 3))
            conductance[0, 0] = m3["gm"] + m5["gm"] - m3["gds"] - m5["gds"] - 2 * reset_switch
            conductance[0, 1] = m5["gm"] + m5["gds"] + m5["gmbs"]
            conductance[1, 0] = -m5["gm"] + m5["gds"]
            conductance[1, 1] = -(m5["gm"] + m5["gds"] + m5["gmbs"] + m1["gds"])
            conductance[1, 2] = -m1["gm"]
            conductance[2, 2] = -1 / self.resistance
            drive = np.zeros((3, len(SOURCES)))
            drive[2, 0] = self.gain / self.resistance
            drive[1, 1] = -m1["gm"]
            drive[0, 2], drive[1, 2] = -m5["gm"], m5["gm"]
            drive[0, 3] = -m3["gm"]
            bias = {"output": output, "source": source, "tail": tail, "gate": gate, "clock": self.clock(time),
                    "vdd": self.supply(time), "switch_on": reset_switch > 0}
            yield time, step, mass, conductance, drive, found, bias

    def noise(self, density, preamplifier_density):
        """The input-referred noise variance of each source, from the sensitivity of the decision to a unit
        charge at each node along the transient.

        density(name, vgs, vds, vsb) is the white channel density of a latch device, all fingers, in A^2/Hz,
        and preamplifier_density that of the current into each preamplifier output. The reset switch's own
        noise is the kT/C that it leaves on the outputs as it opens, so the latch devices count from then
        on, together with the kT/C left on the sources of M5 and M6; the preamplifier counts throughout."""
        steps = self.linearised()
        sensitivity = adjoint([(step, mass, conductance) for _, step, mass, conductance, _, _, _ in steps])
        response = sum(float(row @ (step * drive[:, 0])) for row, (_, step, _, _, drive, _, _) in zip(sensitivity, steps))
        if not abs(response) > 0:
            raise TransientError(f"the latch does not respond to its input at {self.corner.corner.name}")
        # a charge q on one side is q/2 of difference, and the input's unit drive is half of it on each side
        shift = sensitivity / response
        opening = next((index for index, values in enumerate(steps) if values[0] > self.reset - CLOCK_EDGE and
                        not values[6]["switch_on"]), None)
        if opening is None:
            raise TransientError(f"the reset switch never opens at {self.corner.corner.name}")
        thermal = BOLTZMANN * (self.corner.corner.temp + 273.15)
        mass = steps[opening][2]
        # both sides' sources are independent, which doubles each single-sided variance; the charge across
        # the outputs is a whole difference, four times that of one side, on half the node's capacitance
        variances = {"reset, outputs": 4 * shift[opening, 0] ** 2 * thermal * mass[0, 0] / 2,
                     "reset, sources of M5 and M6": 2 * shift[opening, 1] ** 2 * thermal * mass[1, 1]}
        step_sizes = np.array([values[1] for values in steps])
        variances["preamplifier"] = 2 * charge_variance(shift[:, 2], np.full(len(steps), preamplifier_density), step_sizes)
        after = slice(opening + 1, len(steps))
        biases = [values[6] for values in steps[after]]
        # gate, drain, source and body, the pmos mirrored below the supply
        devices = {"M1": (lambda b: (b["gate"], b["source"], b["tail"], 0.0), shift[after, 1]),
                   "M5": (lambda b: (b["output"], b["output"], b["source"], 0.0), shift[after, 0] - shift[after, 1]),
                   "M3": (lambda b: (b["vdd"] - b["output"], b["vdd"] - b["output"], 0.0, 0.0), shift[after, 0])}
        for name, (nodes, shifts) in devices.items():
            densities = [density(name, *channel(*nodes(bias))) for bias in biases]
            variances[name] = 2 * charge_variance(shifts, densities, step_sizes[after])
        return variances

    def responses(self):
        """The output's response to each of SOURCES at the end of the evaluation."""
        response = np.zeros((3, len(SOURCES)))
        previous_mass = None
        for _, step, mass, conductance, drive, _, _ in self.linearised():
            if previous_mass is None:
                previous_mass = mass
            # backward Euler on the charges, which the stiff reset switch needs
            response = np.linalg.solve(mass - step * conductance, previous_mass @ response + step * drive)
            previous_mass = mass
        return dict(zip(SOURCES, response[0]))

    def weights(self):
        """Each device's shift of the trip point at the input per volt at its gate."""
        found = self.responses()
        if not abs(found["input"]) > 0:
            raise TransientError(f"the latch does not respond to its input at {self.corner.corner.name}")
        return {name: abs(found[name] / found["input"]) for name in SOURCES[1:]}
