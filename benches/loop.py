import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from aurtx import bench, deck, measure, spice

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 50e6
MODULUS = {0: 12, 1: 14, 2: 16}


def netlist_with(environment, behavioural, folder):
    """Return the cells file, with the named blocks taken from benches/behavioural."""
    if not behavioural:
        return environment.netlist
    text = Path(environment.netlist).read_text()
    for name in behavioural:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text)
        text += (ROOT / "benches/behavioural" / f"{name}.spice").read_text() + "\n"
    path = folder / "cells_mixed.spice"
    path.write_text(text)
    return path


def deck_text(environment, netlist, band, nsel, vctrl, stop, ref_first=None, hold_release=None,
              rst_release=2e-9, wrdata=None, step_max=25e-12):
    vdd = environment.vdd
    lines = [*deck.head("aurtx loop", environment.header, deck.STANDARD_CELLS, netlist,
                        ROOT / "blocks/aurtx.spice", options="method=trap klu"),
             f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}"]

    # code pins through kit inverters
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update(nsel0=nsel & 1, nsel1=(nsel >> 1) & 1, preset=0, pd=0, fast=0, clk_en=1)
    for name, level in levels.items():
        lines.append(deck.logic_input(name, deck.wave([(0, level * vdd)])))
    lines.append(deck.logic_input("rst", deck.wave(deck.step(rst_release, vdd, 0))))
    hold = [(0, vdd)] if hold_release is None else deck.step(hold_release, vdd, 0)
    lines.append(deck.logic_input("hold", deck.wave(hold)))

    # reference through a 200 ohm source
    if ref_first is None:
        lines.append("vref ref_src 0 0")
    else:
        period = 1 / REFERENCE_HZ
        lines.append(f"vref ref_src 0 pulse(0 {vdd} {ref_first - deck.EDGE / 2:.6e} {deck.EDGE:.3e} "
                     f"{deck.EDGE:.3e} {period / 2 - deck.EDGE:.6e} {period:.6e})")
    lines.append("rref ref_src ref 200")

    lines.append("xpll ref clk_out fb band0 band1 band2 band3 nsel0 nsel1 hold preset pd fast "
                 "clk_en rst vdd 0 aurtx")
    lines.append("cload clk_out 0 250f")
    lines.append(f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.xlpf.c1top)={vctrl:.5f}")

    vectors = "v(ref) v(fb) v(xpll.ring) v(xpll.vctrl) i(vdd)"
    commands = [f"save {vectors}", f"tran 1p {stop:.6e} 0 {step_max:.3e}", "rusage all"]
    if wrdata:
        commands.append(f"wrdata {wrdata} {vectors}")
    return "\n".join(lines + deck.control(*commands)) + "\n"


def ring_frequency(environment, netlist, folder, name, band, nsel, vctrl, settle=60e-9, span=40e-9):
    text = deck_text(environment, netlist, band, nsel, vctrl, settle + span, wrdata=f"{name}.txt")
    spice.run(text, folder, name)
    table = measure.read_table(folder / f"{name}.txt")
    frequency, _ = measure.window_frequency(table["time"], table["v(xpll.ring)"], environment.vdd / 2,
                                            settle, settle + span)
    return frequency


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks taken from benches/behavioural")
    parser.add_argument("--nsel", type=int, default=2)
    parser.add_argument("--duration", type=float, default=3e-6)
    parser.add_argument("--start-error", type=float, default=1.0e-9)
    args = parser.parse_args()

    environment = spice.environment()
    folder = Path(environment.folder)
    netlist = netlist_with(environment, [n for n in args.behavioural.split(",") if n], folder)
    target = MODULUS[args.nsel] * REFERENCE_HZ
    vmid = 0.486 * environment.vdd

    # band search at the preset voltage
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        frequency = ring_frequency(environment, netlist, folder, f"search{bit}", trial, args.nsel, vmid)
        print(f"search band {trial}: {frequency / 1e6:.1f} MHz", file=sys.stderr)
        if frequency >= target:
            band = trial

    # lock point in that band
    probes = [vmid - 0.1, vmid, vmid + 0.1]
    frequencies = [ring_frequency(environment, netlist, folder, f"point{i}", band, args.nsel, v)
                   for i, v in enumerate(probes)]
    fit = np.polyfit(frequencies, probes, 2)
    vlock = float(np.polyval(fit, target))
    if not 0.3 < vlock < environment.vdd - 0.3:
        raise SystemExit(f"no lock point in band {band}: {frequencies}")

    # first divider edge with the loop held
    name = "preview"
    text = deck_text(environment, netlist, band, args.nsel, vlock, 80e-9, wrdata=f"{name}.txt")
    spice.run(text, folder, name)
    table = measure.read_table(folder / f"{name}.txt")
    fb_edges = measure.edges(table["time"], table["v(fb)"], environment.vdd / 2)
    if len(fb_edges) < 2:
        raise SystemExit("the divider gave fewer than two edges in the preview run")
    ref_first = fb_edges[0] - args.start_error

    # closed loop
    name = "closed"
    # a 10 ps step limit: at 25 ps the divider's delay moved by 5 ps from cycle to cycle at ff
    text = deck_text(environment, netlist, band, args.nsel, vlock, args.duration, ref_first=ref_first,
                     hold_release=ref_first - 2e-9, wrdata=f"{name}.txt", step_max=10e-12)
    log = spice.run(text, folder, name)
    table = measure.read_table(folder / f"{name}.txt")
    t = table["time"]
    level = environment.vdd / 2
    ref_edges = measure.edges(t, table["v(ref)"], level)
    fb_edges = measure.edges(t, table["v(fb)"], level)
    errors = measure.phase_errors(ref_edges, fb_edges)
    # lock.csv and the start error index errors by reference edge, so every edge must have its pair
    if len(errors) != len(ref_edges):
        raise ValueError(f"{len(ref_edges) - len(errors)} reference edges have no divider edge within half a period")
    period = 1 / REFERENCE_HZ
    window = (t >= ref_edges[-1] - 10 * period) & (t <= ref_edges[-1])
    power = measure.average_power(t, -table["i(vdd)"], environment.vdd,
                                  ref_edges[-11], ref_edges[-1])
    final_vctrl = float(np.mean(table["v(xpll.vctrl)"][window]))

    steps = len(t)
    np.savetxt(folder / "lock.csv", np.column_stack([ref_edges, errors]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")
    decimate = max(1, steps // 4000)
    np.savetxt(folder / "vctrl.csv", np.column_stack([t[::decimate], table["v(xpll.vctrl)"][::decimate]]),
               delimiter=",", header="time_s,vctrl_v", comments="")

    analysis = re.search(r"Total analysis time.*?=\s*([0-9.eE+-]+)", Path(log).read_text())
    if not analysis:
        raise ValueError(f"{log} reports no analysis time")
    print(f"band = {band}")
    print(f"lock_vctrl_v = {final_vctrl:.4f}")
    print(f"start_vctrl_offset_mv = {(vlock - final_vctrl) * 1e3:.2f}")
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"static_phase_ps = {measure.static_phase(errors) * 1e12:.2f}")
    print(f"phase_wander_ps = {measure.wander(errors) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"closed_steps = {steps}")
    print(f"closed_cpu_s = {float(analysis.group(1)):.1f}")
    print(f"cpu_us_per_step = {float(analysis.group(1)) / steps * 1e6:.1f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    bench.run(main, "loop")
