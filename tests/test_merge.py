"""The finger merge of Magic's extraction, on small netlists with known answers."""

import pytest

from layout import merge_fingers
from layout.merge_fingers import ExtractionError

CASES = __file__.rsplit("/", 1)[0] + "/cases/merge"


def load(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


def merged(tmp_path, extraction="fingers.spice"):
    out = tmp_path / "demo.spice"
    status = merge_fingers.main([f"{CASES}/{extraction}", "--cell", "demo",
                                 "--schematic", f"{CASES}/demo.sp", "--out", str(out)])
    assert status == 0
    text = out.read_text()
    ports, devices = merge_fingers.parse(text)
    return text, ports, devices


def transistors(devices):
    return [device for device in devices if device.is_transistor]


def find(devices, model, gate, bulk, length):
    found = [device for device in transistors(devices)
             if (device.model, device.nodes[1], device.nodes[3], device.params["l"]) == (model, gate, bulk, length)]
    return found


# fingers

def test_alternating_fingers_sum_by_net(tmp_path):
    _, _, devices = merged(tmp_path)
    [device] = find(devices, "sky130_fd_pr__nfet_01v8", "in", "vss", 0.15)
    assert device.nodes == ["out", "in", "vss", "vss"]
    assert device.params["w"] == pytest.approx(3)
    assert device.params["nf"] == 3
    assert device.params["ad"] == pytest.approx(0.2 + 0.5 + 0.6)
    assert device.params["pd"] == pytest.approx(1.5 + 4.5 + 5.5)
    assert device.params["as"] == pytest.approx(0.3 + 0.4 + 0.7)
    assert device.params["ps"] == pytest.approx(2.5 + 3.5 + 6.5)


def test_other_length_is_kept_apart(tmp_path):
    _, _, devices = merged(tmp_path)
    [device] = find(devices, "sky130_fd_pr__nfet_01v8", "in", "vss", 0.5)
    assert (device.params["w"], device.params["nf"]) == (2, 2)
    assert device.params["ad"] == pytest.approx(0.5)
    assert device.params["as"] == pytest.approx(0.5)


def test_other_bulk_is_kept_apart(tmp_path):
    _, _, devices = merged(tmp_path)
    [device] = find(devices, "sky130_fd_pr__nfet_01v8", "in", "a_10_20", 0.15)
    assert (device.params["w"], device.params["nf"]) == (1, 1)


def test_other_finger_width_is_kept_apart(tmp_path):
    _, _, devices = merged(tmp_path)
    pmos = find(devices, "sky130_fd_pr__pfet_01v8", "in", "vdd", 0.15)
    assert sorted((device.params["w"], device.params["nf"]) for device in pmos) == [(1, 1), (4, 2)]


def test_dummies_merge(tmp_path):
    _, _, devices = merged(tmp_path)
    [device] = find(devices, "sky130_fd_pr__nfet_01v8", "vss", "vss", 0.15)
    assert device.nodes == ["vss"] * 4
    assert (device.params["w"], device.params["nf"]) == (2, 2)
    assert device.params["ad"] + device.params["as"] == pytest.approx(0.1 + 2.5 + 0.1)
    assert device.params["pd"] + device.params["ps"] == pytest.approx(1 + 20 + 1)


def test_width_and_junctions_are_kept_in_total(tmp_path):
    _, magic_devices = merge_fingers.parse(load("fingers.spice"))
    _, _, devices = merged(tmp_path)
    for keys in (["w"], ["ad", "as"], ["pd", "ps"]):
        assert sum(device.params[key] for device in transistors(devices) for key in keys) == pytest.approx(
            sum(device.params[key] for device in transistors(magic_devices) for key in keys))
    assert len(transistors(magic_devices)) == 11
    assert len(transistors(devices)) == 6


# everything else

def test_capacitors_and_resistor_kept(tmp_path):
    text, _, devices = merged(tmp_path)
    others = {device.name: device for device in devices if not device.is_transistor}
    assert sorted(others) == ["C0", "C1", "C2", "X11", "X12"]
    assert (others["C0"].nodes, others["C0"].text_value) == (["out", "vss"], "1.5f")
    assert (others["C1"].nodes, others["C1"].text_value) == (["in", "a_10_20"], "0.25f")
    assert others["C2"].text_value == "0"
    assert (others["X11"].model, others["X11"].params) == ("sky130_fd_pr__res_high_po_0p35", {"l": 10})
    assert others["X12"].params == {"w": 5, "l": 5}
    assert "$" not in text


def test_ports_in_schematic_order_and_legal_names(tmp_path):
    text, ports, devices = merged(tmp_path)
    assert ".subckt demo vss vdd in out\n" in text
    assert ports == ["vss", "vdd", "in", "out"]
    assert "#" not in text
    nets = {node for device in devices for node in device.nodes}
    assert nets == {"in", "out", "vdd", "vss", "a_10_20"}


def test_generated_name_never_takes_a_label():
    names = merge_fingers.legal_names({"a_1_2#", "a_1_2", "A_1_2_1"}, [])
    assert names["a_1_2"] == "a_1_2"
    assert names["a_1_2#"] not in ("a_1_2", "A_1_2_1")
    assert names["a_1_2#"].lower() != "a_1_2_1"


def test_nets_differing_in_case_fail():
    with pytest.raises(ExtractionError):
        merge_fingers.legal_names({"out", "OUT"}, ["out"])


# bad inputs

@pytest.mark.parametrize("name", ["empty.spice", "garbled.spice", "truncated.spice"])
def test_bad_extraction_raises(name):
    with pytest.raises(ExtractionError):
        merge_fingers.parse(load(name))


@pytest.mark.parametrize("text", [
    "* no subcircuit\n",
    ".subckt demo a b\nC0 a b 1f\n.ends\n",
    ".subckt demo a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1\n",
    ".subckt demo a b\nC0 a 1f\n.ends\n",
    ".subckt demo a b\nQ0 a b a npn\n.ends\n",
    ".subckt demo a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1\n.ends\nC0 a b 1f\n",
    ".option scale=1e-6\n.subckt demo a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1\n.ends\n",
])
def test_garbled_text_raises(text):
    with pytest.raises(ExtractionError):
        merge_fingers.parse(text)


def test_multiplier_is_refused():
    _, devices = merge_fingers.parse(
        ".subckt demo a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1 m=2\n.ends\n")
    with pytest.raises(ExtractionError):
        merge_fingers.merge(devices)


# the last case names a cell that the schematic does not hold
@pytest.mark.parametrize("extraction, cell", [
    ("missing_port.spice", "demo"), ("empty.spice", "demo"), ("garbled.spice", "demo"),
    ("absent.spice", "demo"), ("fingers.spice", "other")])
def test_failed_merge_writes_nothing(tmp_path, extraction, cell):
    out = tmp_path / f"{cell}.spice"
    status = merge_fingers.main([f"{CASES}/{extraction}", "--cell", cell,
                                 "--schematic", f"{CASES}/demo.sp", "--out", str(out)])
    assert status == 1
    assert not out.exists()


# names from the schematic

def chain(tmp_path):
    out = tmp_path / "chain.spice"
    assert merge_fingers.main([f"{CASES}/chain.spice", "--cell", "chain",
                               "--schematic", f"{CASES}/chain.sp", "--out", str(out)]) == 0
    return merge_fingers.parse(out.read_text())[1]


def test_unlabelled_net_takes_the_schematic_name(tmp_path):
    devices = chain(tmp_path)
    [first] = find(devices, "sky130_fd_pr__nfet_01v8", "in", "vss", 0.15)
    assert first.nodes[0] == "mid" or first.nodes[2] == "mid"
    [second] = find(devices, "sky130_fd_pr__nfet_01v8", "mid", "vss", 0.15)
    assert second.nodes == ["out", "mid", "vss", "vss"]


def test_alike_nets_keep_magic_names(tmp_path):
    devices = chain(tmp_path)
    nets = {node for device in devices for node in device.nodes}
    assert {"a_1_1", "a_2_2"} <= nets
    assert not {"unit1", "unit2"} & nets


def test_net_without_transistor_keeps_magic_name(tmp_path):
    devices = chain(tmp_path)
    [resistor] = [device for device in devices if device.name == "X11"]
    assert resistor.nodes == ["mid", "a_7_7", "vss"]


def test_unlike_schematic_names_nothing(tmp_path):
    _, devices = merge_fingers.parse(load("chain.spice"))
    ports, schematic = merge_fingers.read_schematic(f"{CASES}/chain.sp", "chain")
    assert merge_fingers.schematic_match(merge_fingers.merge(devices), schematic, ports)["a_100_200#"] == "mid"
    missing = [device for device in schematic if device.name != "xc2"]
    assert merge_fingers.schematic_match(merge_fingers.merge(devices), missing, ports) == {}


def test_label_wins_over_the_schematic():
    names = merge_fingers.legal_names({"middle", "a_5_5#", "in"}, ["in"], {"middle": "mid", "a_5_5#": "middle"})
    assert names["middle"] == "middle"
    assert names["a_5_5#"] == "a_5_5"
