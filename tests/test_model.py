# ============================================================================
# test_model.py   Model bench wire, delays and ring LSB on synthetic data
# ============================================================================
import numpy as np
import pytest

from snipt import model
from snipt.model import ModelError
from ring_signals import VDD, wave

STEP = 1e-12


# ----------------------------------------------------------------------------
# Wire
# ----------------------------------------------------------------------------
def netlist(ring_n5=6.0, turn=1.0):
    """Ring and cells with round figures in fF."""
    lines = [".subckt ring16 n0 vss"]
    for element in range(16):
        link = ring_n5 if element == 5 else 6.0
        lines += [f"Cn{element} n{element} vss {link}f", f"Cp{element} p{element} vss 6f",
                  f"Cnb{element} nb{element} vss 12f", f"Cpb{element} pb{element} vss 12f"]
    lines += [f"Cturn n5 p5 {turn}f", "Cfar n5 p13 0.4f", ".ends ring16"]
    for name, out_n in (("nora_element", 1.5), ("nora_initial", 1.7)):
        lines += [f".subckt {name} in_n in_p out_n out_p outb_n outb_p fb_n fb_p vss",
                  f"C1 out_n vss {out_n}f", "C2 out_p vss 1.5f", "C3 in_n vss 0.5f", "C4 in_p vss 0.5f",
                  "C5 outb_n vss 1f", "C6 outb_p vss 1f", "C7 fb_n vss 1f", "C8 fb_p vss 1f",
                  "C9 out_n out_p 0.3f", f".ends {name}"]
    lines += [".subckt sync_latch out_n out_p vss", "C1 out_n vss 1f", "C2 out_p vss 1f", ".ends sync_latch"]
    return "\n".join(lines)


def wires(text, *args):
    values = {}
    for line in model.chain_wires(model.capacitors(text), *args):
        name, first, second, value = line.split()
        values[(first, second)] = float(value) * 1e15
    return values


def test_link_takes_the_ring_less_the_cells():
    values = wires(netlist())
    # slot 8 holds element 5; slot 3 element 0 (nora_initial)
    assert values[("n8", "0")] == pytest.approx(6 - 1.5 - 0.5 - 1)
    assert values[("p8", "0")] == pytest.approx(6 - 1.5 - 0.5 - 1)
    # element 0 has no coupling of its halves in the ring, so the cell's 0.3 fF
    # comes off its ground share
    assert values[("n3", "0")] == pytest.approx(6 - 1.7 - 0.5 - 1 - 0.3)
    # the last slot has no next element to hold its input
    assert values[("n24", "0")] == pytest.approx(6 - 1.5 - 1)


def test_feedback_takes_the_ring_less_both_ends():
    values = wires(netlist())
    assert values[("nb8", "0")] == pytest.approx(12 - 1 - 1)
    # slot 0 feeds no element in the chain
    assert values[("nb0", "0")] == pytest.approx(12 - 1)


def test_coupling_between_halves_stays_a_coupling():
    values = wires(netlist(turn=1.0))
    assert values[("n8", "p8")] == pytest.approx(1.0 - 0.3)
    # elements 5 and 13 are eight apart: the nearer slot for 13 is 8 back
    assert values[("n8", "p0")] == pytest.approx(0.2)
    # element 6 has no such coupling in the ring, so the cell's goes to ground
    assert ("n9", "p9") not in values
    assert values[("n9", "0")] == pytest.approx(6 - 1.5 - 0.5 - 1 - 0.3)


def test_cells_holding_more_than_the_ring_fail():
    with pytest.raises(ModelError):
        wires(netlist(ring_n5=2.0))


def test_missing_cell_fails():
    with pytest.raises(ModelError):
        wires(netlist().replace("sync_latch", "other_latch"))


def test_one_shot_slots_are_renamed():
    values = wires(netlist(), range(3, 7), lambda kind, slot: f"{kind}{slot - 3}")
    assert values[("n0", "0")] == pytest.approx(6 - 1.7 - 0.5 - 1 - 0.3)
    assert values[("nb3", "0")] == pytest.approx(12 - 1 - 1)
    assert ("n4", "0") not in values


def test_values_with_units_are_read():
    assert model.number("2.5f") == pytest.approx(2.5e-15)
    assert model.number("3e-16") == pytest.approx(3e-16)
    with pytest.raises(ModelError):
        model.number("abc")


# ----------------------------------------------------------------------------
# Chain delays
# ----------------------------------------------------------------------------
FIRST = 2.3e-9
LINK = 70e-12
SKEW = 4e-12
PRECHARGE = 200e-12
ENABLE = 150e-12


def chain_columns(slow_slot=None, slow_n=10e-12):
    """Chain whose slots fire LINK apart, n SKEW early and p SKEW late."""
    centres = []
    n_fall, p_rise = [], []
    for slot in range(model.SLOTS):
        centre = FIRST + slot * LINK + (slow_n / 2 if slow_slot is not None and slot >= slow_slot else 0)
        n = centre - SKEW + (slow_n / 2 if slot == slow_slot else 0)
        p = centre + SKEW - (slow_n / 2 if slot == slow_slot else 0)
        centres.append(centre)
        n_fall.append(n)
        p_rise.append(p)
    time = np.arange(0, 7e-9, STEP)
    columns = {"time": time}
    for slot in range(model.SLOTS):
        driver = slot + 3
        n_toggles, p_toggles, en_n, en_p = [n_fall[slot]], [p_rise[slot]], [], []
        if driver < model.SLOTS:
            precharged = centres[driver] + PRECHARGE
            n_toggles.append(precharged - 3e-12)
            p_toggles.append(precharged + 3e-12)
            en_n.append(centres[driver] + 20e-12)
            en_p.append(centres[driver] + 20e-12)
            if driver + 3 < model.SLOTS:
                enabled = centres[driver + 3] + PRECHARGE + ENABLE
                en_n.append(enabled - 5e-12)
                en_p.append(enabled + 5e-12)
        columns[f"n{slot}"] = wave(time, n_toggles, True)
        columns[f"p{slot}"] = wave(time, p_toggles, False)
        columns[f"en_n{slot}"] = wave(time, en_n, True)
        columns[f"en_p{slot}"] = wave(time, en_p, False)
    return columns


def test_chain_delays_of_an_even_chain():
    delays = model.chain_delays(chain_columns(), VDD)
    assert delays["n_edge"] == pytest.approx([LINK - SKEW] * 16, abs=0.05e-12)
    assert delays["p_edge"] == pytest.approx([LINK + SKEW] * 16, abs=0.05e-12)
    assert delays["precharge"] == pytest.approx([PRECHARGE] * 16, abs=0.05e-12)
    assert delays["enable"] == pytest.approx([ENABLE] * 16, abs=0.05e-12)


def test_a_slow_half_moves_its_element_and_the_next_input():
    # Slot 12 (element 9): n half 10 ps late, p half on time, so its mid-time
    # and every later slot are 5 ps late. Element 10 counts from that mid-time.
    delays = model.chain_delays(chain_columns(slow_slot=12), VDD)
    assert delays["n_edge"][9] == pytest.approx(LINK - SKEW + 10e-12, abs=0.05e-12)
    assert delays["p_edge"][9] == pytest.approx(LINK + SKEW, abs=0.05e-12)
    assert delays["n_edge"][10] == pytest.approx(LINK - SKEW, abs=0.05e-12)
    assert delays["p_edge"][10] == pytest.approx(LINK + SKEW, abs=0.05e-12)
    assert delays["n_edge"][8] == pytest.approx(LINK - SKEW, abs=0.05e-12)


def test_chain_without_a_firing_fails():
    columns = chain_columns()
    columns["p17"] = np.zeros_like(columns["time"])
    with pytest.raises(ModelError):
        model.chain_delays(columns, VDD)


# ----------------------------------------------------------------------------
# One-shot run and ring
# ----------------------------------------------------------------------------
def test_one_shot_paths():
    time = np.arange(0, 8e-9, STEP)
    columns = {"time": time,
               "start": wave(time, [2.1e-9], False), "stop": wave(time, [3.6e-9], False),
               "arm": wave(time, [1.25e-9], False), "started": wave(time, [2.47e-9], False),
               "stopped": wave(time, [3.95e-9], False),
               "enable": wave(time, [1.5e-9, 5.7e-9], False),
               "n0": wave(time, [2.59e-9], True), "p0": wave(time, [2.61e-9], False)}
    found = model.one_shot_delays(columns, VDD)
    expected = {"start_n_edge": 120e-12, "start_p_edge": 140e-12, "start_path": 370e-12,
                "stop_path": 350e-12, "freeze_path": 1750e-12, "arm_path": 250e-12}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.05e-12), name


def test_ring_lsb_leaves_out_the_first_revolution():
    time = np.arange(0, 12e-9, STEP)
    firings = [[] for _ in range(16)]
    moment = 2.5e-9
    for firing in range(16 * 7):
        firings[firing % 16].append(moment)
        moment += 80e-12 if firing < 16 else 70e-12
    columns = {"time": time}
    for element in range(16):
        toggles = sorted(firings[element] + [fired + 300e-12 for fired in firings[element]])
        columns[f"p{element}"] = wave(time, toggles, False)
    assert model.ring_lsb(columns, VDD) == pytest.approx(70e-12, rel=1e-4)


def test_ring_that_never_fires_fails():
    time = np.arange(0, 2e-9, STEP)
    columns = {"time": time} | {f"p{element}": np.zeros_like(time) for element in range(16)}
    with pytest.raises(ModelError):
        model.ring_lsb(columns, VDD)


def test_bench_outside_signoff_prints_nothing_and_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert capsys.readouterr().out == ""
