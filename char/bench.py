from dataclasses import dataclass

from char.spice import header

START = 0.1e-9  # input edge starts after the operating point
RAMP_SHARE = 0.6  # a straight ramp covers 20-80 % in 0.6 of its length
SETTLE_BASE = 1e-9
SETTLE_PER_FARAD = 60e3  # 60 ns per pF of load at first; longer where the supply current is not back at leakage
STEPS_PER_WINDOW = 400
STEPS_PER_RAMP = 20
FINEST_STEPS = 1600
INTEGRATOR_LEAK = 1e12  # ohm


@dataclass(frozen=True)
class Trial:
    """One transient: every input's level, the switching pin's edge, and the output load."""
    levels: tuple  # (pin, level 0 or 1) of every input before the edge
    pin: str  # the switching input
    slew: float  # 20-80 % input transition (s)
    load: float  # output load (F)
    step_limit: float = 0.0  # largest time step (s), where the run needs a finer one than its window's
    settle: float = 0.0  # time after the ramp (s), where the run needs a longer one than the load's

    @property
    def ramp(self):
        return self.slew / RAMP_SHARE

    @property
    def settle_time(self):
        return self.settle or SETTLE_BASE + SETTLE_PER_FARAD * self.load

    @property
    def stop(self):
        return START + self.ramp + self.settle_time

    @property
    def step(self):
        window = min(self.stop / STEPS_PER_WINDOW, max(self.ramp / STEPS_PER_RAMP, self.stop / FINEST_STEPS))
        return min(window, self.step_limit) if self.step_limit else window

    def tran(self):
        return f"tran {self.step:.4g} {self.stop:.6g} 0 {self.step:.4g}"


def node(port):
    return port.lower()


def source(pin):
    return f"v_{node(pin)}"


def pwl(level, rise, trial, vdd):
    if rise is None:
        return f"0 {level * vdd:g} 1 {level * vdd:g}"
    low, high = (0.0, vdd) if rise else (vdd, 0.0)
    return f"0 {low:g} {START:.6g} {low:g} {START + trial.ramp:.6g} {high:g}"


def integrator(name, source_name):
    """Charge drawn from a voltage source, read as v(q_NAME) in fC.

    ngspice integrates it on 1 fF by the circuit's own integration method. 1 Tohm to ground gives the
    node a DC path, so the operating point does not depend on gmin stepping; the 1 ms time constant
    moves a charge read over a window of tens of ns by less than 1e-4."""
    return [f"bq_{name} 0 q_{name} i=-i({source_name})", f"cq_{name} q_{name} 0 1f",
            f"rq_{name} q_{name} 0 {INTEGRATOR_LEAK:g}"]


def transient_deck(spec, corner, output, trials, stem="point"):
    """One ngspice deck that runs every trial in turn, each written to STEM{k}.txt."""
    vdd = corner.vdd
    lines = header(corner, spec.netlist)
    lines.append(f"xdut {' '.join(node(port) for port in spec.ports)} {spec.name}")
    lines += [f"vvdd {node('VDD')} 0 {vdd:g}", f"vvss {node('VSS')} 0 0"]
    for pin in spec.inputs:
        lines.append(f"{source(pin)} {node(pin)} 0 pwl(0 0 1 0)")
    for other in spec.functions:
        lines.append(f"cload_{node(other)} {node(other)} 0 1f")

    for name, current in [("vdd", "vvdd")] + [(node(pin), source(pin)) for pin in spec.inputs]:
        lines += integrator(name, current)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    for k, trial in enumerate(trials):
        levels = dict(trial.levels)
        for pin in spec.inputs:
            rise = (levels[pin] == 0) if pin == trial.pin else None
            lines.append(f"alter @{source(pin)}[pwl] = [ {pwl(levels[pin], rise, trial, vdd)} ]")
        lines.append(f"alter cload_{node(output)} {trial.load:.6g}")
        lines.append(trial.tran())
        probes = [f"v({node(trial.pin)})", f"v({node(output)})", "i(vvdd)", "v(q_vdd)", f"v(q_{node(trial.pin)})"]
        lines += [f"wrdata {stem}{k}.txt {' '.join(probes)}", "destroy all"]
        final = 1 - levels[trial.pin]
        lines.append(f"alter @{source(trial.pin)}[pwl] = [ {pwl(final, None, trial, vdd)} ]")
        lines += ["op", f'echo "AFTER {k} $&vvdd#branch"', "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(spec, corner, states):
    """Operating points of every input state, printed as 'LEAK k power' lines.

    The power is what every source delivers, so the gate leakage drawn through inputs held high counts too."""
    vdd = corner.vdd
    lines = header(corner, spec.netlist)
    lines.append(f"xdut {' '.join(node(port) for port in spec.ports)} {spec.name}")
    lines += [f"vvdd {node('VDD')} 0 {vdd:g}", f"vvss {node('VSS')} 0 0"]
    lines += [f"{source(pin)} {node(pin)} 0 dc 0" for pin in spec.inputs]
    lines += [".control", "set num_threads=1"]
    for k, state in enumerate(states):
        lines += [f"alter {source(pin)} dc = {level * vdd:g}" for pin, level in state]
        delivered = " ".join(f"- {level * vdd:g} * {source(pin)}#branch" for pin, level in state if level)
        lines += ["op", f"let leak = -{vdd:g} * vvdd#branch {delivered}", f'echo "LEAK {k} $&leak"', "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)
