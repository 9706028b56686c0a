import random
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from nachain import chain
from nachain.chain import (Chaining, ChainError, Step, agreement, balance_bounds, bipartition,
                           brute_force_breaks, check_chaining, clusters, components, cut_size,
                           degrees, diffusion_graphs, euler_chaining, least_breaks, read_cases, refine, reorder,
                           report)
from nachain.netlist import Device, read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "chain"
CASE_FILES = [CASES / "random.cdl", CASES / "cells.cdl"]
MAJ3M = ROOT / "cells" / "nachain_maj3m_1" / "nachain_maj3m_1.cdl"


def nfet(name, source, drain, w=420, gate="G", m=1):
    return Device(name, "sky130_fd_pr__nfet_01v8", drain, gate, source, "VNB", w, 150, m, 0)


def pfet(name, source, drain, w=420, gate="G"):
    return Device(name, "sky130_fd_pr__pfet_01v8_hvt", drain, gate, source, "VPB", w, 150, 1, 0)


def path(count, prefix="M"):
    return [nfet(f"{prefix}{index}", f"N{index}", f"N{index + 1}") for index in range(count)]


# Figure 5 of the placement paper: (5, F, 2, B, 1, H, 7, A, 6, 0, E, 4, G, 0, C, 3, D, 0)
FIGURE_5 = [nfet("F", "5", "2"), nfet("B", "2", "1"), nfet("H", "1", "7"), nfet("A", "7", "6"),
            nfet("E", "0", "4"), nfet("G", "4", "0"), nfet("C", "0", "3"), nfet("D", "3", "0")]


def names(chaining):
    return [[step.device.name for step in subchain] for subchain in chaining.subchains]


# Diffusion graph

def test_degrees_and_components():
    devices = [nfet("M1", "A", "B", gate="X"), nfet("M2", "B", "C"), nfet("M3", "D", "E", gate="X"),
               nfet("M4", "F", "F")]
    assert degrees(devices) == {"A": 1, "B": 2, "C": 1, "D": 1, "E": 1, "F": 2}
    # A shared gate joins nothing
    assert [[d.name for d in group] for group in components(devices)] == [["M1", "M2"], ["M3"], ["M4"]]


def test_diffusion_graphs_of_maj3m_1():
    cell = read_cell(MAJ3M, "nachain_maj3m_1")
    graphs = diffusion_graphs(cell.devices)
    assert list(graphs) == ["n", "p"]
    assert graphs["n"].nets == ("N_AB", "N_C", "VGND", "X", "XB")
    assert graphs["p"].nets == ("P_AB", "P_C", "VPWR", "X", "XB")
    assert [d.name for d in graphs["n"].edges] == [d.name for d in cell.devices if d.polarity == "n"]
    assert degrees(graphs["n"].edges)["VGND"] == 4
    assert list(diffusion_graphs([pfet("M1", "A", "B")])) == ["p"]


# Figure 5 worked by hand

def test_figure_5_by_hand():
    # F B H A is a path from 5 to 6, the only odd nets. E G C D meet net 0
    # four times and nets 4 and 3 twice, so they close on themselves. Two
    # trails cover the cluster, so it needs one break.
    paper = Chaining((
        (Step(FIGURE_5[0], "5", "2"), Step(FIGURE_5[1], "2", "1"), Step(FIGURE_5[2], "1", "7"),
         Step(FIGURE_5[3], "7", "6")),
        (Step(FIGURE_5[4], "0", "4"), Step(FIGURE_5[5], "4", "0"), Step(FIGURE_5[6], "0", "3"),
         Step(FIGURE_5[7], "3", "0")),
    ))
    check_chaining(paper, FIGURE_5)
    assert paper.breaks == 1

    assert least_breaks(FIGURE_5) == 1
    assert brute_force_breaks(FIGURE_5) == 1
    chaining = euler_chaining(FIGURE_5)
    assert chaining.breaks == 1
    assert sorted(map(sorted, names(chaining))) == [["A", "B", "F", "H"], ["C", "D", "E", "G"]]


def test_euler_with_random_choices_keeps_least_breaks():
    for seed in range(20):
        chaining = euler_chaining(FIGURE_5, random.Random(seed))
        check_chaining(chaining, FIGURE_5)
        assert chaining.breaks == 1


def test_orientation_is_recorded():
    devices = [nfet("M1", "A", "B"), nfet("M2", "C", "B")]
    chaining = euler_chaining(devices)
    assert chaining.breaks == 0
    (subchain,) = chaining.subchains
    assert [step.flipped for step in subchain] in ([False, True], [False, True][::-1])
    for step in subchain:
        assert step.flipped == (step.left == step.device.drain)


def test_small_cases_by_hand():
    # Two transistors on separate nets: two trails
    apart = [nfet("M1", "A", "B"), nfet("M2", "C", "D")]
    # The second must be flipped to share B
    flip = [nfet("M1", "A", "B"), nfet("M2", "C", "B")]
    # A star of three on net A: four odd nets, two trails
    star = [nfet("M1", "A", "B"), nfet("M2", "A", "C"), nfet("M3", "A", "D")]
    # Two in parallel close on themselves
    parallel = [nfet("M1", "A", "B"), nfet("M2", "A", "B")]
    # A device from a net to itself, as a MOS capacitor is
    loop = [nfet("M1", "A", "A")]
    for devices, breaks in ((apart, 1), (flip, 0), (star, 1), (parallel, 0), (loop, 0)):
        assert least_breaks(devices) == breaks
        assert brute_force_breaks(devices) == breaks
        chaining = euler_chaining(devices)
        check_chaining(chaining, devices)
        assert chaining.breaks == breaks


# Brute force

def test_brute_force_finds_the_best_order_in_either_listing():
    # Listed order gives three breaks; M2 M1 M4 M3 chains with none
    devices = [nfet("M1", "B", "C"), nfet("M2", "A", "B"), nfet("M3", "D", "E"), nfet("M4", "C", "D")]
    assert brute_force_breaks(devices) == 0
    assert brute_force_breaks(devices[::-1]) == 0
    shuffled = devices[:]
    random.Random(3).shuffle(shuffled)
    assert brute_force_breaks(shuffled) == 0


def test_brute_force_limit():
    assert brute_force_breaks(path(3), limit=3) == 0
    with pytest.raises(ChainError, match="limited to 3 transistors, this cluster has 4"):
        brute_force_breaks(path(4), limit=3)
    with pytest.raises(ChainError, match="limited to 8 transistors, this cluster has 9"):
        brute_force_breaks(path(9))
    with pytest.raises(ChainError, match="brute-force limit"):
        brute_force_breaks(path(2), limit=0)


# Garbled input

@pytest.mark.parametrize("terminal", ["drain", "gate", "source"])
@pytest.mark.parametrize("value", ["", "  ", None])
def test_missing_net(terminal, value):
    nets = {"drain": "B", "gate": "G", "source": "A", terminal: value}
    device = Device("M1", "sky130_fd_pr__nfet_01v8", nets["drain"], nets["gate"], nets["source"],
                    "VNB", 420, 150, 1, 7)
    for call in (least_breaks, euler_chaining, brute_force_breaks, clusters):
        with pytest.raises(ChainError, match=f"'M1' \\(line 7\\) has no {terminal} net"):
            call([nfet("M0", "A", "B"), device])


def test_empty_cluster():
    for call in (least_breaks, euler_chaining, brute_force_breaks):
        with pytest.raises(ChainError, match="empty cluster"):
            call([])
    with pytest.raises(ChainError, match="no transistors to cluster"):
        clusters([])


def test_other_garbled_clusters():
    with pytest.raises(ChainError, match="one polarity, these transistors are n and p"):
        euler_chaining([nfet("M1", "A", "B"), pfet("M2", "B", "C")])
    with pytest.raises(ChainError, match="M1 is given twice"):
        euler_chaining([nfet("M1", "A", "B"), nfet("M1", "B", "C")])
    with pytest.raises(ChainError, match="m=2; write each finger"):
        euler_chaining([nfet("M1", "A", "B", m=2)])
    with pytest.raises(ChainError, match="found text"):
        euler_chaining("M1 A B")
    with pytest.raises(ChainError, match="expected transistors"):
        clusters(5)
    with pytest.raises(ChainError, match="has model 'nfet'"):
        clusters([Device("M1", "nfet", "B", "G", "A", "VNB", 420, 150, 1, 0)])


def test_check_chaining_refuses_broken_chainings():
    a, b, c = nfet("M1", "A", "B"), nfet("M2", "B", "C"), nfet("M3", "D", "E")
    good = Chaining(((Step(a, "A", "B"), Step(b, "B", "C")), (Step(c, "D", "E"),)))
    check_chaining(good, [a, b, c])

    broken = {
        "missing": Chaining(((Step(a, "A", "B"), Step(b, "B", "C")),)),
        "twice": Chaining(((Step(a, "A", "B"), Step(b, "B", "C")), (Step(c, "D", "E"), Step(c, "E", "D")))),
        "not shared": Chaining(((Step(a, "B", "A"), Step(b, "B", "C")), (Step(c, "D", "E"),))),
        "wrong nets": Chaining(((Step(a, "A", "C"), Step(b, "C", "B")), (Step(c, "D", "E"),))),
        "empty": Chaining(((Step(a, "A", "B"), Step(b, "B", "C")), (), (Step(c, "D", "E"),))),
        "false break": Chaining(((Step(a, "A", "B"),), (Step(b, "B", "C"),), (Step(c, "D", "E"),))),
    }
    messages = {"missing": "missing \\['M3'\\]", "twice": "extra \\['M3'\\]",
                "not shared": "ending on A beside M2 starting on B",
                "wrong nets": "placed between A and C", "empty": "subchain 2 is empty",
                "false break": "share B"}
    for kind, chaining in broken.items():
        with pytest.raises(ChainError, match=messages[kind]):
            check_chaining(chaining, [a, b, c])


# Clusters

def test_cluster_limit():
    assert [len(cluster) for cluster in clusters(path(20))] == [20]

    split = clusters(path(21))
    assert len(split) == 2 and all(9 <= len(cluster) <= 12 for cluster in split)
    assert cut_size([cluster.devices for cluster in split]) == 1

    assert [len(cluster) for cluster in clusters(path(5), limit=5)] == [5]
    assert sorted(len(cluster) for cluster in clusters(path(6), limit=5)) == [3, 3]


def test_width_ratio():
    for wide in (840, 841):
        for devices in ([nfet("M1", "A", "B", w=420), nfet("M2", "B", "C", w=wide)],
                        [nfet("M2", "B", "C", w=wide), nfet("M1", "A", "B", w=420)]):
            groups = [[d.name for d in cluster.devices] for cluster in clusters(devices)]
            if wide == 840:
                assert len(groups) == 1
            else:
                assert sorted(groups) == [["M1"], ["M2"]]

    ratio = Fraction(3, 2)
    assert len(clusters([nfet("M1", "A", "B", w=420), nfet("M2", "B", "C", w=630)], width_ratio=ratio)) == 1
    assert len(clusters([nfet("M1", "A", "B", w=420), nfet("M2", "B", "C", w=631)], width_ratio=ratio)) == 2
    assert len(clusters([nfet("M1", "A", "B", w=420), nfet("M2", "B", "C", w=630)], width_ratio=1.5)) == 1


def test_width_band_reconnects_its_parts():
    # The wide middle transistor leaves the two narrow ones without shared diffusion
    devices = [nfet("M1", "A", "B"), nfet("M2", "B", "C", w=1000), nfet("M3", "C", "D")]
    groups = [[d.name for d in cluster.devices] for cluster in clusters(devices)]
    assert groups == [["M1"], ["M2"], ["M3"]]


def test_cut_size_by_hand():
    # Triangle A B C, triangle D E F, and a bridge from A to D
    a1, a2, a3 = nfet("A1", "A", "B"), nfet("A2", "B", "C"), nfet("A3", "C", "A")
    b1, b2, b3 = nfet("B1", "D", "E"), nfet("B2", "E", "F"), nfet("B3", "F", "D")
    bridge = nfet("T", "A", "D")
    # Nets A, B, D and E have both sides, C and F one: a cut of 4
    assert cut_size([(a1, b1, bridge), (a2, a3, b2, b3)]) == 4
    # The best split cuts net A only
    assert cut_size([(a1, a2, a3), (bridge, b1, b2, b3)]) == 1

    devices = [a1, b1, a2, b2, a3, b3, bridge]
    for seed in range(10):
        for listing in (devices, devices[::-1]):
            parts = bipartition(listing, rng=random.Random(seed))
            assert cut_size(parts) == 1
            assert sorted(map(len, parts)) == [3, 4]


def test_refine_from_a_poor_start():
    # The triangles and bridge of the hand cut above, from a start of cut 4
    a1, a2, a3 = nfet("A1", "A", "B"), nfet("A2", "B", "C"), nfet("A3", "C", "A")
    b1, b2, b3 = nfet("B1", "D", "E"), nfet("B2", "E", "F"), nfet("B3", "F", "D")
    devices = [a1, b1, nfet("T", "A", "D"), a2, a3, b2, b3]
    side, cut = refine(devices, [0, 0, 0, 1, 1, 1, 1])
    assert cut == 1 == cut_size(([d for d, s in zip(devices, side) if s == 0],
                                 [d for d, s in zip(devices, side) if s == 1]))

    # A path of six alternating sides cuts every inner net, 5. The balance
    # allows only 3 to 3, so FM must pass through 2 to 4 to reach a cut of 1.
    side, cut = refine(path(6), [0, 1, 0, 1, 0, 1])
    assert (cut, side.count(0)) == (1, 3)

    # From the least cut within the balance, FM must not step to 13 to 8
    devices = [nfet(f"M{index}", "P", "Q") for index in range(13)]
    devices += [nfet(f"K{index}", "R", "S") for index in range(8)]
    side, cut = refine(devices, [0] * 12 + [1] * 9)
    assert cut == 2 and 9 <= side.count(0) <= 12


@pytest.mark.parametrize("cuts", [(3, 1, 2, 4), (4, 2, 1, 3), (1, 1, 2, 2)])
def test_bipartition_keeps_the_least_cut_of_its_starts(monkeypatch, cuts):
    # Each start's result marks its place in the side of the first transistor
    results = iter([((number % 2, 0, 1, 1), cut) for number, cut in enumerate(cuts)])
    monkeypatch.setattr(chain, "refine", lambda devices, side, balance, passes, nets_of: next(results))
    first, _ = bipartition(path(4), starts=4)
    best = cuts.index(min(cuts))
    assert (path(4)[0] in first) == (best % 2 == 0)


def test_refine_refuses_a_bad_start():
    with pytest.raises(ChainError, match="0 or 1 for each of the 3 transistors"):
        refine(path(3), [0, 1])
    with pytest.raises(ChainError, match="0 or 1 for each"):
        refine(path(3), [0, 1, 2])
    with pytest.raises(ChainError, match="outside the balance of 1 to 2"):
        refine(path(3), [0, 0, 0])
    with pytest.raises(ChainError, match="balance must be at least 0 and below 1"):
        refine(path(3), [0, 1, 1], balance=1)


def test_balance_bounds():
    assert balance_bounds(21, Fraction(1, 5)) == (9, 12)
    assert balance_bounds(20, Fraction(1, 5)) == (8, 12)
    assert balance_bounds(10, 0) == (5, 5)
    assert balance_bounds(3, Fraction(1, 5)) == (1, 2)
    assert balance_bounds(2, 0.2) == (1, 1)


def test_bipartition_keeps_the_balance():
    # A star pulls every transistor to one side, the balance holds the split at 9 to 12
    star = [nfet(f"M{index}", "HUB", f"N{index}") for index in range(21)]
    for seed in range(5):
        parts = bipartition(star, rng=random.Random(seed))
        assert 9 <= len(parts[0]) <= 12 and len(parts[0]) + len(parts[1]) == 21
    parts = bipartition(star, balance=0, rng=random.Random(1))
    assert sorted(map(len, parts)) == [10, 11]


def test_bipartition_cut_within_the_balance():
    # Thirteen transistors from P to Q and eight from R to S split with no
    # cut at 13 to 8, which the balance forbids. Within 9 to 12 the least
    # cut puts one to four P-Q transistors with the R-S side and cuts P and Q.
    devices = [nfet(f"M{index}", "P", "Q") for index in range(13)]
    devices += [nfet(f"K{index}", "R", "S") for index in range(8)]
    for seed in range(5):
        for listing in (devices, devices[::-1]):
            parts = bipartition(listing, rng=random.Random(seed))
            assert all(9 <= len(part) <= 12 for part in parts)
            assert cut_size(parts) == 2

    # Twelve and nine split with no cut within the balance
    devices = [nfet(f"M{index}", "P", "Q") for index in range(12)]
    devices += [nfet(f"K{index}", "R", "S") for index in range(9)]
    for seed in range(20):
        assert cut_size(bipartition(devices, rng=random.Random(seed))) == 0


def test_bipartition_of_both_polarities_with_their_nets():
    # Two NAND2 gates joined by Y. Their N and P transistors share no
    # diffusion, so only the gate nets tie each gate together.
    def nand(prefix, a, b, y):
        return [nfet(f"{prefix}N1", "VGND", f"{prefix}_N", gate=a),
                nfet(f"{prefix}N2", f"{prefix}_N", y, gate=b),
                pfet(f"{prefix}P1", "VPWR", y, gate=a), pfet(f"{prefix}P2", "VPWR", y, gate=b)]

    def signal_nets(device):
        return {device.drain, device.gate, device.source} - {"VGND", "VPWR"}

    devices = nand("U1", "A", "B", "Y") + nand("U2", "Y", "C", "Z")
    for seed in range(5):
        parts = bipartition(devices, rng=random.Random(seed), nets_of=signal_nets)
        assert sorted(sorted(d.name for d in part) for part in parts) == [
            ["U1N1", "U1N2", "U1P1", "U1P2"], ["U2N1", "U2N2", "U2P1", "U2P2"]]

    # FM from alternate sides, a cut of four nets
    side, cut = refine(devices, [0, 1, 0, 1, 0, 1, 0, 1], nets_of=signal_nets)
    assert (tuple(side), cut) == ((0, 0, 0, 0, 1, 1, 1, 1), 1)

    with pytest.raises(ChainError, match="a cluster holds one polarity"):
        bipartition(devices)
    with pytest.raises(ChainError, match="a cluster holds one polarity"):
        refine(devices, [0, 0, 0, 0, 1, 1, 1, 1])


def test_bad_parameters():
    with pytest.raises(ChainError, match="cluster limit"):
        clusters(path(2), limit=0)
    with pytest.raises(ChainError, match="cluster limit"):
        clusters(path(2), limit=True)
    with pytest.raises(ChainError, match="width ratio must be at least 1"):
        clusters(path(2), width_ratio=Fraction(99, 100))
    with pytest.raises(ChainError, match="width ratio must be a number"):
        clusters(path(2), width_ratio="2")
    for balance in (1, Fraction(-1, 10)):
        with pytest.raises(ChainError, match="balance must be at least 0 and below 1"):
            clusters(path(2), balance=balance)
    with pytest.raises(ChainError, match="cannot split 1 transistor"):
        bipartition(path(1))
    with pytest.raises(ChainError, match="starts"):
        bipartition(path(2), starts=0)
    with pytest.raises(ChainError, match="passes"):
        bipartition(path(2), passes=0)


def test_maj3m_1_clusters():
    cell = read_cell(MAJ3M, "nachain_maj3m_1")
    found = clusters(cell.devices)
    # The inverter's 1.0 um pfet is over twice the 0.42 um majority pfets
    assert [(cluster.polarity, len(cluster)) for cluster in found] == [("n", 6), ("p", 5), ("p", 1)]
    assert [d.name for d in found[0].devices] == [d.name for d in cell.devices if d.polarity == "n"]


def test_clusters_hold_every_transistor_once_and_repeat():
    cell = read_cell(CASES / "nachain_tmrlat_1.cdl", "nachain_tmrlat_1")
    first = clusters(cell.devices, limit=8, seed=4)
    again = clusters(cell.devices, limit=8, seed=4)
    assert first == again
    assert sorted(d.name for cluster in first for d in cluster.devices) == sorted(d.name for d in cell.devices)
    assert all(len(cluster) <= 8 for cluster in first)
    for cluster in first:
        assert len(components(cluster.devices)) == 1


# Reorder

def test_reorder_keeps_breaks_and_transistors():
    cases = [FIGURE_5] + [case.devices for case in read_cases(CASE_FILES)[::9]]
    rng = random.Random(11)
    for devices in cases:
        chaining = euler_chaining(devices, rng)
        least = least_breaks(devices)
        seen = set()
        for _ in range(300):
            chaining = reorder(chaining, rng)
            check_chaining(chaining, devices)
            assert chaining.breaks == least
            seen.add(tuple(tuple((s.device.name, s.left) for s in sub) for sub in chaining.subchains))
        if len(devices) >= 4:
            assert len(seen) > 1


@pytest.mark.parametrize("name", ["nachain_dicelat_1", "nachain_tmrlat_1"])
def test_latch_clusters_at_the_default_limit(name):
    # Beyond the brute force, so held to the count from the odd nets
    cell = read_cell(CASES / f"{name}.cdl", name)
    rng = random.Random(8)
    for cluster in clusters(cell.devices):
        chaining = euler_chaining(cluster.devices, rng)
        assert chaining.breaks == least_breaks(cluster.devices)
        for _ in range(100):
            chaining = reorder(chaining, rng)
        check_chaining(chaining, cluster.devices)
        assert chaining.breaks == least_breaks(cluster.devices)


def test_reorder_turns_a_closed_subchain():
    # E G C D close on themselves, so their super-edges fix the end net until it is rotated
    closed = FIGURE_5[4:]
    rng = random.Random(6)
    chaining = euler_chaining(closed)
    ends = set()
    for _ in range(200):
        chaining = reorder(chaining, rng)
        check_chaining(chaining, closed)
        ends.add(chaining.subchains[0][0].left)
    assert ends == {"0", "3", "4"}


def test_reorder_span():
    rng = random.Random(2)
    chaining = euler_chaining(FIGURE_5)
    for _ in range(200):
        chaining = reorder(chaining, rng, span=3)
        check_chaining(chaining, FIGURE_5)
    with pytest.raises(ChainError, match="span"):
        reorder(chaining, rng, span=0)


def test_reorder_repeats_with_its_seed():
    def run(seed):
        rng = random.Random(seed)
        chaining = euler_chaining(FIGURE_5, rng)
        for _ in range(100):
            chaining = reorder(chaining, rng)
        return chaining
    assert run(5) == run(5)


# Case set and agreement

def test_case_set_agreement():
    cases = read_cases(CASE_FILES)
    sizes = {len(case.devices) for case in cases if case.name.startswith("random_")}
    assert sizes == set(range(1, 9))

    agreed, misses = agreement(cases)
    for line in report(cases, agreed, misses):
        print(line)
    assert agreed + len(misses) == len(cases)
    assert agreed >= Fraction(95, 100) * len(cases)


def test_case_set_is_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "generate.py"), "--output", str(tmp_path)], check=True)
    for name in ("random.cdl", "cells.cdl"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), \
            f"tests/cases/chain/{name} is stale; run tests/cases/chain/generate.py"


def test_case_set_has_parallel_and_disconnected_cases():
    cases = read_cases([CASES / "random.cdl"])
    parallel = sum(1 for case in cases
                   if len({frozenset((d.source, d.drain)) for d in case.devices}) < len(case.devices))
    parts = sum(1 for case in cases if len(components(case.devices)) > 1)
    assert parallel >= 20 and parts >= 20


def test_report_by_hand(monkeypatch):
    cases = [chain.Case("one:n", tuple(path(2))), chain.Case("two:n", (nfet("M1", "A", "B"), nfet("M2", "C", "D")))]
    agreed, misses = agreement(cases)
    assert (agreed, misses) == (2, [])
    assert report(cases, agreed, misses)[0].startswith("chain agreement: 2 of 2 cases (100.0%)")

    # A reference that disagrees on the second case only
    monkeypatch.setattr(chain, "brute_force_breaks", lambda devices, limit: 0)
    agreed, misses = agreement(cases)
    lines = report(cases, agreed, misses)
    assert lines[0].startswith("chain agreement: 1 of 2 cases (50.0%)")
    assert lines[1] == "miss: two:n (2 transistors): Euler 1 breaks, brute force 0"


def test_command_prints_misses_and_passes(monkeypatch, capsys):
    count = len(read_cases([CASES / "cells.cdl"]))
    monkeypatch.setattr(chain, "brute_force_breaks", lambda devices, limit: 99)
    assert chain.main([str(CASES / "cells.cdl")]) == 0
    output = capsys.readouterr().out
    assert f"chain agreement: 0 of {count} cases (0.0%)" in output
    assert output.count("miss: ") == count


def test_command_fails_on_bad_input(tmp_path, capsys):
    assert chain.main([str(tmp_path / "absent.cdl")]) == 2
    assert "cannot read the netlist" in capsys.readouterr().err

    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(".SUBCKT case\nM1 A G VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ENDS\n")
    assert chain.main([str(garbled)]) == 2
    assert "expected 'Mname drain gate source body model'" in capsys.readouterr().err

    empty = tmp_path / "empty.cdl"
    empty.write_text(".SUBCKT case A\n.ENDS\n")
    assert chain.main([str(empty)]) == 2
    assert "case has no transistors" in capsys.readouterr().err

    nothing = tmp_path / "nothing.cdl"
    nothing.write_text("* no subckt\n")
    assert chain.main([str(nothing)]) == 2
    assert "no cases read" in capsys.readouterr().err

    instance = tmp_path / "instance.cdl"
    instance.write_text(".SUBCKT case A\nX1 A inverter\n.ENDS\n")
    assert chain.main([str(instance)]) == 2
    assert "has subckt instances" in capsys.readouterr().err


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "nachain.chain", str(CASES / "cells.cdl")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("chain agreement: ")
