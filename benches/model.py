import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.conversion import KIT_CELLS, ROOT, RunError, kept_rows, link_sequencer, simulate
from benches.supply_ripple import deck as converter_deck, level_sources
from ikabin import measure, model

LEVELS = (-0.9, -0.54, -0.18, 0.18, 0.54, 0.9)
DC_RUNS = ((0, 3), (3, 6))

# the agreement is judged a third of an LSB inside each level, toward mid-scale, so that no input
# sets a parameter and each one lies between two measured levels, where the model interpolates
NOMINAL_LSB = 2.0 / 1024
AGREEMENT_SHIFT = NOMINAL_LSB / 3

# the ends of the top plates' common mode in a conversion; thresholds searched at 0.25 V as well
# lay within 0.14 mV of the line between these two at every corner
COMMONS = (0.03, 0.5)
VCM = 0.5
PERIOD = model.PERIOD
# MODEL_WORKERS lowers the ngspice runs at once on a machine shared with other work
WORKERS = int(os.environ.get("MODEL_WORKERS", "4"))

CONVERSION = 16 * PERIOD

# edges of the logic outputs behind the clock buffer, the bridges and the 0.3 ns of d_cosim
RISING = 0.9e-9
FALLING = 32.2e-9
EDGE = 0.2e-9

# planned decisions assume 21 units (about 50 fF) of top-plate parasitic, near the array
# share of 0.979 to 0.982 that the DAC decks measure, so that they follow the transistors'
PLANNED_PARASITIC_UNITS = 21

# a step under this size gives no time constant of its own
SMALLEST_TIMED_STEP = 5e-3

# cap_cmim of the cdac unit: area density at cap typ and perimeter term, which the
# kit's corners leave alone
UNIT_SIDE_UM = 1.2
AREA_F_PER_UM2 = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
PERIMETER_F_PER_UM = 0.04e-15

# band-limited Gaussian calibration input and the -1 dBFS sine
CALIBRATION_SIGMA = 0.3
CALIBRATION_BAND = 0.25
PHASE_CONVERSIONS = 65536
SINE_SAMPLES = 4096
SINE_CYCLES = 1499
SINE_AMPLITUDE = 10 ** (-1 / 20)
CALIBRATION_SEED = 2024
SINE_SEED = 7


def planned_words(level, parasitic_units=PLANNED_PARASITIC_UNITS):
    """Decisions of an ideal array with a typical top-plate parasitic, d11 first in the list."""
    sizes = np.array(measure.UNITS, dtype=float)
    unit = 1.0 / (sizes.sum() + parasitic_units)
    top = [VCM + level / 2, VCM - level / 2]
    decisions = []
    for n in range(11, -1, -1):
        decision = int(top[0] > top[1])
        decisions.append(decision)
        if n > 0:
            top[0 if decision else 1] -= sizes[n - 1] * unit
    return decisions


def switch_times(decisions, start):
    """Times at which each switch line turns on, for one conversion that starts (tracking) at start."""
    times = {}
    for index, decision in enumerate(decisions[:-1]):
        k = 11 - index
        cycle = 4 + index
        side = "p" if decision else "n"
        times[f"sw{side}b{k - 1}"] = start + cycle * PERIOD + FALLING
    return times


def pulse_points(pieces):
    """PWL points of an active-low switch line from (on, off) pairs; off None holds it on."""
    high = "{vdd}"
    points = [f"0 {high}"]
    for on, off in pieces:
        points += [f"{on:.4e} {high}", f"{on + EDGE:.4e} 0"]
        if off is not None:
            points += [f"{off:.4e} 0", f"{off + EDGE:.4e} {high}"]
    return " ".join(points)


def dac_deck(levels, data):
    """DAC steps and held values: the core with the comparator in reset and the switch lines
    driven in the planned order, one conversion a microsecond, the first a lead-in."""
    sample_fall = 3 * PERIOD + FALLING
    stop = len(levels) * CONVERSION
    sample = [f"0 {{vdd}} {sample_fall:.4e} {{vdd}} {sample_fall + EDGE:.4e} 0"]
    for index in range(1, len(levels)):
        begin = index * CONVERSION
        sample.append(f"{begin + RISING:.4e} 0 {begin + RISING + EDGE:.4e} {{vdd}} "
                      f"{begin + sample_fall:.4e} {{vdd}} {begin + sample_fall + EDGE:.4e} 0")
    lines = [
        "model dac deck, levels " + " ".join(f"{level:+.2f}" for level in levels) + " V",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {KIT_CELLS}",
        f".include {ROOT}/spice/ikabin_core.spice",
        "",
        "* supply, reference and inputs from zero, as in the converter benches",
        "vpower power 0 pwl(0 0 20n 1)",
        "vsupply supply 0 pwl(0 0 20n {vdd})",
        "rsupply supply supply_pin 1",
        "vdda supply_pin vdda 0",
        "vddd supply_pin vddd 0",
        "vreference reference 0 pwl(0 0 20n {vref})",
        "rreference reference vref 10",
        *level_sources(levels),
        "binp input_p_powered 0 v = v(input_p)*v(power)",
        "binn input_n_powered 0 v = v(input_n)*v(power)",
        "rinp input_p_powered vinp 50",
        "rinn input_n_powered vinn 50",
        "vclock clk 0 0",
        "vreset rst_n 0 0",
        "",
        "* logic lines as the sequencer drives them, comparator clock held low",
        "vsample sample 0 pwl(" + " ".join(sample) + ")",
        "vcompclk compclk 0 0",
    ]
    switches = [switch_times(planned_words(level), index * CONVERSION) for index, level in enumerate(levels)]
    for side in "pn":
        for k in range(10, -1, -1):
            name = f"sw{side}b{k}"
            pieces = [(times[name], (index + 1) * CONVERSION + RISING) for index, times in enumerate(switches) if name in times]
            lines.append(f"v{name} {name} 0 pwl({pulse_points(pieces)})" if pieces else f"v{name} {name} 0 {{vdd}}")
    lines += [
        "",
        "xcore vinp vinn vref clk rst_n clk_logic rst_logic_n sample compclk",
        "+ swpb10 swpb9 swpb8 swpb7 swpb6 swpb5 swpb4 swpb3 swpb2 swpb1 swpb0",
        "+ swnb10 swnb9 swnb8 swnb7 swnb6 swnb5 swnb4 swnb3 swnb2 swnb1 swnb0",
        "+ compp compn vdda vddd 0 ikabin_core",
        "",
        ".save v(xcore.topp) v(xcore.topn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        # steps of up to 10 ns between the edges moved no step or held value by more than 2 uV
        # against 1 ns steps at the typical corner, and cut the run by a third
        f"tran 1n {stop:.4e} {CONVERSION:.4e} 10n uic",
        f"wrdata {data} v(xcore.topp) v(xcore.topn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_top_plates(path):
    """Time, topp and topn from a wrdata file of one scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 3 or len(data) < 100:
        raise measure.MeasurementError(f"{path}: expected three columns of top-plate data, got {data.shape}")
    order = np.argsort(data[:, 0], kind="stable")
    return data[order].T


def time_constant(times, values, start, before, after):
    """Time constant and start of an exponential step from its 50% and 10% remaining errors."""
    if abs(before - after) < SMALLEST_TIMED_STEP:
        return math.nan, math.nan
    window = (times >= start) & (times <= start + PERIOD / 2)
    error = (values[window] - after) / (before - after)
    found = []
    for fraction in (0.5, 0.1):
        below = np.nonzero(error <= fraction)[0]
        if not len(below) or below[0] == 0:
            raise measure.MeasurementError(f"the step at {start * 1e9:.1f} ns never falls to {fraction:.0%} of its size")
        index = below[0]
        t = times[window]
        found.append(np.interp(fraction, [error[index], error[index - 1]], [t[index], t[index - 1]]))
    tau = (found[1] - found[0]) / math.log(5)
    return tau, found[0] - tau * math.log(2)


def dac_measure(path, level, start):
    """Held error, settled steps, time constants and drift of the conversion of one level that starts at start."""
    times, top_p, top_n = read_top_plates(path)
    decisions = planned_words(level)
    instants = start + (4 + np.arange(12)) * PERIOD + RISING
    if times[0] > instants[0] or times[-1] < instants[-1]:
        raise measure.MeasurementError(f"{path}: the data end before the last decision")
    tops = np.array([np.interp(instants, times, top_p), np.interp(instants, times, top_n)])
    held_error = tops[:, 0] - np.array([VCM + level / 2, VCM - level / 2])
    step = np.full((2, 11), math.nan)
    tau = np.full((2, 11), math.nan)
    drift = np.full((2, 11), math.nan)
    settle = []
    for index, decision in enumerate(decisions[:-1]):
        k = 11 - index
        side = 0 if decision else 1
        other = 1 - side
        change = tops[:, index] - tops[:, index + 1]
        step[side, k - 1] = change[side]
        drift[other, k - 1] = -change[other]
        switch = start + (4 + index) * PERIOD + FALLING
        values = top_p if side == 0 else top_n
        tau[side, k - 1], onset = time_constant(times, values, switch, tops[side, index], tops[side, index + 1])
        if math.isfinite(onset):
            settle.append(instants[index + 1] - onset)
    if np.nanmin(step) <= 0:
        raise measure.MeasurementError(f"level {level:+.2f} V: a top plate rose when its capacitor switched")
    return held_error, step, tau, drift, settle


def fill(levels, table, fallback):
    """Values that a level did not measure, from the levels that did, side by side and capacitor by capacitor."""
    table = table.copy()
    for side in range(table.shape[0]):
        for k in range(table.shape[2]):
            known = np.isfinite(table[side, :, k])
            if known.any():
                table[side, ~known, k] = np.interp(np.asarray(levels)[~known], np.asarray(levels)[known], table[side, known, k])
            else:
                table[side, :, k] = fallback[side, k]
    return table


def offset_deck(common):
    """Threshold search without mismatch at one common mode, after a negative and after a positive decision."""
    lines = [
        f"model threshold search at vcm {common} V",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {KIT_CELLS}",
        f".param vcm={common} sampled=0 first=-1",
        ".csparam supply={vdd}",
        f".include {ROOT}/benches/comparator_bench.spice",
        ".control",
        "set num_threads=1",
        "save compp compn",
        "",
        "* 7 steps over +-2.5 mV after a negative decision, then 5 over +-0.5 mV after a positive one,",
        "* both to under 40 uV, because the difference of the two is the comparator's memory, which the calibration sees",
        "* the first decision of each step is taken on the residue that a conversion leaves at this common mode",
        "* a bound that no level has tested is tried once the cell is reached, and a threshold past it",
        "* moves the window there at twice the width, so a threshold in an edge cell is still found",
        "let after_negative = 0",
        "let after_positive = 0",
        "let low = -2.5m",
        "let high = 2.5m",
        "let cell = 5m/128",
        "let side = -1",
        "let failed = 0",
        "while side le 1",
        "  alterparam first = $&side",
        "  let width = high - low",
        "  let low_tested = 0",
        "  let high_tested = 0",
        "  let moves = 0",
        "  while 1",
        "    let edge = 0",
        "    let middle = (low + high)/2",
        "    if high - low < 1.5*cell",
        "      if low_tested = 0",
        "        let edge = -1",
        "        let middle = low",
        "      else",
        "        if high_tested = 0",
        "          let edge = 1",
        "          let middle = high",
        "        else",
        "          break",
        "        end",
        "      end",
        "    end",
        "    set middle = $&middle",
        "    alterparam sampled = $middle",
        "    reset",
        "",
        "    * a transient that stops leaves this, so the search stops too",
        "    let decided = 0",
        "    tran 0.5n 457.25n 0 2n uic",
        "    meas tran early_p find v(compp) at=406.25n",
        "    meas tran early_n find v(compn) at=406.25n",
        "    meas tran high_p find v(compp) at=456.5n",
        "    meas tran high_n find v(compn) at=456.5n",
        "    let early = (early_p gt supply/2) - (early_n gt supply/2)",
        "    if early ne side",
        '      echo "Error: the first decision at $middle V does not have the sign of the step"',
        "    end",
        "    let decided = (high_p gt supply/2) + (high_n gt supply/2)",
        "    if decided ne 1",
        '      echo "Error: no single decision at $middle V"',
        "    end",
        "    let went_p = high_p gt supply/2",
        "    set went_p = $&went_p",
        "    set decided = $&decided",
        "    destroy",
        "    if $decided ne 1",
        "      let failed = 1",
        "      break",
        "    end",
        "    if $went_p > 0",
        "      let high = $middle",
        "      let high_tested = 1",
        "      if edge < 0",
        "        let width = 2*width",
        "        let low = high - width",
        "        let low_tested = 0",
        "        let moves = moves + 1",
        "      end",
        "    else",
        "      let low = $middle",
        "      let low_tested = 1",
        "      if edge > 0",
        "        let width = 2*width",
        "        let high = low + width",
        "        let high_tested = 0",
        "        let moves = moves + 1",
        "      end",
        "    end",
        "    if moves > 5",
        '      echo "Error: no threshold after five moves of the search window"',
        "      let failed = 1",
        "      break",
        "    end",
        "  end",
        "  if failed = 1",
        "    break",
        "  end",
        "  if side < 0",
        "    let after_negative = (low + high)/2",
        "    let low = after_negative - 0.5m",
        "    let high = after_negative + 0.5m",
        "    let cell = 1m/32",
        "  else",
        "    let after_positive = (low + high)/2",
        "  end",
        "  let side = side + 2",
        "end",
        "let memory_mv = (after_negative - after_positive)*1e3",
        "print after_negative after_positive memory_mv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(common):
    """The comparator_noise estimate at one common mode."""
    bench = (ROOT / "benches/comparator_noise_bench.spice").read_text()

    # an extracted front end is flat, so its comparator's nets carry the instance path in their names
    if "xcomparator_first_p" in Path(os.environ["SIGNOFF_NETLIST"]).read_text():
        bench = bench.replace("xfrontend.xcomparator.", "xfrontend.xcomparator_")
    return "\n".join([
        f"model comparator noise at vcm {common} V",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {KIT_CELLS}",
        f".param vcm={common}",
        "xdacp topp vref vref vref vref vref vref vref vref vref vref vref cdac",
        "xdacn topn vref vref vref vref vref vref vref vref vref vref vref cdac",
        bench,
        ".end",
    ]) + "\n"


def block_decks():
    """(name, deck) of every block deck."""
    decks = []
    for first, last in DC_RUNS:
        levels = [LEVELS[max(first - 1, 0)], *LEVELS[first:last]]
        decks.append((f"model_dac{first}", dac_deck(levels, f"model_dac{first}.txt")))
    for index, common in enumerate(COMMONS):
        decks.append((f"model_offset{index}", offset_deck(common)))
        decks.append((f"model_noise{index}", noise_deck(common)))
    return decks


def agreement_inputs(levels=LEVELS, shift=AGREEMENT_SHIFT):
    """Each level moved toward mid-scale by shift, on a 2 uV grid."""
    levels = np.asarray(levels, dtype=float)
    if not levels.size or not np.all(np.isfinite(levels)) or not shift > 0 or np.any(np.abs(levels) <= shift):
        raise measure.MeasurementError(f"levels {levels.tolist()} cannot each move {shift} V toward mid-scale")

    # the input sources write each side to 1 uV, so the model gets the differential that they hold
    return np.round((levels - np.sign(levels) * shift) / 2, 6) * 2


def led_in(inputs):
    """The inputs of each run of DC_RUNS after one lead-in conversion at the input before the run."""
    return [[inputs[max(first - 1, 0)], *inputs[first:last]] for first, last in DC_RUNS]


def transistor_decks(inputs):
    """(name, deck, kept conversions) of the DC inputs, each run led in by the input before it."""
    decks = []
    for (first, last), run in zip(DC_RUNS, led_in(inputs)):
        title = f"model agreement, DC inputs {first} to {last - 1}"
        decks.append((f"model_dc{first}", converter_deck(title, run), last - first))
    return decks


def modelled_codes(parameters, inputs, folder):
    """Unrounded codes of the model without noise draws, in the runs and lead-ins of the transistor decks."""
    runs = led_in(inputs)
    words = model.convert(parameters.quiet(), np.concatenate(runs), 1, folder)
    kept = np.concatenate([np.arange(1, len(run)) + sum(map(len, runs[:index])) for index, run in enumerate(runs)])
    return measure.reconstruct(model.rows(words[kept]))


def run_all(folder, decks):
    """Run (name, deck) pairs on WORKERS threads, one ngspice each, in order of submission."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [(name, pool.submit(simulate, folder, name, text)) for name, text in decks]
    failures = [f"{name}: {job.exception()}" for name, job in jobs if job.exception()]
    if failures:
        raise RunError("; ".join(failures))
    return {name: job.result() for name, job in jobs}


def top_plate_capacitance(header_text, share):
    """One top plate's capacitance from the corner's unit capacitor and the array's measured share."""
    found = re.search(r"cornerCAP\.lib\s+cap_(typ|bcs|wcs)\b", header_text)
    if not found:
        raise measure.MeasurementError("the corner header names no cap_cmim corner")
    unit = AREA_F_PER_UM2[found[1]] * UNIT_SIDE_UM ** 2 + PERIMETER_F_PER_UM * 4 * UNIT_SIDE_UM
    return unit * model.HALF_UNITS / share


def block_parameters(folder, logs):
    """Model parameters from the logs and files of the block decks."""
    folder = Path(folder)
    held = np.zeros((2, len(LEVELS)))
    step = np.zeros((2, len(LEVELS), 11))
    tau = np.zeros((2, len(LEVELS), 11))
    drift = np.zeros((2, len(LEVELS), 11))
    settle = []
    for first, last in DC_RUNS:
        for index in range(first, last):
            start = (index - first + 1) * CONVERSION
            measured = dac_measure(folder / f"model_dac{first}.txt", LEVELS[index], start)
            held[:, index], step[:, index], tau[:, index], drift[:, index], times = measured
            settle += times
    measured_step = step.copy()
    nominal = model.nominal_parameters(noise_v=0.0).step[:, 0, :]
    gain = np.nanmedian(step / nominal[:, None, :])
    step = fill(LEVELS, step, nominal * gain)
    fallback_tau = np.full((2, 11), np.nanmedian(tau)) if np.isfinite(tau).any() else np.zeros((2, 11))
    tau = fill(LEVELS, tau, fallback_tau)
    drift = fill(LEVELS, drift, np.zeros((2, 11)))
    settle_s = float(np.median(settle)) if settle else PERIOD / 2

    # the tables hold the full step, which the model settles again
    step = step / np.where(tau > 0, 1 - np.exp(-settle_s / np.where(tau > 0, tau, 1.0)), 1.0)

    threshold = np.zeros((2, len(COMMONS)))
    noise = np.zeros(len(COMMONS))
    for index in range(len(COMMONS)):
        text = logs[f"model_offset{index}"]
        threshold[:, index] = measure.figure(text, "after_negative"), measure.figure(text, "after_positive")
        noise[index] = measure.figure(logs[f"model_noise{index}"], "noise_uv") * 1e-6

    share = step.sum(axis=2).mean() / float(os.environ.get("SIGNOFF_VREF", "1.0"))
    capacitance = top_plate_capacitance(Path(os.environ["SIGNOFF_HEADER"]).read_text(), share)
    temperature = float(os.environ["SIGNOFF_TEMP"])
    return model.Parameters(
        levels=np.array(LEVELS),
        held_error=held,
        step=step,
        tau=tau,
        drift=drift,
        commons=np.array(COMMONS),
        threshold=threshold,
        noise=noise,
        ktc_v=model.ktc_sigma(temperature, capacitance),
        vref=float(os.environ.get("SIGNOFF_VREF", "1.0")),
        vcm=VCM,
        settle=settle_s,
        notes={"top_plate_f": capacitance, "array_share": share, "measured_step": measured_step},
    ).check()


def measure_blocks(folder):
    """Run the block decks alone and return the model's parameters; for other command benches."""
    folder = Path(folder)
    logs = run_all(folder, block_decks())
    return block_parameters(folder, logs)


def print_parameters(parameters):
    print(f"parameters: top plate {parameters.notes['top_plate_f'] * 1e15:.1f} fF, array share {parameters.notes['array_share']:.5f}, "
          f"kT/C {parameters.ktc_v * 1e6:.1f} uV, settle {parameters.settle * 1e9:.2f} ns")
    for index, level in enumerate(parameters.levels):
        print(f"level {level:+.2f} V held error p {parameters.held_error[0, index] * 1e3:+.3f} mV n {parameters.held_error[1, index] * 1e3:+.3f} mV")
        for side, name in enumerate("pn"):
            print(f"  steps {name} mV " + " ".join(f"{value * 1e3:.3f}" for value in parameters.step[side, index]))
            print(f"  tau {name} ns " + " ".join(f"{value * 1e9:.2f}" for value in parameters.tau[side, index]))
            print(f"  drift {name} uV " + " ".join(f"{value * 1e6:+.1f}" for value in parameters.drift[side, index]))
    for index, common in enumerate(parameters.commons):
        memory = parameters.threshold[0, index] - parameters.threshold[1, index]
        print(f"common {common:.2f} V threshold after 0 {parameters.threshold[0, index] * 1e3:+.3f} mV "
              f"after 1 {parameters.threshold[1, index] * 1e3:+.3f} mV memory {memory * 1e3:+.3f} mV "
              f"noise {parameters.noise[index] * 1e6:.1f} uV")


def step_spread(measured):
    """Largest less smallest measured step of each side and capacitor over the levels, as a fraction of
    their mean, from a (2, levels, 11) table with nan where a level did not switch it; nan below two levels."""
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 3 or measured.shape[0] != 2 or measured.shape[2] != model.CAPACITORS:
        raise measure.MeasurementError(f"a step table of shape {measured.shape} is not (2, levels, {model.CAPACITORS})")
    known = np.isfinite(measured)
    if np.isinf(measured).any() or np.any(measured[known] <= 0):
        raise measure.MeasurementError("a measured step is infinite or not positive")
    spread = np.full((2, model.CAPACITORS), math.nan)
    for side in range(2):
        for k in range(model.CAPACITORS):
            values = measured[side, known[side, :, k], k]
            if len(values) >= 2:
                spread[side, k] = (values.max() - values.min()) / values.mean()
    if not np.isfinite(spread).any():
        raise measure.MeasurementError("no step was measured at two levels")
    return spread


def print_step_spread(measured):
    """The spread of every step, and the largest as a figure."""
    spread = step_spread(measured)
    counts = np.isfinite(measured).sum(axis=1)
    print("step spread over the levels that switched it, % of its mean (levels)")
    for k in range(model.CAPACITORS):
        print(f"  c{k + 1:<2d} " + "  ".join(
            f"{name} " + (f"{spread[side, k] * 100:6.2f} ({counts[side, k]})" if math.isfinite(spread[side, k]) else f"     - ({counts[side, k]})")
            for side, name in enumerate("pn")))
    side, k = np.unravel_index(np.nanargmax(spread), spread.shape)
    print(f"largest step spread: c{k + 1} on side {'pn'[side]}")
    print(f"step_spread = {spread[side, k]:.4f}")


def agreement(modelled, transistor):
    """Largest difference between two lists of unrounded codes, in LSB."""
    modelled, transistor = np.asarray(modelled, dtype=float), np.asarray(transistor, dtype=float)
    if modelled.shape != transistor.shape or not len(modelled) or not np.all(np.isfinite(modelled + transistor)):
        raise measure.MeasurementError(f"code lists of {modelled.shape} and {transistor.shape} cannot be compared")
    return float(np.max(np.abs(modelled - transistor)))


def calibration_input(seed, count):
    """Band-limited Gaussian noise of CALIBRATION_SIGMA, clipped to the input range."""
    generator = np.random.default_rng(seed)
    spectrum = np.fft.rfft(generator.standard_normal(count))
    spectrum[int(CALIBRATION_BAND * len(spectrum)):] = 0
    values = np.fft.irfft(spectrum, count)
    return np.clip(values * CALIBRATION_SIGMA / values.std(), -1.0, 1.0)


def model_sndr(parameters, folder):
    """SNDR of a -1 dBFS sine after one start-up calibration, on the model with its noise draws."""
    from ikabin import calibration

    words = model.convert(parameters, calibration_input(CALIBRATION_SEED, 3 * PHASE_CONVERSIONS), CALIBRATION_SEED, folder)
    result = calibration.calibrate(words)

    # after cal_error the engine keeps the design weights, and so does this figure
    if result.error:
        print(f"calibration: cal_error ({result.reason}), design weights kept")
    phase = 2 * math.pi * SINE_CYCLES * np.arange(SINE_SAMPLES) / SINE_SAMPLES + 0.3
    sine = model.convert(parameters, SINE_AMPLITUDE * np.sin(phase), SINE_SEED, folder)
    codes = calibration.codes(sine, result.weights)
    print("weights " + " ".join(str(int(weight)) for weight in result.weights))

    # the record for the datasheet's spectrum
    np.savetxt(Path(folder) / "model_sine_codes.txt", codes, fmt="%d", header=f"cycles {SINE_CYCLES}")
    design = measure.sinad_db(calibration.codes(sine, calibration.design_weights()), SINE_CYCLES)
    print(f"the design weights give {design:.2f} dB on the same sine")
    return measure.sinad_db(codes, SINE_CYCLES)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = time.monotonic()
    link_sequencer(folder)
    try:
        inputs = agreement_inputs()
        dc = transistor_decks(inputs)
        logs = run_all(folder, [(name, text) for name, text, _ in dc] + block_decks())
        parameters = block_parameters(folder, logs)
        (folder / "model_parameters.txt").write_text(parameters.text())
        print_parameters(parameters)
        print_step_spread(parameters.notes["measured_step"])

        rows = np.vstack([kept_rows(logs[name], name, count)[0] for name, _, count in dc])
        transistor = measure.reconstruct(rows)
        modelled = modelled_codes(parameters, inputs, folder)
        for value, ours, theirs in zip(inputs, modelled, transistor):
            print(f"input {value:+.6f} V model {ours:.3f} transistors {theirs:.3f} difference {ours - theirs:+.3f}")
        print(f"agreement_lsb = {agreement(modelled, transistor):.3f}")

        try:
            from ikabin import calibration  # noqa: F401
        except ImportError:
            print("sndr: not run, ikabin.calibration is not there")
        else:
            print(f"sndr_db = {model_sndr(parameters, folder):.2f}")
    except (RunError, measure.MeasurementError, model.ModelError) as error:
        sys.exit(f"model: {error}")
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"model bench: {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes, {(time.monotonic() - started) / 60:.1f} minutes of wall time")


if __name__ == "__main__":
    main()
