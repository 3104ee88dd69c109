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

# reference edges before the phase step, the last ten of them give the static phase once they
# hold within STATIC_SPAN. at 16 the ss run still moved over its last ten (2.89 ps); at 24 it held
# within 0.16 ps from cycle 5
STEP_INDEX = 24
STEP = 600e-12
STATIC_SPAN = 2e-12
STATIC_CYCLES = 10

# the pump trim's reset code, the pump's current as the fit characterised it
DEFAULT_TRIM = 8
TRIM_BITS = 5

# the held transistor loop's length, and the start of its ring frequency window
PREVIEW_STOP = 68e-9
RING_WINDOW = 30e-9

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
        "cpu": cpu,
        "steps": len(table["time"]),
    }


def held_ring(environment, folder, band, nsel, vctrl, name, step_max, trim=None):
    """fb edges, ring frequency and first ring edge of the transistor loop with the pump on hold and vctrl set to vctrl."""
    ic = {"xpll.vctrl": vctrl, "xpll.xlpf.c1top": vctrl, "xpll.xvco.ring1": 0.0}
    text = deck_text(environment, environment.netlist, band, nsel, PREVIEW_STOP, held=("hold",), ic=ic,
                     wrdata=f"{name}.txt", step_max=step_max, trim=trim)
    table, cpu = simulate(text, folder, name)
    fb_edges = measure.edges(table["time"], table["v(fb)"], environment.vdd / 2)
    ring_edges = measure.edges(table["time"], table["v(xpll.ring)"], environment.vdd / 2)
    if len(ring_edges) == 0:
        raise ValueError(f"the ring of the {name} run does not start")
    frequency, _ = measure.window_frequency(table["time"], table["v(xpll.ring)"], environment.vdd / 2,
                                            RING_WINDOW, PREVIEW_STOP)
    return {"vctrl": vctrl, "fb_edges": fb_edges, "frequency": frequency, "ring_start": float(ring_edges[0]),
            "cpu": cpu}


def ring_preview(environment, folder, fit, band, nsel, vctrl, name, step_max, trim=None):
    """The held transistor ring near its own lock, after one move of vctrl along the fit's ring gain."""
    target = fit.modulus(nsel) * REFERENCE_HZ
    first = held_ring(environment, folder, band, nsel, vctrl, f"{name}_offset", step_max, trim)
    vctrl += (target - first["frequency"]) / fit.kvco(band, vctrl)
    preview = held_ring(environment, folder, band, nsel, vctrl, f"{name}_preview", step_max, trim)
    preview["cpu"] += first["cpu"]
    return preview


def mapped_start(fit, band, target, state, preview):
    """A locked state of the fitted ring carried over to the transistor ring, with the held ring's fb edges moved to it.

    The transistor ring runs at preview's frequency at preview's vctrl, and off it along the fit's ring
    gain. Both filter nodes move by the vctrl at which the transistor ring runs at target, the locked
    ring's mean frequency. The held ring's fb edges are stretched about its first ring edge to that
    frequency.
    """
    vctrl = state["vctrl"]
    gain = fit.kvco(band, vctrl)
    if not gain > 0:
        raise ValueError(f"the fit's ring gain in band {band} at {vctrl:.4f} V is not positive")
    transistor = preview["frequency"] + gain * (vctrl - preview["vctrl"])
    # the fitted curve at the settling run's mean vctrl reads 244 ppm fast at tt, so the shift is to
    # target and not to the fitted ring's frequency there, which left the transistor ring that fast
    shift = (target - transistor) / gain
    frequency = target
    origin = preview["ring_start"]
    fb_edges = origin + (np.asarray(preview["fb_edges"]) - origin) * preview["frequency"] / frequency
    return {"vctrl": vctrl + shift, "c1": state["c1"] + shift, "phase": state["static_phase"],
            "fb_edges": fb_edges, "frequency": frequency, "shift": shift,
            "preview_frequency": preview["frequency"]}


def transistor_run(environment, folder, fit, band, nsel, start, step, name, step_max, trim=None):
    """Every block on transistors from a locked state, its static phase once settled, then the reference moved by step."""
    netlist = environment.netlist
    target = fit.modulus(nsel) * REFERENCE_HZ
    vctrl = start["vctrl"]
    fb_held = start["fb_edges"]
    ic = {"xpll.vctrl": vctrl, "xpll.xlpf.c1top": start["c1"], "xpll.xvco.ring1": 0.0}
    lead_edges, index = aligned_edges(fb_held, 25e-9, start["phase"])
    release = lead_edges[index] - 5e-9
    first = lead_edges[index]

    # the model sizes the run to just past its first undershoot
    step_index = index + STEP_INDEX
    count = step_index + 60
    ref_model = loop_measure.stepped_edges(lead_edges[0], count, PERIOD, step_index, step)
    fb_model = model_trajectory(fit, nsel, band, vctrl, ref_model[index:], fb_held[fb_held > 25e-9][0], trim=trim)
    errors_model = measure.phase_errors(ref_model[index:], fb_model)
    if len(errors_model) != count - index:
        raise ValueError("a model reference edge has no fb edge within half a period")
    response = loop_measure.step_response(errors_model, STEP_INDEX, step)
    if response["undershoot_index"] is None:
        raise ValueError("the model's step response shows no undershoot within 60 cycles")
    count = index + response["undershoot_index"] + 5
    ref_edges = loop_measure.stepped_edges(lead_edges[0], count, PERIOD, step_index, step)

    text = deck_text(environment, netlist, band, nsel, ref_edges[-1] + PERIOD / 2, held=("hold",),
                     release=release, ref_edges=ref_edges, ic=ic, wrdata=f"{name}.txt", step_max=step_max,
                     trim=trim)
    table, cpu = simulate(text, folder, name)
    ref_all, fb_all, errors_all = loop_figures(table, environment.vdd, name)
    after = ref_all >= first - PERIOD / 4
    ref_edges, errors = ref_all[after], errors_all[after]
    ring_edges = measure.edges(table["time"], table["v(xpll.ring)"], environment.vdd / 2)
    fb_edges = fb_all[fb_all > first - PERIOD / 2]
    np.savetxt(Path(folder) / f"{name}_lock.csv", np.column_stack([ref_edges, errors]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")
    return {
        "ref_edges": ref_edges,
        "errors": errors,
        "fb_first": float(fb_edges[0]),
        "ring_per_fb": measure.cycle_counts(ring_edges, fb_edges),
        "fb_per_ref": loop_measure.edges_around(fb_all, ref_edges, PERIOD / 2),
        "vctrl": np.interp(ref_edges, table["time"], table["v(xpll.vctrl)"]),
        "power": measure.average_power(table["time"], -table["i(vdd)"], environment.vdd,
                                       ref_edges[STEP_INDEX - 10], ref_edges[STEP_INDEX]),
        "cpu": cpu,
        "steps": len(table["time"]),
        "start_vctrl": vctrl,
        "start_phase": start["phase"],
        "ring_error_ppm": (start["preview_frequency"] / target - 1) * 1e6,
    }


def print_transistor(result, fit, band, nsel, step, run):
    errors = result["errors"]
    response = loop_measure.step_response(errors, STEP_INDEX, step)
    print(f"{run} run: {TRANSISTOR_BLOCKS}, N of {MODULUS[nsel]}, band {band}, started in lock at "
          f"{result['start_vctrl']:.4f} V and {result['start_phase'] * 1e12:.2f} ps, reference moved "
          f"{step * 1e12:.0f} ps later at cycle {STEP_INDEX}")
    print(f"{run} errors before the step (ps): " + " ".join(f"{value * 1e12:.2f}" for value in errors[:STEP_INDEX]))
    report("start_ring_error_ppm", result["ring_error_ppm"], "{:.0f}", f"{run} hold")

    # the static phase is the mean of the last ten cycles before the step, and it counts only once
    # they hold within STATIC_SPAN. A run that has not settled still prints its mean, so that every
    # other row is read, and the loop_static_settled row on its spread fails.
    tail = errors[STEP_INDEX - STATIC_CYCLES:STEP_INDEX]
    span = float(np.ptp(tail))
    report("static_span_ps", span * 1e12, "{:.2f}", run)
    if span <= STATIC_SPAN:
        static, settled = loop_measure.settled_phase(errors[:STEP_INDEX], STATIC_SPAN, STATIC_CYCLES)
        report("static_settled_cycle", settled, "{}", run)
    else:
        static = float(np.mean(tail))
        print(f"{run} run: the last {STATIC_CYCLES} cycles before the step spread {span * 1e12:.2f} ps, more than "
              f"{STATIC_SPAN * 1e12:.0f} ps, so the static phase below is read before the loop has settled")
    report("static_phase_ps", static * 1e12, "{:.2f}", run)
    report("ring_per_fb_min", int(result["ring_per_fb"].min()), "{}", run)
    report("ring_per_fb_max", int(result["ring_per_fb"].max()), "{}", run)
    report("fb_per_ref_min", int(result["fb_per_ref"].min()), "{}", run)
    report("fb_per_ref_max", int(result["fb_per_ref"].max()), "{}", run)
    report("step_jump_ps", response["jump"] * 1e12, "{:.1f}", run)

    correction, right_sign = loop_measure.step_correction(result["vctrl"], STEP_INDEX, step, response["past"])
    report("step_correction_mv", correction * 1e3, "{:.2f}", run)
    if response["undershoot"] is not None:
        report("step_undershoot_ps", response["undershoot"] * 1e12, "{:.1f}", run)
        report("step_undershoot_cycle", response["undershoot_index"] - STEP_INDEX, "{}", run)
    report("step_correct", right_sign, "{}", run)
    return response, static


def compare_model(folder, fit, band, nsel, vctrl, result, step, run, trim=None):
    """The model repeats the transistor run after running into its own lock on earlier reference edges.

    Each loop holds its own static phase, which the step does not change, so the share compares the two
    responses to the step, each taken from its own mean over the ten cycles before it. The static
    phases are compared in a figure of their own.
    """
    ref_edges = result["ref_edges"]
    clock = own_cpu()
    early = ref_edges[0] - PERIOD * np.arange(MODEL_LEAD_CYCLES, 0, -1)
    edges = np.concatenate([early, ref_edges])
    fb_model = model_trajectory(fit, nsel, band, vctrl, edges, early[0] + result["errors"][0], trim=trim)
    errors_model = measure.phase_errors(edges, fb_model)
    if len(errors_model) != len(edges):
        raise ValueError("a model reference edge has no fb edge within half a period")
    errors_model = errors_model[MODEL_LEAD_CYCLES:]
    share = loop_measure.step_trajectory_error(result["errors"], errors_model, STEP_INDEX, step)
    whole = loop_measure.trajectory_error(result["errors"], errors_model, step)
    offset = measure.static_phase(errors_model[:STEP_INDEX]) - measure.static_phase(result["errors"][:STEP_INDEX])
    np.savetxt(Path(folder) / ("step.csv" if run == "closed" else f"{run}_step.csv"), np.column_stack([ref_edges, result["errors"], errors_model]),
               delimiter=",", header="ref_edge_s,transistor_error_s,model_error_s", comments="")
    print(f"model run: model.pll.Pll on the corner's fit, N of {MODULUS[nsel]}, band {band}, "
          f"{MODEL_LEAD_CYCLES} reference cycles from {vctrl:.4f} V before the compared edges")
    report("model_error_pct", share * 100, "{:.1f}", f"{run} and model")
    report("model_error_with_static_pct", whole * 100, "{:.1f}", f"{run} and model")
    report("model_static_offset_ps", offset * 1e12, "{:.1f}", f"{run} and model")
    return own_cpu() - clock


def characterised(environment, folder):
    from benches.characterise import shared_characterise
    from model.fit import Fit

    folder = Path(folder)
    data = shared_characterise(environment, folder / "characterise")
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
    begin = children_cpu() + own_cpu()
    data, fit, fit_path = characterised(environment, folder)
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

    # the transistor run starts beside the settling run, at the vctrl where the held transistor ring
    # runs at N times the reference and at the model's static phase. The settling run's own static
    # phase is not the transistor loop's, because its fb comes from the fitted divider and not from
    # the divm output stage that the model's transfer is characterised with.
    from model.rows import WINDOW, static_phase

    plan = settling_plan(fit, band, nsel, start_error, trim)
    lock_vctrl = fit.lock_vctrl(nsel, band, *WINDOW)
    if lock_vctrl is None:
        raise ValueError(f"band {band} of the fit does not reach N times the reference inside {WINDOW} V")
    print(f"fit lock: {lock_vctrl:.4f} V in band {band}")
    clock = own_cpu()
    model_static = static_phase(fit, nsel, band, lock_vctrl, **model_pins(trim))
    model_cpu = own_cpu() - clock
    target = fit.modulus(nsel) * REFERENCE_HZ

    def closed():
        preview = ring_preview(environment, folder, fit, band, nsel, lock_vctrl, "closed", step_max, trim)
        state = {"vctrl": preview["vctrl"], "c1": preview["vctrl"], "static_phase": model_static}
        start = mapped_start(fit, band, target, state, preview)
        result = transistor_run(environment, folder, fit, band, nsel, start, STEP, "closed", step_max, trim)
        return preview, start, result

    settling, (preview, start, result) = spice.side_by_side(
        lambda: settling_run(environment, folder, data, band, nsel, plan, trim=trim), closed)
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
    print(f"settling_steps = {settling['steps']}")
    print(f"settling_cpu_s = {settling['cpu']:.1f}")
    print(f"preview_cpu_s = {preview['cpu']:.1f}")

    report("start_shift_mv", start["shift"] * 1e3, "{:.2f}", "held transistor ring to N times the reference")
    print(f"model static run: model.rows.static_phase on the corner's fit, N of {MODULUS[nsel]}, band {band}, "
          f"from {lock_vctrl:.4f} V")
    report("model_static_phase_ps", model_static * 1e12, "{:.2f}", "model static")
    _, transistor_static = print_transistor(result, fit, band, nsel, STEP, "closed")
    report("power_mw", result["power"] * 1e3, "{:.3f}", "closed")
    print(f"closed_steps = {result['steps']}")
    print(f"closed_cpu_s = {result['cpu']:.1f}")
    print(f"cpu_us_per_step = {result['cpu'] / result['steps'] * 1e6:.1f}")

    clock = own_cpu()
    report("model_static_error_ps", (model_static - transistor_static) * 1e12, "{:.2f}", "model static and closed")
    model_cpu += compare_model(folder, fit, band, nsel, result["start_vctrl"], result, STEP, "closed", trim)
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

    # no settling run here, so the run starts at the fit's lock and zero error
    preview = ring_preview(environment, folder, fit, band, nsel, vctrl, "worst", step_max, trim)
    start = mapped_start(fit, band, fit.modulus(nsel) * REFERENCE_HZ, {"vctrl": vctrl, "c1": vctrl, "static_phase": 0.0},
                         preview)
    result = transistor_run(environment, folder, fit, band, nsel, start, STEP, "worst", step_max, trim)
    print_transistor(result, fit, band, nsel, STEP, "worst")
    print(f"worst_cpu_s = {result['cpu'] + preview['cpu']:.1f}")
    compare_model(folder, fit, band, nsel, result["start_vctrl"], result, STEP, "worst", trim)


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
