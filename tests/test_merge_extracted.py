import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_extracted.py"
spec = importlib.util.spec_from_file_location("merge_extracted", SCRIPT)
merge_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_extracted)

NFET = "sky130_fd_pr__nfet_01v8"
FLAT = f"""* cell, extracted by Magic
.subckt cell VSS A G1 G2 B
X0 A G1 m VSS {NFET} ad=3.3 pd=20.66 as=1.65 ps=10.33 w=10 l=0.15
X1 m G1 A VSS {NFET} ad=1.65 pd=10.33 as=3.3 ps=20.66 w=10 l=0.15
X2 m G2 B VSS {NFET} ad=1.65 pd=10.33 as=1.65 ps=10.33 w=5 l=0.15
X3 A B VSS sky130_fd_pr__res_high_po_5p73 l=175
Cw0 A m 1e-15
Cw1 m A 2e-15
Cw2 B VSS 3e-15
.ends cell
""".splitlines()


def devices(lines):
    name, ports, merged, passed, capacitors, _ = merge_extracted.merge(lines)
    return name, ports, [line.split() for line in merged], passed, [line.split() for line in capacitors]


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_ports_keep_their_order():
    name, ports, *_ = devices(FLAT)
    assert name == "cell"
    assert ports == ["VSS", "A", "G1", "G2", "B"]


def test_fingers_of_one_switch_become_one_device():
    _, _, merged, _, _ = devices(FLAT)
    assert len(merged) == 2
    pair = next(words for words in merged if words[2] == "G1")
    values = params(pair)
    assert values["w"] == "20"
    assert values["l"] == "0.15"
    assert values["nf"] == "2"


def test_diffusion_goes_to_the_net_it_was_drawn_on():
    _, _, merged, _, _ = devices(FLAT)
    pair = next(words for words in merged if words[2] == "G1")
    values = params(pair)
    sides = {pair[1]: ("ad", "pd"), pair[3]: ("as", "ps")}
    area, perimeter = sides["A"]
    assert float(values[area]) == pytest.approx(6.6)
    assert float(values[perimeter]) == pytest.approx(41.32)
    area, perimeter = sides["m"]
    assert float(values[area]) == pytest.approx(3.3)
    assert float(values[perimeter]) == pytest.approx(20.66)


def test_other_devices_pass_unchanged():
    _, _, _, passed, _ = devices(FLAT)
    assert passed == ["X3 A B VSS sky130_fd_pr__res_high_po_5p73 l=175"]


def test_capacitors_are_lumped_per_net_pair():
    _, _, _, _, capacitors = devices(FLAT)
    values = {tuple(words[1:3]): float(words[3]) for words in capacitors}
    assert values == {("A", "m"): pytest.approx(3e-15), ("B", "VSS"): pytest.approx(3e-15)}


def test_unknown_element_is_refused():
    with pytest.raises(SystemExit):
        merge_extracted.merge(FLAT[:2] + ["L1 A B 1n"] + FLAT[2:])
