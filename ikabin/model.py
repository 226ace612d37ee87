"""Parameters and runs of the real-number model (rtl/ikabin_model.sv)."""

import math
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ikabin.measure import BITS, UNITS

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build/rtl/ikabin_model"
CAPACITORS = BITS - 1
HALF_UNITS = sum(UNITS)
PERIOD = 62.5e-9
BOLTZMANN = 1.380649e-23

# an ideal top plate carries this much besides its array, in units
IDEAL_PARASITIC_UNITS = 0.0

# inputs within 1 uV count as unresolved and keep the latch's state; 1 mV resolves in
# under 10 ns of the 31 ns, so the true window is far smaller and the rule acts at ties only
UNRESOLVED_V = 1e-6

TIMEOUT = 600


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    """Model parameters. Arrays over levels have side 0 for topp and side 1 for topn."""

    levels: np.ndarray                     # differential inputs of the tables, rising (V)
    held_error: np.ndarray                 # (2, levels): held top plate less vcm +- input/2 (V)
    step: np.ndarray                       # (2, levels, 11): settled fall of a top plate when ck switches (V)
    tau: np.ndarray                        # (2, levels, 11): time constant of that step (s), 0 for none
    drift: np.ndarray                      # (2, levels, 11): change of the side that does not switch after dk (V)
    commons: np.ndarray                    # common modes of the comparator tables, rising (V)
    threshold: np.ndarray                  # (2, commons): threshold after a decision of 0 and after 1 (V)
    noise: np.ndarray                      # (commons,): comparator noise sigma (V)
    ktc_v: float = 0.0                     # differential kT/C sigma of the held input (V)
    vref: float = 1.0
    vcm: float = 0.5
    period: float = PERIOD
    settle: float = PERIOD / 2             # from a switch to the next decision (s)
    unresolved_v: float = UNRESOLVED_V
    notes: dict = field(default_factory=dict)

    def check(self):
        levels = len(self.levels)
        commons = len(self.commons)
        shapes = {
            "held_error": (self.held_error, (2, levels)),
            "step": (self.step, (2, levels, CAPACITORS)),
            "tau": (self.tau, (2, levels, CAPACITORS)),
            "drift": (self.drift, (2, levels, CAPACITORS)),
            "threshold": (self.threshold, (2, commons)),
            "noise": (self.noise, (commons,)),
        }
        for name, (value, shape) in shapes.items():
            if np.shape(value) != shape:
                raise ModelError(f"{name} has shape {np.shape(value)}, not {shape}")
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{name} holds a value that is not finite")
        if not 1 <= levels <= 16 or not 1 <= commons <= 16:
            raise ModelError(f"{levels} levels and {commons} common modes; 1 to 16 of each")
        if np.any(np.diff(self.levels) <= 0) or np.any(np.diff(self.commons) <= 0):
            raise ModelError("levels and common modes must rise")
        if np.any(self.step <= 0) or np.any(self.tau < 0) or np.any(self.noise < 0) or self.ktc_v < 0:
            raise ModelError("steps must be positive, and time constants and noise not negative")
        for name in ("ktc_v", "vref", "vcm", "period", "settle", "unresolved_v"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not finite")
        return self

    def text(self):
        """The parameter file that the model reads."""
        self.check()
        lines = [
            "ikabin_model 1",
            f"vref {self.vref:.9g}",
            f"vcm {self.vcm:.9g}",
            f"period {self.period:.9g}",
            f"settle {self.settle:.9g}",
            f"ktc {self.ktc_v:.9g}",
            f"unresolved {self.unresolved_v:.9g}",
            f"levels {len(self.levels)}",
        ]
        for j, level in enumerate(self.levels):
            values = [level, *self.held_error[:, j]]
            for table in (self.step, self.tau, self.drift):
                values += [*table[0, j], *table[1, j]]
            lines.append("level " + " ".join(f"{value:.9g}" for value in values))
        lines.append(f"commons {len(self.commons)}")
        for j, common in enumerate(self.commons):
            values = (common, self.threshold[0, j], self.threshold[1, j], self.noise[j])
            lines.append("common " + " ".join(f"{value:.9g}" for value in values))
        lines.append("end")
        return "\n".join(lines) + "\n"

    def quiet(self):
        """The same converter with no noise draws."""
        return replace(self, noise=np.zeros_like(self.noise), ktc_v=0.0)


def read_parameters(text):
    """A parameter file back into Parameters."""
    tokens = text.split()
    position = 0

    def take(word=None):
        nonlocal position
        if position >= len(tokens):
            raise ModelError("the parameter file ends early")
        token = tokens[position]
        position += 1
        if word is not None and token != word:
            raise ModelError(f"the parameter file has {token!r} where {word!r} belongs")
        return token

    def number():
        token = take()
        try:
            return float(token)
        except ValueError:
            raise ModelError(f"the parameter file has {token!r} where a number belongs") from None

    def count():
        value = number()
        if value != int(value) or not 1 <= value <= 16:
            raise ModelError(f"the parameter file has a count of {value}")
        return int(value)

    take("ikabin_model")
    if number() != 1:
        raise ModelError("unknown parameter file version")
    scalars = {}
    for name in ("vref", "vcm", "period", "settle", "ktc", "unresolved"):
        take(name)
        scalars[name] = number()
    take("levels")
    rows = []
    for _ in range(count()):
        take("level")
        rows.append([number() for _ in range(3 + 6 * CAPACITORS)])
    rows = np.array(rows)
    tables = rows[:, 3:].reshape(len(rows), 3, 2, CAPACITORS).transpose(1, 2, 0, 3)
    take("commons")
    commons = np.array([[number() for _ in range(4)] for _ in range(count()) if take("common")])
    take("end")
    return Parameters(
        levels=rows[:, 0], held_error=rows[:, 1:3].T, step=tables[0], tau=tables[1], drift=tables[2],
        commons=commons[:, 0], threshold=commons[:, 1:3].T, noise=commons[:, 3],
        ktc_v=scalars["ktc"], vref=scalars["vref"], vcm=scalars["vcm"], period=scalars["period"],
        settle=scalars["settle"], unresolved_v=scalars["unresolved"],
    ).check()


def unit_values(unit_scale=None):
    """Per-capacitor sizes of both halves, in units, from per-unit factors (2 x 1070, or 2140 flat)."""
    if unit_scale is None:
        return np.tile(np.array(UNITS, dtype=float), (2, 1))
    scale = np.asarray(unit_scale, dtype=float)
    if scale.size != 2 * HALF_UNITS or not np.all(np.isfinite(scale)) or np.any(scale <= 0):
        raise ModelError(f"a unit scale needs {2 * HALF_UNITS} positive factors, got {scale.size}")
    scale = scale.reshape(2, HALF_UNITS)
    edges = np.cumsum((0, *UNITS))
    return np.array([[scale[side, edges[k]:edges[k + 1]].sum() for k in range(CAPACITORS)] for side in range(2)])


def nominal_parameters(units=UNITS, unit_scale=None, noise_v=0.0, offset_v=0.0):
    """An ideal converter: steps of the capacitor sizes at vref = 1.0 V, with no settling error or drift."""
    if len(units) != CAPACITORS or min(units) <= 0:
        raise ModelError(f"need {CAPACITORS} positive capacitor sizes, got {units}")
    sizes = np.tile(np.array(units, dtype=float), (2, 1))
    if unit_scale is not None:
        if tuple(units) != UNITS:
            raise ModelError("a unit scale applies to the design's capacitor sizes only")
        sizes = unit_values(unit_scale)
    vref = 1.0
    total = sizes.sum(axis=1, keepdims=True) + IDEAL_PARASITIC_UNITS
    step = (vref * sizes / total)[:, None, :]
    return Parameters(
        levels=np.array([0.0]),
        held_error=np.zeros((2, 1)),
        step=step,
        tau=np.zeros((2, 1, CAPACITORS)),
        drift=np.zeros((2, 1, CAPACITORS)),
        commons=np.array([0.0]),
        threshold=np.full((2, 1), float(offset_v)),
        noise=np.array([float(noise_v)]),
        vref=vref,
    ).check()


def set_scale(seed, sigma=0.05):
    """Per-unit factors of one capacitor set: both halves, 1070 units each, unit sigma as a fraction."""
    generator = np.random.default_rng(seed)
    scale = 1.0 + sigma * generator.standard_normal((2, HALF_UNITS))
    if np.any(scale <= 0):
        raise ModelError(f"sigma {sigma} gives a unit of negative size")
    return scale


def scaled(parameters, unit_scale):
    """The measured parameters with each capacitor's units scaled, and the top plate's total with them."""
    sizes = unit_values(unit_scale)
    design = np.array(UNITS, dtype=float)

    # the share of the array in the top plate's capacitance, from the measured steps
    share = parameters.step.sum(axis=2).mean(axis=1) / parameters.vref
    growth = (sizes.sum(axis=1) - design.sum()) / design.sum()
    total = 1.0 + share * growth
    factor = sizes / design / total[:, None]
    return replace(parameters, step=parameters.step * factor[:, None, :]).check()


def ktc_sigma(temperature_c, top_plate_f):
    """Differential kT/C of both top plates."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / top_plate_f)


def convert(parameters, inputs_v, seed, folder):
    """Decision words (bit k = dk) of the model for differential inputs in volts."""
    if not BINARY.is_file():
        raise ModelError(f"the model binary {BINARY} is missing; run make model")
    inputs_v = np.asarray(inputs_v, dtype=float).ravel()
    if not np.all(np.isfinite(inputs_v)):
        raise ModelError("an input is not finite")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = {key: folder / f"model_{key}.txt" for key in ("params", "inputs", "words")}
    names["params"].write_text(parameters.text())
    np.savetxt(names["inputs"], inputs_v, fmt="%.12e")
    names["words"].unlink(missing_ok=True)
    command = [str(BINARY), *(f"+{key}={path}" for key, path in names.items()), f"+seed={int(seed)}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran past {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    if done.returncode != 0 or "conversions" not in log:
        raise ModelError(f"the model failed (exit {done.returncode}): {log.strip()[-400:]}")
    words = read_words(names["words"].read_text())
    if len(words) != len(inputs_v):
        raise ModelError(f"the model gave {len(words)} words for {len(inputs_v)} inputs")
    return words


def read_words(text):
    """A decision stream, one word a line as three hex digits."""
    words = []
    for number, line in enumerate(text.split(), 1):
        if len(line) != 3:
            raise ModelError(f"word {number} is not three hex digits: {line!r}")
        try:
            words.append(int(line, 16))
        except ValueError:
            raise ModelError(f"word {number} is not three hex digits: {line!r}") from None
    return np.array(words, dtype=int)


def rows(words):
    """Decision words as 0/1 rows with column k holding dk, as ikabin.measure reads them."""
    words = np.asarray(words, dtype=int)
    return (words[:, None] >> np.arange(BITS)) & 1
