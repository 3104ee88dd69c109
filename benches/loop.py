import argparse
import json
import re
import resource
import time
from pathlib import Path

import numpy as np

from aurtx import bench, deck, loop_measure, measure, spice

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
MODULUS = {0: 12, 1: 14, 2: 16}
LOCK_WINDOW = (0.6, 1.15)
VECTORS = "v(ref) v(fb) v(xpll.ring) v(xpll.vctrl) v(xpll.xlpf.c1top) i(vdd)"
FITTED = ("vco", "div2", "divm")
SETTLING_BLOCKS = ("transistor pfd, cp, ota, lpf, bias, iref and clkout; ring and dividers behavioural, fitted, "
                   "with their clock outputs held low")

# the settling run has no transistor ring, so its step follows the reference and pump edges. 100 ps
# read the same errors within 2 ps at tt as 25 ps with the fitted ring's waves, in a fifth of the time
SETTLING_STEP = 100e-12
TRANSISTOR_BLOCKS = "every block on transistors"

# at 25 ps the divider's simulated delay moves with the time grid, and at ff the closed run's error
# wandered 6.08 ps over its last ten cycles; at 10 ps it held within 1.03 ps, at 1.6 times the CPU
CLOSED_STEP = 10e-12

# the run on transistors alone reads the static phase over ten cycles, which count only once they hold
# within STATIC_SPAN
LOCK_CYCLES = 10
STATIC_SPAN = 2e-12

# the step run holds two cycles in lock before its step and reads twelve after it. at tt the error had
# come back by 95 % of the step by then, and the model and the transistors stood furthest apart at the
# eighth cycle after it
STEP_INDEX = 2
STEP = 600e-12
STEP_CYCLES = 12

# short closed runs find the zero-charge phase by secant on the error's drift over two cycles, which
# the proportional path sets to about a third of the phase offset
PHASE_TRIALS = 3
DRIFT_CYCLES = 2
DRIFT_PROBE = 5e-12

# a closed run ends this long after its last reference edge, which leaves room for that edge's fb edge
RUN_TAIL = 2e-9

# the pump trim's reset code, the pump's current as the fit characterised it
DEFAULT_TRIM = 8
TRIM_BITS = 5

# the held ring is read once the start's kick on vctrl has spread onto C1 through R1, about 80 ns.
# The closed runs pump from time zero, since releasing hold kicks vctrl by about 0.6 mV, and their
# ten cycles start at the first fb edge after LEAD_AFTER, once the ring has settled from its start
HELD_STOP = 120e-9
SETTLED_WINDOW = 83e-9
HELD_SPREAD = 1.5e-3
LEAD_AFTER = 65e-9

# the fitted divider holds fb low for its first two counts
FB_FIRST_COUNT = 2

# the model settles to 1 ps within 160 cycles from 30 mV off its lock at tt and ss
MODEL_LEAD_CYCLES = 400


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def report(name, value, unit_format, run):
    print(f"{name} = {unit_format.format(value)}")
    print(f"  from the {run} run")


def fitted_blocks(fit, band, nsel):
    """Behavioural ring and dividers holding the fit's tuning curve of one band and its divider delay."""
    ghz = [value / 1e9 for value in fit["ring"]["f_hz"][band]]
    vctrl = fit["ring"]["vctrl_v"]
    texts = {}
    for block in FITTED:
        text = (ROOT / "benches/behavioural" / f"{block}_fitted.spice").read_text()
        texts[block] = text.format(vctrl=" ".join(f"{value:.6g}" for value in vctrl),
                                   ghz=" ".join(f"{value:.9g}" for value in ghz),
                                   delay=f"{fit['divider']['delay_s'][str(nsel)]:.6e}")
    return texts


def netlist_with(environment, folder, texts):
    """The cells file with the named subcircuits replaced by the given texts."""
    text = Path(environment.netlist).read_text()
    for block, replacement in texts.items():
        text, count = re.subn(rf"(?ims)^\.subckt\s+{block}\s.*?^\.ends\b[^\n]*\n", "", text)
        if count != 1:
            raise ValueError(f"{environment.netlist} holds {count} subcircuits named {block}")
        text += replacement + "\n"
    path = Path(folder) / "cells_fitted.spice"
    path.write_text(text)
    return path


def reference_source(vdd, rising_edges):
    """A 50 % reference with the given rising edges, from a PWL source through 200 ohm."""
    toggles = []
    for edge in rising_edges:
        toggles += [edge, edge + PERIOD / 2]
    points = [(t, level * vdd) for t, level in deck.steps(0, toggles)]
    return [f"vref ref_src 0 {deck.wave(points)}", "rref ref_src ref 200"]


def top_ports(path=ROOT / "blocks/aurtx.spice"):
    found = re.search(r"(?im)^\.subckt\s+aurtx\s+(.*(?:\n\+.*)*)", Path(path).read_text())
    if not found:
        raise ValueError(f"{path} holds no subcircuit aurtx")
    return found.group(1).replace("\n+", " ").split()


def trim_setting(fit, nsel, band, code=None, ports=None):
    """The pump trim code the loop runs at, None where the top has no trim pins.

    Without a code given it is the code the calibration chooses in that band. A top without trim
    pins runs the pump as the fit characterised it, which is the default code alone.
    """
    ports = top_ports() if ports is None else ports
    if "trim0" not in ports:
        if code not in (None, DEFAULT_TRIM):
            raise ValueError(f"trim code {code} asked for, but the top has no trim pins")
        return None
    if code is None:
        from model.calibration import trim_code
        code = trim_code(fit, nsel, band)
    if code not in range(1 << TRIM_BITS):
        raise ValueError(f"trim code {code!r} is not 0 to {(1 << TRIM_BITS) - 1}")
    return int(code)


def model_pins(trim):
    return {} if trim is None else {"trim": trim}


def deck_text(environment, netlist, band, nsel, stop, held=("preset", "hold"), release=None, ref_edges=(),
              ic=None, wrdata=None, step_max=10e-12, clk_en=1, trim=None):
    """The analog top with its code pins, the held pins high until release, and the reference."""
    vdd = environment.vdd
    ports = top_ports()
    lines = [*deck.head("aurtx loop", environment.header, deck.STANDARD_CELLS, netlist,
                        ROOT / "blocks/aurtx.spice", options="method=trap klu"),
             f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}"]

    # code pins through kit inverters
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update(nsel0=nsel & 1, nsel1=(nsel >> 1) & 1, preset=0, hold=0, pd=0, fast=0, clk_en=clk_en)
    if "trim0" in ports:
        if trim is None:
            raise ValueError("the top has trim pins and no trim code is given")
        levels.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(TRIM_BITS)}, level=0)
    elif trim is not None:
        raise ValueError(f"trim code {trim} given, but the top has no trim pins")
    undriven = set(ports) - set(levels) - {"ref", "clk_out", "fb", "rst", "vdd", "vss"}
    if undriven:
        raise ValueError(f"the deck drives no level on the top's pins {sorted(undriven)}")
    for name, level in levels.items():
        if name in held:
            points = [(0, vdd)] if release is None else deck.step(release, vdd, 0)
        else:
            points = [(0, level * vdd)]
        lines.append(deck.logic_input(name, deck.wave(points)))
    lines.append(deck.logic_input("rst", deck.wave(deck.step(2e-9, vdd, 0))))

    if len(ref_edges):
        lines += reference_source(vdd, ref_edges)
    else:
        lines += ["vref ref_src 0 0", "rref ref_src ref 200"]

    lines.append("xpll " + " ".join("0" if port == "vss" else port for port in ports) + " aurtx")
    lines.append("cload clk_out 0 250f")
    if ic:
        lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in ic.items()))

    commands = [f"save {VECTORS}", f"tran 1p {stop:.6e} 0 {step_max:.3e}", "rusage all"]
    if wrdata:
        commands.append(f"wrdata {wrdata} {VECTORS}")
    return "\n".join(lines + deck.control(*commands)) + "\n"


def cpu_seconds(log):
    found = re.search(r"Total analysis time.*?=\s*([0-9.eE+-]+)", Path(log).read_text())
    if not found:
        raise ValueError(f"{log} reports no analysis time")
    return float(found.group(1))


def simulate(text, folder, name):
    """Run a deck and return its table and analysis CPU seconds."""
    log = spice.run(text, folder, name)
    return measure.read_table(Path(folder) / f"{name}.txt"), cpu_seconds(log)


def aligned_edges(fb_edges, after, lead, before=2e-9):
    """Reference edges one period apart from soon after time zero, the first one after after leading that fb edge by lead."""
    fb_edges = np.asarray(fb_edges)
    later = fb_edges[fb_edges > after]
    if len(later) == 0:
        raise ValueError(f"no fb edge after {after * 1e9:.0f} ns")
    first = later[0] - lead
    earlier = int((first - before) // PERIOD)
    return first + PERIOD * np.arange(-earlier, 1), earlier


def loop_figures(table, vdd, run):
    """Edges and phase errors of a closed-loop run, every reference edge paired with an fb edge."""
    t = table["time"]
    ref_edges = measure.edges(t, table["v(ref)"], vdd / 2)
    fb_edges = measure.edges(t, table["v(fb)"], vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) != len(ref_edges):
        raise ValueError(f"{len(ref_edges) - len(errors)} reference edges of the {run} run "
                         "have no fb edge within half a period")
    return ref_edges, fb_edges, errors


def window_mean(table, name, start, stop):
    t = table["time"]
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise ValueError(f"no sample of {name} between {start} and {stop}")
    return float(np.mean(table[name][inside]))


def save_traces(folder, table, ref_edges, errors, prefix):
    t = table["time"]
    np.savetxt(folder / f"{prefix}_lock.csv", np.column_stack([ref_edges, errors]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")
    decimate = max(1, len(t) // 4000)
    np.savetxt(folder / f"{prefix}_vctrl.csv", np.column_stack([t[::decimate], table["v(xpll.vctrl)"][::decimate]]),
               delimiter=",", header="time_s,vctrl_v", comments="")


def lead_in_edges(fb_edges, after, lead, count=2):
    """Reference edges one period apart, the one at the returned index leading the first fb edge after after by lead.

    The train starts count edges before the edge paired with the first fb edge. Two reference edges
    ahead of any fb edge clear whatever state the detector took at the operating point, so it pairs
    each reference edge with its own fb edge from then on.
    """
    fb_edges = np.asarray(fb_edges)
    later = np.flatnonzero(fb_edges > after)
    if len(later) == 0:
        raise ValueError(f"no fb edge after {after * 1e9:.0f} ns")
    index = int(later[0]) + count - 1
    edges = fb_edges[later[0]] - lead + PERIOD * np.arange(-index, 1)
    if edges[0] < deck.EDGE or edges[count - 1] >= fb_edges[0]:
        raise ValueError(f"{count} reference edges do not fit between time zero and the first fb edge "
                         f"at {fb_edges[0] * 1e9:.2f} ns")
    return edges, index


def model_trajectory(fit, nsel, band, vctrl, ref_edges, fb_first, held_until=None, preset=False, trim=None):
    """Model fb edges for the given reference edges, its fb edges in step with the measured edge fb_first."""
    from model.pll import Pll

    # the model starts on the same fb edge train, which runs at a steady rate until the first reference edge
    fb_period = fit.modulus(nsel) / fit.frequency(band, vctrl)
    delay = fit.divider_delay[nsel]
    origin = min(ref_edges[0], fb_first - delay) - 2e-9
    phase = 1.0 - ((fb_first - delay - origin) / fb_period) % 1.0
    pll = Pll(fit, nsel=nsel, band=band, vctrl=vctrl, phase=phase % 1.0, **model_pins(trim))
    relative = np.asarray(ref_edges) - origin
    edges = []
    if held_until is not None:
        pll.set_pins(hold=1, preset=int(preset))
        early = relative[relative <= held_until - origin]
        edges.append(pll.advance(held_until - origin, early))
        relative = relative[len(early):]
        pll.set_pins(hold=0, preset=0)
    edges.append(pll.advance(relative[-1] + PERIOD / 2, relative))
    return np.concatenate(edges) + origin


def settling_plan(fit, band, nsel, start_error, trim=None):
    """Reference edges, release and length of the settling run, from the model's own settling from preset."""
    # fb edges of the held ring, whose phase starts at zero, from the fitted divider's third count on
    frequency = fit.frequency(band, fit.preset_v)
    modulus = fit.modulus(nsel)
    delay = fit.divider_delay[nsel]
    fb_held = (np.arange(FB_FIRST_COUNT, FB_FIRST_COUNT + 7) * modulus) / frequency + delay
    lead_edges, index = lead_in_edges(fb_held, 45e-9, start_error)
    release = lead_edges[index] - 5e-9

    # length from the model's own settling from the same start, to 2 ps and ten cycles more
    horizon = lead_edges[-1] + PERIOD * np.arange(1, 500)
    ref_model = np.concatenate([lead_edges, horizon])
    fb_model = model_trajectory(fit, nsel, band, fit.preset_v, ref_model, fb_held[0],
                                held_until=release, preset=True, trim=trim)
    errors_model = measure.phase_errors(ref_model, fb_model)
    settled = loop_measure.settled_index(errors_model, 2e-12)
    settle_time = ref_model[len(ref_model) - len(errors_model) + settled] - release
    duration = min(6e-6, max(1e-6, settle_time + 14 * PERIOD))
    count = int((release + duration - lead_edges[0]) / PERIOD)
    return {
        "ref_edges": lead_edges[0] + PERIOD * np.arange(count),
        "release": release,
        "settle_time": settle_time,
        "duration": duration,
    }


def settling_run(environment, folder, fit_data, band, nsel, plan, step_max=SETTLING_STEP, trim=None):
    """Transistor pfd, pump and filter with the fitted ring and dividers, from the filter's own preset."""
    texts = fitted_blocks(fit_data, band, nsel)
    netlist = netlist_with(environment, folder, texts)
    ref_edges, release = plan["ref_edges"], plan["release"]

    # the gate stays closed through acquire, as the controller drives it
    name = "settling"
    text = deck_text(environment, netlist, band, nsel, ref_edges[-1] + PERIOD / 2, release=release,
                     ref_edges=ref_edges, wrdata=f"{name}.txt", step_max=step_max, clk_en=0, trim=trim)
    table, _ = simulate(text, folder, name)
    t = table["time"]
    ref_all = measure.edges(t, table["v(ref)"], environment.vdd / 2)
    fb_all = measure.edges(t, table["v(fb)"], environment.vdd / 2)
    after = ref_all > release
    ref_edges = ref_all[after]

    # acquisition from preset may slip cycles, which leave reference edges without their fb edge, so
    # only the first edge and the last eleven must be paired
    errors = loop_measure.edge_errors(ref_all, fb_all)[after]
    if not np.all(np.isfinite(errors[-11:])) or not np.isfinite(errors[0]):
        raise ValueError(f"the {name} run's first or last eleven reference edges have no fb edge within half a period")
    save_traces(Path(folder), table, ref_edges, errors, name)
    return {
        "ref_edges": ref_edges,
        "errors": errors,
        "vctrl": window_mean(table, "v(xpll.vctrl)", ref_edges[-11], ref_edges[-1]),
        "c1": window_mean(table, "v(xpll.xlpf.c1top)", ref_edges[-11], ref_edges[-1]),
        "static_phase": measure.static_phase(errors),
        "preset_vctrl": float(table["v(xpll.vctrl)"][0]),
        "model_settle_s": plan["settle_time"],
        "duration": plan["duration"],
        "slips": loop_measure.cycle_slips(ref_edges, fb_all, PERIOD),
    }


def held_ring(environment, folder, band, nsel, vctrl, name, step_max, trim=None):
    """The transistor loop with the pump on hold from vctrl: fb edges, first ring edge, and ring frequency
    and mean vctrl once settled."""
    ic = {"xpll.vctrl": vctrl, "xpll.xlpf.c1top": vctrl, "xpll.xvco.ring1": 0.0}
    text = deck_text(environment, environment.netlist, band, nsel, HELD_STOP, held=("hold",), ic=ic,
                     wrdata=f"{name}.txt", step_max=step_max, trim=trim)
    table, _ = simulate(text, folder, name)
    fb_edges = measure.edges(table["time"], table["v(fb)"], environment.vdd / 2)
    ring_edges = measure.edges(table["time"], table["v(xpll.ring)"], environment.vdd / 2)
    if len(ring_edges) == 0:
        raise ValueError(f"the ring of the {name} run does not start")
    frequency, _ = measure.window_frequency(table["time"], table["v(xpll.ring)"], environment.vdd / 2,
                                            SETTLED_WINDOW, HELD_STOP)
    return {"vctrl": window_mean(table, "v(xpll.vctrl)", SETTLED_WINDOW, HELD_STOP), "fb_edges": fb_edges,
            "frequency": frequency, "ring_start": float(ring_edges[0])}


def held_lock(environment, folder, fit, band, nsel, vctrl, step_max, trim=None, prefix=""):
    """The vctrl at which the held transistor ring runs at N times the reference, from two held runs either side
    of vctrl, and the fb edges of the nearer run moved to that frequency."""
    target = fit.modulus(nsel) * REFERENCE_HZ
    low, high = spice.side_by_side(*(
        (lambda name, level: lambda: held_ring(environment, folder, band, nsel, level, name, step_max, trim))(
            f"{prefix}held{index}", vctrl + offset)
        for index, offset in enumerate((-HELD_SPREAD, HELD_SPREAD))))
    lock = loop_measure.crossing_vctrl((low["vctrl"], low["frequency"]), (high["vctrl"], high["frequency"]), target)
    near = low if abs(lock - low["vctrl"]) <= abs(lock - high["vctrl"]) else high
    fb_edges = loop_measure.stretched_edges(near["fb_edges"], near["ring_start"], near["frequency"], target)
    return {"vctrl": lock, "c1": lock, "fb_edges": fb_edges, "runs": (low, high)}


def closed_run(environment, folder, band, nsel, start, count, name, step_max, trim=None, step_index=None, step=0.0):
    """Every block on transistors from a locked state, count reference edges read from the first fb edge after
    LEAD_AFTER on.

    Every fb edge from the first has its reference edge at the start's phase, and the reference edges from
    step_index on are moved later by step.
    """
    ic = {"xpll.vctrl": start["vctrl"], "xpll.xlpf.c1top": start["c1"], "xpll.xvco.ring1": 0.0}
    lead_edges, index = aligned_edges(start["fb_edges"], LEAD_AFTER, start["phase"])
    first = lead_edges[index]
    total = index + count
    moved = total if step_index is None else index + step_index
    ref_edges = loop_measure.stepped_edges(lead_edges[0], total, PERIOD, moved, step)

    text = deck_text(environment, environment.netlist, band, nsel, ref_edges[-1] + RUN_TAIL, held=(),
                     ref_edges=ref_edges, ic=ic, wrdata=f"{name}.txt", step_max=step_max, trim=trim)
    table, _ = simulate(text, folder, name)
    ref_all, fb_all, errors_all = loop_figures(table, environment.vdd, name)
    after = ref_all >= first - PERIOD / 4
    ref_edges, errors = ref_all[after], errors_all[after]
    if len(ref_edges) != count:
        raise ValueError(f"the {name} run holds {len(ref_edges)} reference edges from its first read edge, not {count}")
    ring_edges = measure.edges(table["time"], table["v(xpll.ring)"], environment.vdd / 2)
    fb_edges = fb_all[fb_all > first - PERIOD / 2]
    np.savetxt(Path(folder) / f"{name}_lock.csv", np.column_stack([ref_edges, errors]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")
    return {
        "ref_edges": ref_edges,
        "errors": errors,
        "ring_per_fb": measure.cycle_counts(ring_edges, fb_edges),
        "fb_per_ref": loop_measure.edges_around(fb_all, ref_edges, PERIOD / 2),
        "vctrl": np.interp(ref_edges, table["time"], table["v(xpll.vctrl)"]),
        "power": measure.average_power(table["time"], -table["i(vdd)"], environment.vdd, ref_edges[0], ref_edges[-1]),
    }


def model_drift(fit, nsel, band, vctrl, phase, trim=None):
    """The model's error drift over DRIFT_CYCLES cycles from the given error at vctrl."""
    ref_edges = 1e-6 + PERIOD * np.arange(DRIFT_CYCLES + 1)
    fb_edges = model_trajectory(fit, nsel, band, vctrl, ref_edges, ref_edges[0] + phase, trim=trim)
    errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) != len(ref_edges):
        raise ValueError("a model reference edge has no fb edge within half a period")
    return float(errors[-1] - errors[0])


def zero_charge_phase(environment, folder, fit, band, nsel, start, guess, step_max, trim=None, prefix="phase"):
    """The start phase at which the transistor loop's error holds at the start's vctrl.

    Two short closed runs side by side start DRIFT_PROBE either side of guess. The error's drift over
    DRIFT_CYCLES cycles is the proportional path's answer to each cycle's charge, so the line through the
    two drifts against the first errors crosses zero at the zero-charge error. The phase is set at the
    first fb edge, and the line through the two runs' first errors against their set phases gives the
    set phase that reaches that error.
    """
    vctrl = start["vctrl"]
    model_slope = (model_drift(fit, nsel, band, vctrl, guess + DRIFT_PROBE, trim)
                   - model_drift(fit, nsel, band, vctrl, guess - DRIFT_PROBE, trim)) / (2 * DRIFT_PROBE)
    if not model_slope < 0:
        raise ValueError(f"the model's drift does not fall with the start phase near {guess * 1e12:.2f} ps")

    phases = (guess - DRIFT_PROBE, guess + DRIFT_PROBE)
    runs = spice.side_by_side(*(
        (lambda index, phase: lambda: closed_run(environment, folder, band, nsel, {**start, "phase": phase},
                                                 DRIFT_CYCLES + 1, f"{prefix}{index}", step_max, trim))(index, phase)
        for index, phase in enumerate(phases)))
    firsts = [float(run["errors"][0]) for run in runs]
    drifts = [float(run["errors"][DRIFT_CYCLES] - run["errors"][0]) for run in runs]
    if firsts[1] == firsts[0]:
        raise ValueError(f"the two {prefix} runs start at the same error")
    measured_slope = (drifts[1] - drifts[0]) / (firsts[1] - firsts[0])
    slope = measured_slope if model_slope * 4 <= measured_slope <= model_slope / 4 else model_slope
    error = float(np.mean(firsts) - np.mean(drifts) / slope)

    # the loop pumps through the lead-in, so the first read error follows the set phase only in part
    follow = (firsts[1] - firsts[0]) / (phases[1] - phases[0])
    if not 0 < follow <= 2:
        raise ValueError(f"the first error of the {prefix} runs follows the set phase by {follow:.3f}")
    trials = [{"phase": phase_run, "first_error": first, "drift": drift}
              for phase_run, first, drift in zip(phases, firsts, drifts)]
    return {"phase": phases[0] + (error - firsts[0]) / follow, "error": error, "follow": follow, "slope": slope,
            "measured_slope": measured_slope, "model_slope": model_slope, "trials": trials}


def locked_runs(environment, folder, fit, band, nsel, vctrl, guess, step_max, trim=None, prefix=""):
    """The transistors' own lock, found by held and short closed runs, then the lock and step runs from it."""
    target = fit.modulus(nsel) * REFERENCE_HZ
    held = held_lock(environment, folder, fit, band, nsel, vctrl, step_max, trim, prefix)
    found = zero_charge_phase(environment, folder, fit, band, nsel, held, guess, step_max, trim, f"{prefix}phase")
    start = {**held, "phase": found["phase"]}
    step_count = STEP_INDEX + STEP_CYCLES
    lock, stepped = spice.side_by_side(
        lambda: closed_run(environment, folder, band, nsel, start, LOCK_CYCLES, f"{prefix}lock", step_max, trim),
        lambda: closed_run(environment, folder, band, nsel, start, step_count, f"{prefix}step", step_max, trim,
                           STEP_INDEX, STEP))
    return {"held": held, "found": found, "start": start, "lock": lock, "stepped": stepped}


def print_locked(runs, band, nsel, run):
    """Rows of the lock run on transistors alone and of the step run beside it."""
    start, lock, stepped, held, found = runs["start"], runs["lock"], runs["stepped"], runs["held"], runs["found"]
    print(f"{run} held runs: {TRANSISTOR_BLOCKS} with the pump held, N of {MODULUS[nsel]}, band {band}, read from "
          f"{SETTLED_WINDOW * 1e9:.0f} ns: " + ", ".join(f"{one['frequency'] / 1e6:.4f} MHz at {one['vctrl']:.5f} V"
                                                          for one in held["runs"]))
    report("start_vctrl_v", start["vctrl"], "{:.5f}", f"{run} held")
    print(f"{run} phase runs: {TRANSISTOR_BLOCKS}, pumping from time zero at {start['vctrl']:.5f} V, the error's "
          f"drift over {DRIFT_CYCLES} cycles from the first fb edge after {LEAD_AFTER * 1e9:.0f} ns")
    for index, trial in enumerate(found["trials"]):
        print(f"  {run} phase run {index}: set {trial['phase'] * 1e12:.2f} ps, first error "
              f"{trial['first_error'] * 1e12:.2f} ps, drift {trial['drift'] * 1e12:.3f} ps")
    print(f"  drift slope {found['measured_slope']:.3f}, model {found['model_slope']:.3f}; the first error "
          f"follows the set phase by {found['follow']:.3f}")
    report("start_error_aim_ps", found["error"] * 1e12, "{:.2f}", f"{run} phase")

    errors = lock["errors"]
    print(f"{run} lock run: {TRANSISTOR_BLOCKS}, N of {MODULUS[nsel]}, band {band}, {LOCK_CYCLES} reference "
          f"cycles started in lock at {start['vctrl']:.5f} V and an error of {found['error'] * 1e12:.2f} ps")
    print(f"{run} lock errors (ps): " + " ".join(f"{value * 1e12:.2f}" for value in errors))

    # a run that has not settled still prints its mean, so that every other row is read, and the
    # loop_static_settled row on its spread fails
    span = float(np.ptp(errors))
    static = float(np.mean(errors))
    report("static_span_ps", span * 1e12, "{:.2f}", f"{run} lock")
    if span > STATIC_SPAN:
        print(f"{run} lock run: its {LOCK_CYCLES} cycles spread {span * 1e12:.2f} ps, more than "
              f"{STATIC_SPAN * 1e12:.0f} ps, so the static phase below is read before the loop has settled")
    report("static_phase_ps", static * 1e12, "{:.2f}", f"{run} lock")
    report("ring_per_fb_min", int(lock["ring_per_fb"].min()), "{}", f"{run} lock")
    report("ring_per_fb_max", int(lock["ring_per_fb"].max()), "{}", f"{run} lock")
    report("fb_per_ref_min", int(lock["fb_per_ref"].min()), "{}", f"{run} lock")
    report("fb_per_ref_max", int(lock["fb_per_ref"].max()), "{}", f"{run} lock")

    moved = stepped["errors"]
    response = loop_measure.step_response(moved, STEP_INDEX, STEP)
    print(f"{run} step run: {TRANSISTOR_BLOCKS}, from the same start, reference moved {STEP * 1e12:.0f} ps later "
          f"at cycle {STEP_INDEX}, {len(moved)} cycles")
    print(f"{run} step errors (ps): " + " ".join(f"{value * 1e12:.2f}" for value in moved))
    report("step_jump_ps", response["jump"] * 1e12, "{:.1f}", f"{run} step")
    returned = loop_measure.step_returned(moved, STEP_INDEX, STEP)
    correction, right_sign = loop_measure.step_correction(stepped["vctrl"], STEP_INDEX, STEP, returned)
    report("step_correction_mv", correction * 1e3, "{:.2f}", f"{run} step")
    if response["undershoot"] is not None:
        report("step_undershoot_ps", response["undershoot"] * 1e12, "{:.1f}", f"{run} step")
        report("step_undershoot_cycle", response["undershoot_index"] - STEP_INDEX, "{}", f"{run} step")
    report("step_correct", right_sign, "{}", f"{run} step")
    return static


def compare_model(folder, fit, band, nsel, runs, static, run, trim=None):
    """The model repeats the step run after running into its own lock on earlier reference edges.

    Each loop holds its own static phase, which the step does not change, so the share compares the two
    responses to the step, the transistors' from the lock run's static phase and the model's from its
    own mean over the ten cycles before the step. The static phases are compared in a figure of their own.
    """
    stepped = runs["stepped"]
    ref_edges = stepped["ref_edges"]
    clock = own_cpu()
    early = ref_edges[0] - PERIOD * np.arange(MODEL_LEAD_CYCLES, 0, -1)
    edges = np.concatenate([early, ref_edges])
    fb_model = model_trajectory(fit, nsel, band, runs["start"]["vctrl"], edges, early[0] + stepped["errors"][0],
                                trim=trim)
    errors_model = measure.phase_errors(edges, fb_model)
    if len(errors_model) != len(edges):
        raise ValueError("a model reference edge has no fb edge within half a period")
    moved = MODEL_LEAD_CYCLES + STEP_INDEX
    model_static = float(np.mean(errors_model[moved - LOCK_CYCLES:moved]))
    share = loop_measure.step_agreement(stepped["errors"][STEP_INDEX:], static, errors_model[moved:], model_static,
                                        STEP)
    whole = loop_measure.trajectory_error(stepped["errors"], errors_model[MODEL_LEAD_CYCLES:], STEP)
    np.savetxt(Path(folder) / ("step.csv" if run == "closed" else f"{run}_step.csv"),
               np.column_stack([ref_edges, stepped["errors"], errors_model[MODEL_LEAD_CYCLES:]]),
               delimiter=",", header="ref_edge_s,transistor_error_s,model_error_s", comments="")
    print(f"model run: model.pll.Pll on the corner's fit, N of {MODULUS[nsel]}, band {band}, "
          f"{MODEL_LEAD_CYCLES} reference cycles from {runs['start']['vctrl']:.4f} V before the step run's edges")
    report("model_error_pct", share * 100, "{:.1f}", f"{run} step, {run} lock and model")
    report("model_error_with_static_pct", whole * 100, "{:.1f}", f"{run} step and model")
    report("model_static_offset_ps", (model_static - static) * 1e12, "{:.1f}", f"{run} lock and model")
    return own_cpu() - clock


def characterised(environment, folder, selections=(0, 1, 2)):
    from benches.characterise import characterise
    from model.fit import Fit

    folder = Path(folder)
    data = characterise(environment, folder / "characterise", selections=selections)
    path = folder / "fit.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return data, Fit.from_dict(data), path


def searched_band(fit_path, nsel):
    from benches.logic import cold_start

    result = cold_start(fit_path, nsel)
    if result["cal_fail"] or result["lock_time_us"] is None:
        raise ValueError(f"the model's cold start with the controller did not lock: {result}")
    return int(result["band"])


def two_runs(environment, folder, nsel, start_error, step_max, trim_code=None):
    # the runs here read the transfer at their own N alone, and the fit shows N = 16's
    begin = children_cpu() + own_cpu()
    data, fit, fit_path = characterised(environment, folder, sorted({nsel, 2}))
    fit_cpu = children_cpu() + own_cpu() - begin
    print(f"fit_cpu_s = {fit_cpu:.1f}")

    clock = children_cpu() + own_cpu()
    band = searched_band(fit_path, nsel)
    print(f"cold start run: controller RTL with the model on the corner's fit, N of {MODULUS[nsel]}")
    report("band", band, "{}", "cold start")
    print(f"cold_start_cpu_s = {children_cpu() + own_cpu() - clock:.1f}")
    trim = trim_setting(fit, nsel, band, trim_code)
    if trim is None:
        print(f"trim: the top has no trim pins, so the pump runs at the default code {DEFAULT_TRIM}")
    else:
        report("trim", trim, "{}", "calibration" if trim_code is None else "override")

    # the lock and step runs start at the transistors' own lock, which the held and phase runs find
    # beside the settling run. The settling run's own static phase is not the transistor loop's,
    # because its fb comes from the fitted divider and not from the divm output stage.
    from model.rows import WINDOW, static_phase

    plan = settling_plan(fit, band, nsel, start_error, trim)
    lock_vctrl = fit.lock_vctrl(nsel, band, *WINDOW)
    if lock_vctrl is None:
        raise ValueError(f"band {band} of the fit does not reach N times the reference inside {WINDOW} V")
    print(f"fit lock: {lock_vctrl:.4f} V in band {band}")
    clock = own_cpu()
    model_static = static_phase(fit, nsel, band, lock_vctrl, **model_pins(trim))
    model_cpu = own_cpu() - clock

    settling, runs = spice.side_by_side(
        lambda: settling_run(environment, folder, data, band, nsel, plan, trim=trim),
        lambda: locked_runs(environment, folder, fit, band, nsel, lock_vctrl, model_static, step_max, trim,
                            "closed_"))
    errors = settling["errors"]
    print(f"settling run: {SETTLING_BLOCKS}, N of {MODULUS[nsel]}, band {band}, from the filter's preset at "
          f"{settling['preset_vctrl']:.4f} V, {settling['duration'] * 1e6:.2f} us")
    report("start_error_ps", abs(errors[0]) * 1e12, "{:.1f}", "settling")
    report("start_error_signed_ps", errors[0] * 1e12, "{:.1f}", "settling")
    report("phase_wander_ps", measure.wander(errors) * 1e12, "{:.2f}", "settling")
    report("settling_static_phase_ps", settling["static_phase"] * 1e12, "{:.2f}", "settling")
    report("cycle_slips", settling["slips"], "{}", "settling")
    report("lock_vctrl_v", settling["vctrl"], "{:.4f}", "settling")
    report("lock_c1_v", settling["c1"], "{:.4f}", "settling")
    report("model_settle_us", settling["model_settle_s"] * 1e6, "{:.2f}", "model")

    print(f"model static run: model.rows.static_phase on the corner's fit, N of {MODULUS[nsel]}, band {band}, "
          f"from {lock_vctrl:.4f} V")
    report("model_static_phase_ps", model_static * 1e12, "{:.2f}", "model static")
    transistor_static = print_locked(runs, band, nsel, "closed")
    report("power_mw", runs["lock"]["power"] * 1e3, "{:.3f}", "closed lock")

    clock = own_cpu()
    report("model_static_error_ps", (model_static - transistor_static) * 1e12, "{:.2f}", "model static and closed lock")
    model_cpu += compare_model(folder, fit, band, nsel, runs, transistor_static, "closed", trim)
    print(f"model_cpu_s = {model_cpu + own_cpu() - clock:.1f}")


def worst_point(environment, folder, step_max, trim_code=None):
    """Transistor run in lock at the N and band whose lock vctrl is nearest the worst pump mismatch."""
    from model.rows import lock_points

    _, fit, _ = characterised(environment, folder)
    worst = []
    for nsel in (0, 1, 2):
        up, down = fit.up_a[nsel], fit.dn_a[nsel]
        worst.append((*loop_measure.worst_mismatch_point(fit.pump_vctrl, up, down, LOCK_WINDOW), nsel))
    vworst, mismatch, worst_nsel = max(worst, key=lambda item: item[1])
    points = [(point.nsel, point.band, point.vctrl) for point in lock_points(fit, LOCK_WINDOW)]
    nsel, band, vctrl = loop_measure.nearest_lock(points, vworst)
    print(f"worst pump point: {vworst:.3f} V at N of {MODULUS[worst_nsel]}, mismatch {mismatch * 100:.2f} % (fit)")
    report("worst_point_vctrl_v", vworst, "{:.3f}", "fit")
    report("worst_lock_vctrl_v", vctrl, "{:.4f}", "model")
    trim = trim_setting(fit, nsel, band, trim_code)

    # no settling run here, so the phase runs start from the model's static phase at the fit's lock
    from model.rows import static_phase

    guess = static_phase(fit, nsel, band, vctrl, **model_pins(trim))
    runs = locked_runs(environment, folder, fit, band, nsel, vctrl, guess, step_max, trim, "worst_")
    static = print_locked(runs, band, nsel, "worst")
    compare_model(folder, fit, band, nsel, runs, static, "worst", trim)


def full_run(environment, folder, nsel, duration, start_error, step_max, trim_code=None):
    """Every block on transistors from the filter's preset in the searched band, until settled.

    No fit is made here, so the pump runs at the given trim code or the default one.
    """
    netlist = environment.netlist
    trim = trim_setting(None, nsel, None, DEFAULT_TRIM if trim_code is None else trim_code)
    target = MODULUS[nsel] * REFERENCE_HZ
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        name = f"search{trial}"
        text = deck_text(environment, netlist, trial, nsel, 70e-9, wrdata=f"{name}.txt", step_max=25e-12,
                         trim=trim)
        table, _ = simulate(text, folder, name)
        frequency, _ = measure.window_frequency(table["time"], table["v(xpll.ring)"], environment.vdd / 2,
                                                40e-9, 70e-9)
        if frequency >= target:
            band = trial
    print(f"band = {band}")
    print("  from a successive approximation on the transistor ring held at the filter's preset")

    name = "full_preview"
    text = deck_text(environment, netlist, band, nsel, 68e-9, wrdata=f"{name}.txt", step_max=step_max, trim=trim)
    table, preview_cpu = simulate(text, folder, name)
    fb_held = measure.edges(table["time"], table["v(fb)"], environment.vdd / 2)
    lead_edges, index = aligned_edges(fb_held, 45e-9, start_error)
    release = lead_edges[index] - 5e-9
    count = int((duration - lead_edges[0]) / PERIOD)
    ref_edges = lead_edges[0] + PERIOD * np.arange(count)

    name = "full"
    text = deck_text(environment, netlist, band, nsel, ref_edges[-1] + PERIOD / 2, release=release,
                     ref_edges=ref_edges, wrdata=f"{name}.txt", step_max=step_max, trim=trim)
    table, cpu = simulate(text, folder, name)
    t = table["time"]
    ref_all = measure.edges(t, table["v(ref)"], environment.vdd / 2)
    fb_all = measure.edges(t, table["v(fb)"], environment.vdd / 2)
    after = ref_all > release
    ref_edges = ref_all[after]

    # acquisition from preset may slip cycles, which leave reference edges without their fb edge, so
    # only the first edge and the last eleven must be paired
    errors = loop_measure.edge_errors(ref_all, fb_all)[after]
    if not np.all(np.isfinite(errors[-11:])) or not np.isfinite(errors[0]):
        raise ValueError(f"the {name} run's first or last eleven reference edges have no fb edge within half a period")
    save_traces(Path(folder), table, ref_edges, errors, name)
    print(f"full run: {TRANSISTOR_BLOCKS}, N of {MODULUS[nsel]}, band {band}, from the filter's preset at "
          f"{table['v(xpll.vctrl)'][0]:.4f} V, {duration * 1e6:.2f} us at a {step_max * 1e12:.0f} ps step limit")
    report("start_error_ps", abs(errors[0]) * 1e12, "{:.1f}", name)
    report("start_error_signed_ps", errors[0] * 1e12, "{:.1f}", name)
    report("phase_wander_ps", measure.wander(errors) * 1e12, "{:.2f}", name)
    report("static_phase_ps", measure.static_phase(errors) * 1e12, "{:.2f}", name)
    report("lock_vctrl_v", window_mean(table, "v(xpll.vctrl)", ref_edges[-11], ref_edges[-1]), "{:.4f}", name)
    try:
        settled = loop_measure.settled_index(errors, 10e-12)
        report("settle_10ps_us", (ref_edges[settled] - release) * 1e6, "{:.2f}", name)
    except ValueError as error:
        print(f"  no settling time: {error}")
    report("power_mw", measure.average_power(table["time"], -table["i(vdd)"], environment.vdd,
                                             ref_edges[-11], ref_edges[-1]) * 1e3, "{:.3f}", name)
    print(f"full_steps = {len(table['time'])}")
    print(f"full_cpu_s = {cpu + preview_cpu:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", choices=["two", "worst", "full"], default="two")
    parser.add_argument("--nsel", type=int, default=2)
    parser.add_argument("--duration", type=float, default=6e-6, help="length of the full run")
    parser.add_argument("--start-error", type=float, default=1.0e-9)
    parser.add_argument("--step", type=float, default=CLOSED_STEP, help="largest time step of the closed runs")
    parser.add_argument("--trim", type=int, help="pump trim code in place of the calibration's")
    args = parser.parse_args()

    environment = spice.environment()
    folder = Path(environment.folder)
    clock = time.time()
    if args.run == "full":
        full_run(environment, folder, args.nsel, args.duration, args.start_error, args.step, args.trim)
    elif args.run == "worst":
        worst_point(environment, folder, args.step, args.trim)
    else:
        two_runs(environment, folder, args.nsel, args.start_error, args.step, args.trim)
    print(f"bench_cpu_s = {children_cpu() + own_cpu():.1f}")
    print(f"bench_wall_s = {time.time() - clock:.1f}")


if __name__ == "__main__":
    bench.run(main, "loop")
