# ============================================================================
# model.py   Model bench: element delays, code density, ring LSB
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import code_density, measure, waves

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "model" / "code_density_tb.sv", ROOT / "model" / "snipt_model.sv",
                 ROOT / "rtl" / "snipt_decoder.sv"]

ELEMENTS = 16
FEEDBACK = 3
SLOTS = 25
# Slot s of the element chain holds ring element (s + LEAD) mod 16; slots 3
# to 18 are elements 0 to 15.
LEAD = 13
FIRST_SLOT = 3
RANGE_PS = 1.0e6
FIRE_AT = 2e-9
# The last enable of the chain comes by 5.4 ns at ss
CHAIN_END = 7e-9
ONE_SHOT_END = 8e-9
# Revolutions of the ring run after its first
RING_REVOLUTIONS = 5
# Longest simulation allowed for one ngspice or Icarus run
TIMEOUT_S = 1800
# A wire below this is taken as a rounding of the extraction and clamped to zero
WIRE_FLOOR = -0.05e-15

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Wire from the extracted netlist
# ----------------------------------------------------------------------------
def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if match is None:
        raise ModelError(f"{text!r} is not a value")
    value, unit = float(match.group(1)), match.group(2).lower()
    if unit.startswith("meg"):
        return value * 1e6
    return value * SUFFIX.get(unit[:1], 1.0) if unit else value


def capacitors(text):
    """Capacitance between each pair of nets of each subcircuit:
    {subckt: {(net, net): F}}, each pair sorted."""
    found = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(fields[1], {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("c") and len(fields) >= 4:
            first, second = fields[1], fields[2]
            if first != second:
                pair = tuple(sorted((first, second)))
                current[pair] = current.get(pair, 0.0) + number(fields[3].split("=")[-1])
    return found


def ring_element(slot):
    return (slot + LEAD) % ELEMENTS


def slot_cell(slot):
    return "nora_initial" if ring_element(slot) == 0 else "nora_element"


def wrapped(offset):
    return (offset + ELEMENTS // 2) % ELEMENTS - ELEMENTS // 2


RING_NET = re.compile(r"(n|p|nb|pb)(\d+)")


def chain_wires(totals, slots=range(SLOTS), name=lambda kind, slot: f"{kind}{slot}"):
    """Capacitors that give the chain's link and feedback nets the ring's wire.

    Slot s holds ring element (s + 13) mod 16 and takes the nets of that
    element in the extracted ring. A capacitor of the ring between two of
    these nets joins the two chain nets whose slots lie as far apart as the
    elements do in the ring (the nearer way round), or goes to ground where
    that slot is outside the chain. What the chain's own extracted cells
    already hold between the same nets is taken off. Returns lines of
    capacitors.
    """
    for cell in ("ring16", "nora_element", "nora_initial", "sync_latch"):
        if cell not in totals:
            raise ModelError(f"the netlist has no subcircuit {cell}")
    slots = list(slots)
    chain_nets = {name(kind, slot) for slot in slots for kind in ("n", "p", "nb", "pb")}
    target_pair, target_ground = {}, {net: 0.0 for net in chain_nets}

    def add(table, key, value):
        table[key] = table.get(key, 0.0) + value

    # Ring wire at each slot
    for (first, second), value in totals["ring16"].items():
        for near, far in ((first, second), (second, first)):
            match = RING_NET.fullmatch(near)
            if match is None:
                continue
            kind, element = match.group(1), int(match.group(2))
            other = RING_NET.fullmatch(far)
            for slot in slots:
                if ring_element(slot) != element:
                    continue
                net = name(kind, slot)
                if other is not None:
                    partner = slot + wrapped(int(other.group(2)) - element)
                    if partner in slots:
                        add(target_pair, tuple(sorted((net, name(other.group(1), partner)))), value / 2)
                        continue
                add(target_ground, net, value)

    # What the chain's cells hold
    held_pair, held_ground = {}, {}
    for slot in slots:
        ports = {"out_n": name("n", slot), "out_p": name("p", slot),
                 "outb_n": name("nb", slot), "outb_p": name("pb", slot)}
        if slot - 1 in slots:
            ports |= {"in_n": name("n", slot - 1), "in_p": name("p", slot - 1)}
        if slot + FEEDBACK in slots:
            ports |= {"fb_n": name("nb", slot + FEEDBACK), "fb_p": name("pb", slot + FEEDBACK)}
        latch = {"out_n": name("n", slot), "out_p": name("p", slot)}
        for cell, mapping in ((slot_cell(slot), ports), ("sync_latch", latch)):
            for (first, second), value in totals[cell].items():
                nets = [mapping.get(first), mapping.get(second)]
                if all(nets):
                    add(held_pair, tuple(sorted(nets)), value)
                else:
                    for net in nets:
                        if net:
                            add(held_ground, net, value)

    # Differences; a pair the cells hold more of moves its excess to ground
    pairs = {}
    ground = {net: target_ground[net] - held_ground.get(net, 0.0) for net in chain_nets}
    for pair in set(target_pair) | set(held_pair):
        value = target_pair.get(pair, 0.0) - held_pair.get(pair, 0.0)
        if value >= 0:
            pairs[pair] = value
        else:
            for net in pair:
                ground[net] += value
    for net, value in ground.items():
        if value < WIRE_FLOOR:
            raise ModelError(f"net {net}: the chain's cells hold {-value * 1e15:.2f} fF more than the ring")

    lines = [f"cw_{net} {net} 0 {max(value, 0.0):.6g}" for net, value in sorted(ground.items())]
    lines += [f"cc_{first}_{second} {first} {second} {value:.6g}"
              for (first, second), value in sorted(pairs.items()) if value > 0]
    return lines


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------
def run_deck(folder, name, bench, header, netlist, end, lines=()):
    """Run one ngspice deck in folder and return the columns of name.dat."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"SNIPT model bench: {name}",
                               f".include {header}",
                               f".include {netlist}",
                               f".param t_end = {end:.6g}",
                               *lines,
                               (BENCHES / bench).read_text(),
                               ".end", ""]))
    log = folder / f"{name}.log"
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    with log.open("w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if re.search(r"\berror\b|aborted|singular|timestep too small", line, re.IGNORECASE)]
    if done.returncode != 0 or failed:
        raise ModelError(f"{name}: ngspice failed ({failed[0] if failed else done.returncode}), see {log}")
    columns = waves.read(data)
    if columns["time"][-1] < 0.999 * end:
        raise ModelError(f"{name}: the run stopped at {columns['time'][-1]:.3g} s of {end:.3g} s")
    return columns


def crossing(columns, name, level, edge, after):
    times = measure.crossings(columns["time"], columns[name], level, edge)
    found = measure.first_after(times, after)
    if found is None:
        raise ModelError(f"{name} has no {edge} after {after * 1e9:.3f} ns")
    return found


def chain_delays(columns, vdd):
    """Delays of elements 0 to 15 from the chain's single wavefront, s.

    Each slot's firing is the mid-time of its out_n fall and out_p rise, and
    an element's input is its predecessor's firing. The precharge runs from
    the firing of the element three places on to the mid-time of the element's
    own out_n rise and out_p fall, and the enable from the precharge of the
    element three places on to the mid-time of its en_n rise and en_p fall.
    """
    level = vdd / 2
    n_fall, p_rise, fired, precharged = {}, {}, {}, {}
    for slot in range(SLOTS):
        n_fall[slot] = crossing(columns, f"n{slot}", level, "fall", FIRE_AT)
        p_rise[slot] = crossing(columns, f"p{slot}", level, "rise", FIRE_AT)
        fired[slot] = (n_fall[slot] + p_rise[slot]) / 2
    for slot in range(FIRST_SLOT, FIRST_SLOT + ELEMENTS + FEEDBACK):
        precharged[slot] = (crossing(columns, f"n{slot}", level, "rise", n_fall[slot])
                            + crossing(columns, f"p{slot}", level, "fall", p_rise[slot])) / 2

    delays = {"n_edge": [], "p_edge": [], "precharge": [], "enable": []}
    for slot in range(FIRST_SLOT, FIRST_SLOT + ELEMENTS):
        driver = slot + FEEDBACK
        disabled = crossing(columns, f"en_n{slot}", level, "fall", FIRE_AT)
        enabled = (crossing(columns, f"en_n{slot}", level, "rise", disabled)
                   + crossing(columns, f"en_p{slot}", level, "fall",
                              crossing(columns, f"en_p{slot}", level, "rise", FIRE_AT))) / 2
        delays["n_edge"].append(n_fall[slot] - fired[slot - 1])
        delays["p_edge"].append(p_rise[slot] - fired[slot - 1])
        delays["precharge"].append(precharged[slot] - fired[driver])
        delays["enable"].append(enabled - precharged[driver])
    for name, values in delays.items():
        if min(values) <= 0:
            raise ModelError(f"a {name} time is not positive: {min(values) * 1e12:.1f} ps")
    return delays


def one_shot_delays(columns, vdd):
    """Element 0's first firing from started, and the input buffer's paths, s."""
    level = vdd / 2
    start = crossing(columns, "start", level, "rise", 0)
    started = crossing(columns, "started", level, "rise", start)
    stop = crossing(columns, "stop", level, "rise", started)
    stopped = crossing(columns, "stopped", level, "rise", stop)
    arm = crossing(columns, "arm", level, "rise", 0)
    return {
        "start_n_edge": crossing(columns, "n0", level, "fall", started) - started,
        "start_p_edge": crossing(columns, "p0", level, "rise", started) - started,
        "start_path": started - start,
        "stop_path": stopped - stop,
        "freeze_path": crossing(columns, "enable", level, "fall", stopped) - stopped,
        "arm_path": crossing(columns, "enable", level, "rise", arm) - arm,
    }


def ring_lsb(columns, vdd):
    """Mean LSB of the ring over the revolutions after the first, s."""
    level = vdd / 2
    p_rise = [measure.crossings(columns["time"], columns[f"p{element}"], level, "rise")
              for element in range(ELEMENTS)]
    if not len(p_rise[0]):
        raise ModelError("element 0 of the ring never fired")
    second = measure.first_after(p_rise[0], p_rise[0][0])
    if second is None:
        raise ModelError("the ring did not finish its first revolution")
    count = sum(int(np.sum(times >= second)) for times in p_rise)
    if count < 3 * ELEMENTS:
        raise ModelError(f"{count} firings after the first revolution, at least {3 * ELEMENTS} needed")
    return measure.lsb_seconds(p_rise, second, np.inf)


def write_delays(path, chain, one_shot):
    lines = ["# Element delays of one model bench run, ps"]
    for name in ("n_edge", "p_edge", "precharge", "enable"):
        lines += [f"{name:<12} {element:2d} {value * 1e12:10.4f}" for element, value in enumerate(chain[name])]
    lines += [f"{name:<15} {value * 1e12:10.4f}" for name, value in one_shot.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, delays):
    """Run the code-density testbench on the model and read its record."""
    binary = folder / "code_density.vvp"
    codes = folder / "codes.txt"
    codes.unlink(missing_ok=True)
    steps = [["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, MODEL_SOURCES)],
             ["vvp", "-n", str(binary), f"+snipt_delays={delays}", f"+codes={codes}"]]
    with (folder / "model.log").open("w") as output:
        for step in steps:
            try:
                done = subprocess.run(step, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                      timeout=TIMEOUT_S)
            except subprocess.TimeoutExpired:
                raise ModelError(f"{step[0]} ran past {TIMEOUT_S} s") from None
            if done.returncode != 0:
                raise ModelError(f"{step[0]} failed, see {folder / 'model.log'}")
    text = (folder / "model.log").read_text(errors="replace")
    if re.search(r"\b(error|fatal|warning)\b", text, re.IGNORECASE):
        raise ModelError(f"the model run reported a problem, see {folder / 'model.log'}")
    return code_density.read(codes)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; run the bench through signoff") from None
    for path in (folder, header, netlist):
        if not path.exists():
            raise ModelError(f"{path} does not exist")
    # Mismatch samples carry a seed; the nominal run of a corner has none.
    nominal = os.environ.get("SIGNOFF_SEED", "") == ""
    return folder, header, netlist, vdd, nominal


def figures(folder, header, netlist, vdd, nominal):
    totals = capacitors(netlist.read_text())
    result = {}

    # Element delays of the running ring
    chain = chain_delays(run_deck(folder, "chain", "element_chain.sp", header, netlist, CHAIN_END,
                                  chain_wires(totals)), vdd)
    element_ps = [(n + p) / 2 * 1e12 for n, p in zip(chain["n_edge"], chain["p_edge"])]

    # First firing of element 0 and the input buffer's paths
    wires = chain_wires(totals, range(FIRST_SLOT, FIRST_SLOT + 4),
                        lambda kind, slot: f"{kind}{slot - FIRST_SLOT}")
    one_shot = one_shot_delays(run_deck(folder, "one_shot", "one_shot.sp", header, netlist, ONE_SHOT_END,
                                        wires), vdd)

    # Model and its code density
    delays = folder / "delays.txt"
    write_delays(delays, chain, one_shot)
    record = run_model(folder, delays)
    codes, dnl, inl, lsb_ps = code_density.linearity(record)
    error, n0, n50, _ = code_density.range_error(record, lsb_ps, RANGE_PS)
    result["dnl_lsb"] = float(np.abs(dnl).max())
    result["inl_lsb"] = float(np.abs(inl).max())
    result["range_error_lsb"] = error
    result["lsb_ps"] = lsb_ps
    result["element_min_ps"] = min(element_ps)
    result["element_max_ps"] = max(element_ps)
    result["n0_code"] = n0
    result["n50_code"] = n50

    # Extracted ring, nominal runs only
    if nominal:
        revolution = ELEMENTS * lsb_ps * 1e-12
        end = FIRE_AT + 1e-9 + (RING_REVOLUTIONS + 1) * revolution
        ring = ring_lsb(run_deck(folder, "ring_run", "ring_run.sp", header, netlist, end), vdd)
        result["ring_lsb_ps"] = ring * 1e12
        result["lsb_error_pct"] = abs(lsb_ps * 1e-12 - ring) / ring * 100
    return result


def main():
    try:
        result = figures(*environment())
    except (ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
