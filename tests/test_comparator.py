import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = (ROOT / "xschem" / "stepic_comparator.sch").read_text()
DECK = (ROOT / "benches" / "blocks" / "comparator_decision.sp").read_text()
SUPPLIES = {"VDD", "VSS"}


def labels(symbols):
    return set(re.findall(rf"^C \{{devices/(?:{symbols})\.sym\}} .* lab=(\w+)\}}$", SCHEMATIC, re.M))


def nets():
    return labels("lab_pin") | labels("ipin|opin|iopin")


def internal_nets():
    return nets() - labels("ipin|opin|iopin")


def probed_nodes():
    found = re.findall(r"^foreach node (.+)$", DECK, re.M)
    assert len(found) == 1
    return found[0].split()


def saved_vectors():
    cards = re.sub(r"\n\+", " ", DECK)
    return {vector for line in re.findall(r"^\.save (.+)$", cards, re.M) for vector in line.split()}


def test_the_schematic_has_internal_nets():
    assert {"OUTN_L", "OUTP_L", "DRAIN_N", "TAIL", "DECB"} <= internal_nets()


def test_the_decision_deck_watches_every_node_that_the_cell_drives():
    expected = {f"xdut.{net.lower()}" for net in internal_nets()} | {"dec"}
    probed = probed_nodes()
    assert len(probed) == len(set(probed))
    assert set(probed) == expected
    assert {f"v({node})" for node in probed} <= saved_vectors()


def test_every_net_but_the_supplies_carries_a_wire_load():
    loaded = re.findall(r"^C \{devices/capa\.sym\} (-?\d+) (-?\d+) .*\{name=Cw\d+ ", SCHEMATIC, re.M)
    pins = {(int(x), int(y)): net for x, y, net in
            re.findall(r"^C \{devices/lab_pin\.sym\} (-?\d+) (-?\d+) .* lab=(\w+)\}$", SCHEMATIC, re.M)}
    tops = [pins[(int(x), int(y) - 30)] for x, y in loaded]
    bottoms = [pins[(int(x), int(y) + 30)] for x, y in loaded]
    assert set(bottoms) == {"VSS"}
    assert len(tops) == len(set(tops))
    assert set(tops) == nets() - SUPPLIES
