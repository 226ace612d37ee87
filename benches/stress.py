import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"
HEADERS = ROOT / "build" / "corners"
STARTUP = ROOT / "build" / "spice"
OUTPUT = ROOT / "build" / "stress"
TEMPLATE = Path(__file__).with_name("stress.sp")

UNITS = (1, 2, 3, 6, 12, 22, 41, 77, 143, 267, 496)
PARASITIC_UNITS = 17
VREF = 1.0
EDGE = 0.2e-9

RAMP = 20e-9
INPUT_DELAY = 50e-9
START = 300e-9
PERIOD = 1e-6
TRACK = 250e-9
CYCLE = PERIOD / 16
SAMPLES = 4
TAIL = 100e-9
INPUT_STEP = 250e-9
HIGH, LOW = 0.95, 0.05
SINE_FREQUENCY = 468.75e3
SINE_AMPLITUDE = 0.445
SINE_STEP = 10e-9
COMPARATOR_LOAD = "30f"

RON_LEVELS = (0.0, 0.5, 1.0)
CAPACITANCE_LEVELS = (0.0, 0.5, 1.0)
CAPACITANCE_INPUT = 0.5
RAMP_LOW, RAMP_HIGH = -0.05, 1.05
RAMP_DELAY = 100e-9
RAMP_TIME = 220e-9
POWER_INPUT = 0.5
RON_CURRENT = 20e-6
RON_WINDOW = 60e-9
RON_LIMIT = 500.0
SETTLE_LIMIT = 0.5e-3
HOLD_DELAY = 20e-9

STARTUP_RAMPS = (1e-6, 10e-6, 1e-3)
STARTUP_WAIT = 200e-9
STARTUP_LEVELS = (0.05, 0.95)
STARTUP_TAIL = 300e-9
STARTUP_STEPS = 1000
STEP = 1e-9

DROOP_PLATES = (0.04, 0.5)
DROOP_INPUTS = (0.05, 0.95)
DROOP_MOVE = 100e-9
DROOP_SLEW = 20e-9
DROOP_BEGIN = 200e-9
DROOP_WINDOW = 2e-6
DROOP_LIMIT = 0.1

MARGIN = 0.1
TIMEOUT = 900
DEFAULT_CORNERS = ("fast", "fast_lowv")
STARTUP_CORNERS = ("slow", "fast")

TERMINALS = {
    "sg13_lv_nmos": ("drain", "gate", "source", "bulk"),
    "sg13_lv_pmos": ("drain", "gate", "source", "bulk"),
    "cap_cmim": ("plus", "minus"),
    "isolbox": ("pwell", "nwell", "substrate"),
}
PORTS = ("vin", "vout", "sample", "vdd", "vss")


class StressError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: dict


@dataclass
class Pair:
    key: str
    instance: str
    device: str
    first: str
    second: str
    stimulus: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_switch(path):
    if not path.is_file():
        raise StressError(f"missing netlist {path}")
    ports, devices, inside = None, [], False
    for line in logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == "bootswitch":
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if key == ".ends":
            break
        if not key.startswith("x"):
            raise StressError(f"unexpected element {words[0]} in the bootswitch")
        positional = [word for word in words[1:] if "=" not in word]
        model, nets = positional[-1], positional[:-1]
        if model not in TERMINALS:
            raise StressError(f"{words[0]}: no terminal names for model {model}")
        if len(nets) != len(TERMINALS[model]):
            raise StressError(f"{words[0]}: {len(nets)} nets for {model}")
        devices.append(Device(words[0].lower(), model, dict(zip(TERMINALS[model], nets))))
    if ports is None:
        raise StressError(f"no .subckt bootswitch in {path}")
    if tuple(ports) != PORTS:
        raise StressError(f"bootswitch ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    if not devices:
        raise StressError("the bootswitch has no devices")
    return devices


def corner_supply(header):
    if not header.is_file():
        raise StressError(f"missing corner header {header}")
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text(), re.MULTILINE)
    if not match:
        raise StressError(f"no vdd parameter in {header}")
    return float(match.group(1))


def conversion(positive, negative):
    total = sum(UNITS) + PARASITIC_UNITS
    switched_p, switched_n = [], []
    for k in range(len(UNITS), 0, -1):
        step = UNITS[k - 1] / total * VREF
        if positive > negative:
            positive -= step
            switched_p.append(k)
        else:
            negative -= step
            switched_n.append(k)
    return switched_p, switched_n, positive, negative


def period_start(n):
    return START + n * PERIOD


def sampling_instant(n):
    return period_start(n) + TRACK


def decision_time(n, k):
    cycle = 15 - k
    return period_start(n) + cycle * CYCLE + CYCLE / 2


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def pulse_train(intervals, level):
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise, 0.0), (rise + EDGE, level), (fall, level), (fall + EDGE, 0.0)]
    return pwl(points)


def alternation_level(n):
    return HIGH if n % 2 == 0 else LOW


def alternation_source(level):
    points = [(0.0, 0.0)]
    for n in range(SAMPLES + 1):
        step = period_start(n) - INPUT_STEP
        points += [(step, points[-1][1]), (step + 1e-9, level(n))]
    return pwl(points)


def sine_value(t, sign=1):
    return 0.5 + sign * SINE_AMPLITUDE * math.sin(2 * math.pi * SINE_FREQUENCY * t)


def sine_source(sign, stop):
    points = [(0.0, 0.0), (INPUT_DELAY, 0.0)]
    t = INPUT_DELAY + 1e-9
    while t <= stop:
        points.append((t, sine_value(t, sign)))
        t += SINE_STEP
    return pwl(points)


def level_source(level):
    return pwl([(0.0, 0.0), (INPUT_DELAY, 0.0), (INPUT_DELAY + 1e-9, level)])


class Bench:
    def __init__(self, devices, vdd):
        self.devices = devices
        self.vdd = vdd
        self.lines = []
        self.save = set()
        self.sources = set()
        self.pairs = []
        self.measures = []
        self.tracking = []
        self.starts = []
        self.ron = []
        self.capacitance = []
        self.power = None
        self.droop = []
        self.returns = []

    def node(self, instance, ports, net):
        if net in ports:
            return ports[net]
        return f"{instance}.{net}"

    def switch(self, instance, vin, vout, sample, supply="vdd", load=True, logic="sample_logic"):
        ports = dict(zip(PORTS, (vin, vout, sample, supply, "0")))
        if logic == "sample_logic" and "vsample" not in self.sources:
            self.sources.add("vsample")
            self.lines.insert(0, f"vsample sample_logic 0 pulse(0 {self.vdd} {START:.6e} {EDGE:.6e} {EDGE:.6e} "
                                 f"{TRACK:.6e} {PERIOD:.6e})")
        self.lines.append(f"xbuffer_{instance} {sample} {logic} vdd 0 sg13g2_buf_1")
        self.lines.append(f"{instance} {vin} {vout} {sample} {supply} 0 bootswitch")
        if load:
            self.lines.append(f"xload_{instance} {vout} 0 cparasitic c={COMPARATOR_LOAD}")
        return ports

    def watch(self, instance, ports, stimulus):
        for device in self.devices:
            terminals = list(device.nets.items())
            for i, (first, first_net) in enumerate(terminals):
                for second, second_net in terminals[i + 1:]:
                    a = self.node(instance, ports, first_net)
                    b = self.node(instance, ports, second_net)
                    if a == b:
                        continue
                    key = f"stress{len(self.pairs):04d}"
                    self.pairs.append(Pair(key, instance, device.name, first, second, stimulus))
                    terms = []
                    for node in (a, b):
                        if node != "0":
                            self.save.add(node)
                            terms.append(f"v({node})")
                        else:
                            terms.append("0")
                    self.measures.append(f"let {key} = vecmax(abs({terms[0]}-{terms[1]}))")
                    self.measures.append(f"print {key}")

    def dac(self, tag, side, top, switched, reset_delay):
        bottoms = [f"bot{side}_{tag}_{k}" for k in range(10, -1, -1)]
        logic = [f"sw{side}_{tag}_{k}" for k in range(10, -1, -1)]
        self.lines.append(f"xdac_{side}_{tag} {top} {' '.join(bottoms)} cdac")
        self.lines.append(f"xdriver_{side}_{tag} {' '.join(logic)} {' '.join(bottoms)} vref 0 dacdriver")
        for k in range(10, -1, -1):
            intervals = []
            for n, bits in enumerate(switched):
                if k + 1 in bits:
                    intervals.append((decision_time(n, k + 1), period_start(n + 1) + reset_delay))
            source = pulse_train(intervals, self.vdd)
            self.lines.append(f"vsw{side}_{tag}_{k} sw{side}_{tag}_{k} 0 {source}")

    def converter_pair(self, tag, stimulus, sources, levels, reset_delay):
        self.lines.append(f"* {stimulus}")
        switched_p, switched_n = [], []
        for positive, negative in levels:
            bits_p, bits_n, _, _ = conversion(positive, negative)
            switched_p.append(bits_p)
            switched_n.append(bits_n)
        for side, source, switched in (("p", sources[0], switched_p), ("n", sources[1], switched_n)):
            instance = f"xswitch_{side}_{tag}"
            self.lines.append(f"vsource_{side}_{tag} source{side}_{tag} 0 {source}")
            self.lines.append(f"rsource_{side}_{tag} source{side}_{tag} in{side}_{tag} 50")
            top = f"top{side}_{tag}"
            ports = self.switch(instance, f"in{side}_{tag}", top, f"sample{side}_{tag}")
            self.dac(tag, side, top, switched, reset_delay)
            self.watch(instance, ports, stimulus)
            self.save.update({top, f"source{side}_{tag}"})
            for n in range(1, SAMPLES + 1):
                name = f"start_{side}_{tag}_{n}"
                self.measures.append(f"meas tran {name} find v({top}) at={period_start(n) - 1e-9:.9e}")
                self.starts.append(name)

    def alternation(self):
        levels = [(alternation_level(n), 1.0 - alternation_level(n)) for n in range(SAMPLES)]
        sources = (alternation_source(alternation_level),
                   alternation_source(lambda n: 1.0 - alternation_level(n)))
        # bottom plates come back half a cycle after sample rises, so tracking starts from the low top plate
        self.converter_pair("alternation", "alternation", sources, levels, CYCLE / 2)
        for n in range(SAMPLES):
            for side, level in (("p", levels[n][0]), ("n", levels[n][1])):
                end = sampling_instant(n) - 1e-9
                name = f"track_{side}_{n}"
                self.measures.append(f"meas tran {name} find v(top{side}_alternation) at={end:.9e}")
                held = f"held_{side}_{n}"
                self.measures.append(f"meas tran {held} find v(top{side}_alternation) at={sampling_instant(n) + HOLD_DELAY:.9e}")
                self.tracking.append((name, held, side, n, level))

    def sine(self):
        levels = [(sine_value(sampling_instant(n)), 1.0 - sine_value(sampling_instant(n))) for n in range(SAMPLES)]
        stop = period_start(SAMPLES) + TAIL
        sources = (sine_source(1, stop), sine_source(-1, stop))
        self.converter_pair("sine", "sine", sources, levels, 0.0)

    def resistance(self):
        self.lines.append("* on-resistance")
        before = sampling_instant(1) - RON_WINDOW - 2e-9
        on = sampling_instant(1) - RON_WINDOW
        after = sampling_instant(1) - 2e-9
        off = sampling_instant(1) - 1e-9
        for i, level in enumerate(RON_LEVELS):
            tag = f"ron{i}"
            top = f"top_{tag}"
            self.lines.append(f"vsource_{tag} source_{tag} 0 {level_source(level)}")
            self.lines.append(f"rsource_{tag} source_{tag} in_{tag} 50")
            supply = "vdd"
            if level == POWER_INPUT:
                supply = "vdd_power"
                self.lines.append("vpower vdd vdd_power 0")
                self.save.add("vpower#branch")
                self.power = "supply_charge"
                self.measures.append(f"meas tran supply_charge integ i(vpower) from={START:.6e} to={START + PERIOD:.6e}")
            self.switch(f"xswitch_{tag}", f"in_{tag}", top, f"sample_{tag}", supply)
            bottoms = " ".join(["vref"] * len(UNITS))
            self.lines.append(f"xdac_{tag} {top} {bottoms} cdac")
            self.lines.append(f"itest_{tag} 0 {top} {pulse_train([(on, off)], RON_CURRENT)}")
            self.save.update({top, f"in_{tag}"})
            names = []
            for when, label in ((before, "before"), (after, "after")):
                for node, which in ((top, "top"), (f"in_{tag}", "in")):
                    name = f"ron_{i}_{label}_{which}"
                    self.measures.append(f"meas tran {name} find v({node}) at={when:.9e}")
                    names.append(name)
            self.ron.append((level, names))

    def off_capacitance(self):
        self.lines.append("* off-state capacitance at vout, vout ramps during hold")
        begin = sampling_instant(0) + RAMP_DELAY
        self.lines.append(f"vsource_cap source_cap 0 {level_source(CAPACITANCE_INPUT)}")
        self.lines.append("rsource_cap source_cap in_cap 50")
        ramp = pwl([(0.0, 0.0), (INPUT_DELAY, 0.0), (INPUT_DELAY + 1e-9, CAPACITANCE_INPUT),
                    (begin - 10e-9, CAPACITANCE_INPUT), (begin, RAMP_LOW), (begin + RAMP_TIME, RAMP_HIGH),
                    (begin + RAMP_TIME + 10e-9, CAPACITANCE_INPUT)])
        self.lines.append(f"vramp out_cap 0 {ramp}")
        self.switch("xswitch_cap", "in_cap", "out_cap", "sample_cap", load=False)
        self.save.update({"out_cap", "vramp#branch"})
        for i, level in enumerate(CAPACITANCE_LEVELS):
            name = f"cap_current_{i}"
            self.measures.append(f"meas tran {name} find i(vramp) when v(out_cap)={level} td={begin:.6e}")
            self.capacitance.append((level, name))

    def hold_droop(self):
        self.lines.append("* hold droop, the input moves once the switch is open and the top plate holds")
        opened = sampling_instant(0)
        points = [(0.0, 0.0), (START, 0.0), (START + EDGE, self.vdd), (opened, self.vdd), (opened + EDGE, 0.0)]
        self.lines.append(f"vlogic_droop logic_droop 0 {pwl(points)}")
        move = opened + DROOP_MOVE
        begin = opened + DROOP_BEGIN
        for i, plate in enumerate(DROOP_PLATES):
            for j, level in enumerate(DROOP_INPUTS):
                tag = f"droop{i}{j}"
                top = f"top_{tag}"
                source = pwl([(0.0, 0.0), (INPUT_DELAY, 0.0), (INPUT_DELAY + 1e-9, plate),
                              (move, plate), (move + DROOP_SLEW, level)])
                self.lines.append(f"vsource_{tag} source_{tag} 0 {source}")
                self.lines.append(f"rsource_{tag} source_{tag} in_{tag} 50")
                self.switch(f"xswitch_{tag}", f"in_{tag}", top, f"sample_{tag}", logic="logic_droop")
                bottoms = " ".join(["vref"] * len(UNITS))
                self.lines.append(f"xdac_{tag} {top} {bottoms} cdac")
                self.save.add(top)
                names = []
                for label, when in (("begin", begin), ("end", begin + DROOP_WINDOW)):
                    name = f"{tag}_{label}"
                    self.measures.append(f"meas tran {name} find v({top}) at={when:.9e}")
                    names.append(name)
                self.droop.append((plate, level, names))
                if j == 0:
                    # the held step once middle and the well are back at ground, before the input moves
                    steps = []
                    for label, when in (("tracked", opened - 1e-9), ("early", opened + HOLD_DELAY), ("settled", move - 1e-9)):
                        name = f"{tag}_{label}"
                        self.measures.append(f"meas tran {name} find v({top}) at={when:.9e}")
                        steps.append(name)
                    self.returns.append((plate, steps))
        return begin + DROOP_WINDOW + 10e-9

    def startup(self, ramp):
        """Power-up with sample high and with sample low, each at a low and a high input."""
        self.lines.append("* power-up")
        ready = ramp + STARTUP_WAIT
        first = ready + TRACK + STARTUP_WAIT
        rising = [(0.0, 0.0), (ramp, self.vdd)]
        # sample high through the ramp falls once, then one normal sample; sample low rises once before that sample
        edges = {
            "high": rising + [(ready, self.vdd), (ready + EDGE, 0.0)],
            "low": [(0.0, 0.0), (ready, 0.0), (ready + EDGE, self.vdd), (ready + TRACK, self.vdd), (ready + TRACK + EDGE, 0.0)],
        }
        for state, points in edges.items():
            points = points + [(first, 0.0), (first + EDGE, self.vdd), (first + TRACK, self.vdd), (first + TRACK + EDGE, 0.0)]
            logic = f"logic_{state}"
            self.lines.append(f"vlogic_{state} {logic} 0 {pwl(points)}")
            for i, level in enumerate(STARTUP_LEVELS):
                tag = f"{state}{i}"
                instance = f"xswitch_{tag}"
                top = f"top_{tag}"
                source = pwl([(0.0, 0.0), (ramp, 0.0), (ramp + 1e-9, level)])
                self.lines.append(f"vsource_{tag} source_{tag} 0 {source}")
                self.lines.append(f"rsource_{tag} source_{tag} in_{tag} 50")
                ports = self.switch(instance, f"in_{tag}", top, f"sample_{tag}", logic=logic)
                bottoms = " ".join(["vref"] * len(UNITS))
                self.lines.append(f"xdac_{tag} {top} {bottoms} cdac")
                self.watch(instance, ports, f"power-up, sample {state}")
                self.save.add(top)
                name = f"track_{tag}"
                self.measures.append(f"meas tran {name} find v({top}) at={first + TRACK - 1e-9:.9e}")
                self.tracking.append((name, None, state, i, level))
        stop = first + TRACK + STARTUP_TAIL
        if ramp > STEP * STARTUP_STEPS:
            # long ramps take large steps; time points are forced every STEP from the end of the ramp on
            count = int(round((stop - ramp) / STEP))
            grid = [(ramp + k * STEP, k % 2 * 1e-3) for k in range(count + 1)]
            self.lines.append(f"vgrid time_grid 0 {pwl([(0.0, 0.0)] + grid)}")
            self.lines.append("rgrid time_grid 0 1meg")
        return stop

    def deck(self, title, corner, header, stop, ramp=RAMP, maximum=STEP):
        text = TEMPLATE.read_text()
        replacements = {
            "@TITLE@": title,
            "@CORNER@": corner,
            "@HEADER@": str(header),
            "@NETLISTS@": str(NETLISTS),
            "@RAMP@": f"{ramp:.6e}",
            "@CIRCUIT@": "\n".join(self.lines),
            "@SAVE@": " ".join(sorted(self.save)),
            "@STOP@": f"{stop:.6e}",
            "@STEP@": f"{STEP:.6e}",
            "@MAXSTEP@": f"{maximum:.6e}",
            "@MEASURE@": "\n".join(self.measures),
        }
        for token, value in replacements.items():
            if token not in text:
                raise StressError(f"template {TEMPLATE} has no {token}")
            text = text.replace(token, value)
        return text


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(STARTUP))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise StressError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise StressError(f"ngspice timed out after {TIMEOUT} s on {deck}")
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StressError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    # ngspice reports an aborted transient or a failed measurement on stdout and still exits 0
    for sign in ("simulation(s) aborted", "Timestep too small", "failed!"):
        if sign in result.stdout + result.stderr:
            raise StressError(f"ngspice run on {deck} reports '{sign}', see {log}")
    return parse_values(result.stdout), log


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", line.strip(), re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def prepare(corner):
    header = HEADERS / f"{corner}.spice"
    vdd = corner_supply(header)
    devices = read_switch(NETLISTS / "bootswitch.spice")
    for leaf in ("cdac", "dacdriver"):
        if not (NETLISTS / f"{leaf}.spice").is_file():
            raise StressError(f"missing netlist {NETLISTS / f'{leaf}.spice'}")
    if not (STARTUP / ".spiceinit").is_file():
        raise StressError(f"missing {STARTUP / '.spiceinit'}, run make corners")
    folder = OUTPUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    return header, vdd, devices, folder


def startup_name(ramp):
    return f"startup_{ramp * 1e6:g}us"


def run_startup(corner, ramp):
    header, vdd, devices, folder = prepare(corner)
    bench = Bench(devices, vdd)
    stop = bench.startup(ramp)
    maximum = max(STEP, ramp / STARTUP_STEPS)
    text = bench.deck("Bootswitch power-up", corner, header, stop, ramp, maximum)
    values, log = simulate(folder, startup_name(ramp), text)
    check_complete(values, [pair.key for pair in bench.pairs] + [track[0] for track in bench.tracking], log)
    return corner, vdd, ramp, bench, values


def run_droop(corner):
    header, vdd, devices, folder = prepare(corner)
    bench = Bench(devices, vdd)
    stop = bench.hold_droop()
    values, log = simulate(folder, "droop", bench.deck("Bootswitch hold droop", corner, header, stop))
    expected = [name for _, _, names in bench.droop for name in names]
    expected += [name for _, names in bench.returns for name in names]
    check_complete(values, expected, log)
    return corner, vdd, bench, values


def run_corner(corner):
    header, vdd, devices, folder = prepare(corner)

    bench = Bench(devices, vdd)
    bench.alternation()
    bench.sine()
    stop = period_start(SAMPLES) + TAIL
    values, log = simulate(folder, "stress", bench.deck("Bootswitch terminal stress", corner, header, stop))
    expected = [pair.key for pair in bench.pairs]
    expected += [name for track in bench.tracking for name in track[:2]]
    expected += bench.starts
    check_complete(values, expected, log)

    switch = Bench(devices, vdd)
    switch.resistance()
    switch.off_capacitance()
    stop = sampling_instant(1) + HOLD_DELAY
    title = "Bootswitch on-resistance, off-state capacitance and supply charge"
    more, log = simulate(folder, "switch", switch.deck(title, corner, header, stop))
    expected = [name for _, names in switch.ron for name in names]
    expected += [name for _, name in switch.capacitance] + [switch.power]
    check_complete(more, expected, log)
    bench.ron, bench.capacitance, bench.power = switch.ron, switch.capacitance, switch.power
    values.update(more)
    return corner, vdd, bench, values


def check_complete(values, expected, log):
    missing = [name for name in expected if name not in values]
    if missing:
        raise StressError(f"{len(missing)} results missing (first {missing[0]}), see {log}")


def report(corner, vdd, bench, values, count):
    limit = vdd + MARGIN
    failed = False
    starts = [values[name] for name in bench.starts]
    print(f"corner {corner}: vdd {vdd:.2f} V, stress limit {limit:.2f} V, "
          f"top plates at {min(starts) * 1e3:.1f} to {max(starts) * 1e3:.1f} mV before tracking")
    failed |= report_pairs(bench, values, limit, count)

    print(f"  {'vin':>5} {'ron':>9} {'limit':>7}")
    for level, names in bench.ron:
        before = values[names[0]] - values[names[1]]
        after = values[names[2]] - values[names[3]]
        ron = (after - before) / RON_CURRENT
        miss = not 0 < ron <= RON_LIMIT
        failed |= miss
        print(f"  {level:5.2f} {ron:9.1f} {RON_LIMIT:7.0f}{'  misses' if miss else ''}")

    slope = (RAMP_HIGH - RAMP_LOW) / RAMP_TIME
    figures = ", ".join(f"{-values[name] / slope * 1e15:.2f} fF at {level:.1f} V" for level, name in bench.capacitance)
    print(f"  off-state capacitance at vout: {figures}")
    print(f"  supply power at 1 MS/s, vin {POWER_INPUT} V: {values[bench.power] * vdd / PERIOD * 1e6:.2f} uW")

    settle = 0.0
    pedestal = {}
    for track, held, side, n, level in bench.tracking:
        settle = max(settle, abs(values[track] - level))
        pedestal.setdefault((side, level), []).append(values[held] - values[track])
    miss = settle > SETTLE_LIMIT
    failed |= miss
    print(f"  tracking error at the end of tracking {settle * 1e3:.3f} mV, limit {SETTLE_LIMIT * 1e3:.1f} mV"
          f"{'  misses' if miss else ''}")
    for (side, level), steps in sorted(pedestal.items()):
        mean = sum(steps) / len(steps)
        print(f"  held step, side {side} at {level:.2f} V: {mean * 1e3:+.3f} mV")
    return failed


def report_pairs(bench, values, limit, count):
    print(f"  {'stimulus':<22} {'device':<28} {'terminals':<16} {'volts':>7} {'limit':>7}")
    for stimulus in dict.fromkeys(pair.stimulus for pair in bench.pairs):
        ranked = sorted((pair for pair in bench.pairs if pair.stimulus == stimulus),
                        key=lambda pair: values[pair.key], reverse=True)
        for pair in ranked[:count]:
            value = values[pair.key]
            verdict = "" if value <= limit else "  exceeds"
            print(f"  {stimulus:<22} {pair.instance + '.' + pair.device:<28} {pair.first + '-' + pair.second:<16} "
                  f"{value:7.3f} {limit:7.3f}{verdict}")
    over = [pair for pair in bench.pairs if values[pair.key] > limit]
    for pair in over:
        print(f"  over the limit: {pair.instance}.{pair.device} {pair.first}-{pair.second} {values[pair.key]:.3f} V")
    return bool(over)


def droop_figures(droop, values):
    """Droop in mV/us of every plate and input, and the input-dependent part at each plate level."""
    slopes = {}
    for plate, level, (begin, end) in droop:
        if begin not in values or end not in values:
            raise StressError(f"no droop figure for the plate at {plate} V and the input at {level} V")
        slope = (values[end] - values[begin]) / DROOP_WINDOW * 1e-3
        if not math.isfinite(slope):
            raise StressError(f"droop at the plate at {plate} V and the input at {level} V is not a number")
        slopes[plate, level] = slope
    low, high = min(DROOP_INPUTS), max(DROOP_INPUTS)
    dependent = {}
    for plate in sorted({plate for plate, _ in slopes}):
        if (plate, low) not in slopes or (plate, high) not in slopes:
            raise StressError(f"the plate at {plate} V lacks an input level")
        dependent[plate] = slopes[plate, high] - slopes[plate, low]
    return slopes, dependent


def report_droop(corner, vdd, bench, values, count):
    slopes, dependent = droop_figures(bench.droop, values)
    print(f"hold droop at {corner}: vdd {vdd:.2f} V, top plate with its DAC half, over {DROOP_WINDOW * 1e6:.0f} us of hold")
    print(f"  {'plate':>6} {'vin':>5} {'mV/us':>9}")
    for (plate, level), slope in sorted(slopes.items()):
        print(f"  {plate:6.2f} {level:5.2f} {slope:9.4f}")
    for plate, (tracked, early, settled) in bench.returns:
        print(f"  held step with vin at {plate:.2f} V: {(values[early] - values[tracked]) * 1e3:+.3f} mV after "
              f"{HOLD_DELAY * 1e9:.0f} ns, {(values[settled] - values[tracked]) * 1e3:+.3f} mV after {DROOP_MOVE * 1e9:.0f} ns")
    failed = False
    for plate, part in dependent.items():
        miss = abs(part) > DROOP_LIMIT
        failed |= miss
        print(f"  input-dependent part at the plate at {plate:.2f} V: {part:+.4f} mV/us, limit {DROOP_LIMIT} mV/us"
              f"{'  misses' if miss else ''}")
    return failed


def report_startup(corner, vdd, ramp, bench, values, count):
    limit = vdd + MARGIN
    print(f"power-up at {corner}: vdd {vdd:.2f} V in {ramp * 1e6:g} us, stress limit {limit:.2f} V")
    failed = report_pairs(bench, values, limit, count)
    for name, _, state, _, level in bench.tracking:
        error = values[name] - level
        miss = abs(error) > SETTLE_LIMIT
        failed |= miss
        print(f"  first sample after power-up with sample {state}, vin {level:.2f} V: tracking error "
              f"{error * 1e3:+.3f} mV, limit {SETTLE_LIMIT * 1e3:.1f} mV{'  misses' if miss else ''}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.stress")
    parser.add_argument("--corner", action="append", choices=("typical", "slow", "fast", "fast_lowv"),
                        help="corner header under build/corners (default: fast and fast_lowv)")
    parser.add_argument("--startup", action="append", choices=("typical", "slow", "fast", "fast_lowv", "none"),
                        help="corners of the power-up deck (default: slow and fast)")
    parser.add_argument("--worst", type=int, default=1, help="pairs listed per stimulus")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(DEFAULT_CORNERS)
    startups = [corner for corner in arguments.startup or STARTUP_CORNERS if corner != "none"]
    runs = [(corner, (run_startup, corner, ramp), report_startup) for ramp in reversed(STARTUP_RAMPS) for corner in startups]
    runs += [(corner, (run_corner, corner), report) for corner in corners]
    runs += [(corner, (run_droop, corner), report_droop) for corner in corners]
    failed = False
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(*call) for _, call, _ in runs]
        for (corner, _, show), job in zip(runs, jobs):
            try:
                result = job.result()
            except StressError as error:
                print(f"corner {corner}: cannot run: {error}")
                failed = True
                continue
            failed |= show(*result, arguments.worst)
    print("stress: FAIL" if failed else "stress: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
