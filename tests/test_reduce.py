import math
from pathlib import Path

import pytest

from skysizer.benches import reduce

FIXTURES = Path(__file__).parent / "fixtures" / "extracted"


def netlist(*body: str, ports: str = "A Y VDD VSS") -> str:
    return "\n".join(["* test netlist", f".subckt top {ports}", *body, ".ends top", ""])


INVERTER = ("X0 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u",
            "X1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u")


def chain(order=(0, 1, 2), names=("a", "b", "c")) -> str:
    """Y, then three 1 kohm pieces to a far end that drives a second gate."""
    first, second, far = (f"Y__{name}" for name in names)
    resistors = [f"R1 Y {first} 1000", f"R2 {first} {second} 1000", f"R3 {second} {far} 1000"]
    return netlist(*INVERTER,
                   f"X2 VSS {far} VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
                   *[resistors[index] for index in order],
                   "C1 Y VSS 1e-15", f"C2 {first} VSS 3e-15", f"C3 {second} VSS 6e-15", f"C4 {far} VSS 2e-15",
                   "C5 A VSS 10e-15")


def reduced(text: str, **options) -> tuple[reduce.Netlist, reduce.Envelope]:
    return reduce.reduce(reduce.parse(text), **options)


def elements(result: reduce.Netlist):
    return ({(a, b): value for a, b, value in result.resistors}, {(a, b): value for a, b, value in result.capacitors})


# series pieces

def test_chain_reduces_to_the_hand_values():
    result, envelope = reduced(chain())
    resistors, capacitors = elements(result)
    far = "Y__X2_1"
    assert resistors == {("Y", far): pytest.approx(3000.0)}
    # a current injected at the first piece divides 2 : 1 between Y and the far end, at the second 1 : 2
    assert capacitors[("VSS", "Y")] == pytest.approx((1 + 3 * 2 / 3 + 6 / 3) * 1e-15)
    assert capacitors[("VSS", far)] == pytest.approx((2 + 3 / 3 + 6 * 2 / 3) * 1e-15)
    assert envelope.removed_tau == 0.0


def test_two_element_orders_and_piece_names_reduce_to_one_netlist():
    one = reduced(chain((0, 1, 2), ("a", "b", "c")))[0]
    other = reduced(chain((2, 0, 1), ("q7", "k", "a1")))[0]
    assert reduce.write(one, "x", reduce.Envelope(0, "", 0, "")) == \
        reduce.write(other, "x", reduce.Envelope(0, "", 0, ""))


def test_fast_net_is_joined_whole():
    text = chain().replace(" 1000", " 10")
    result, envelope = reduced(text)
    assert result.resistors == []
    # 30 ohm from Y to the far end against the net's 12 fF
    assert envelope.removed_tau == pytest.approx(30 * 12e-15)
    assert envelope.removed_net == "Y"
    assert elements(result)[1][("VSS", "Y")] == pytest.approx(12e-15)


def test_single_fast_resistor_is_contracted():
    # 20 ohm x 12 fF is 0.24 ps, under the limit, while the net as a whole is not
    text = chain().replace("R2 Y__a Y__b 1000", "R2 Y__a Y__b 20")
    result, envelope = reduced(text)
    resistors, _ = elements(result)
    # the contracted resistor is dropped, the two others stay in series
    assert resistors == {("Y", "Y__X2_1"): pytest.approx(2000.0)}
    assert envelope.removed_tau == pytest.approx(20 * 12e-15)


def test_time_constant_limit_both_sides():
    # the net of the chain holds 12 fF, so a piece joins below the envelope's 4.93 ps / 12 fF = 410.8 ohm
    below = chain().replace("R2 Y__a Y__b 1000", "R2 Y__a Y__b 410.7")
    above = chain().replace("R2 Y__a Y__b 1000", "R2 Y__a Y__b 410.9")
    assert elements(reduced(below)[0])[0][("Y", "Y__X2_1")] == pytest.approx(2000.0)
    assert elements(reduced(above)[0])[0][("Y", "Y__X2_1")] == pytest.approx(2410.9)
    assert reduced(below)[1].removed_tau == pytest.approx(410.7 * 12e-15)
    assert reduced(above)[1].removed_tau == 0.0


# capacitance

def total_by_net(result: reduce.Netlist) -> dict[str, float]:
    return reduce.net_capacitance(result)


def coupled(value: float) -> str:
    """Two nets of 10 fF each, coupled by value."""
    return netlist(*INVERTER,
                   "X2 Z A VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
                   f"C1 Y VSS {10e-15 - value!r}", f"C2 Z VSS {10e-15 - value!r}", f"C3 Y Z {value!r}",
                   "C4 A VSS 5e-15", ports="A Y Z VDD VSS")


def test_every_net_keeps_its_total_capacitance():
    for text in (chain(), coupled(0.5e-15), coupled(3e-15)):
        source = reduce.parse(text)
        before = reduce.net_capacitance(source)
        after = total_by_net(reduce.reduce(source)[0])
        for name in before:
            if name != "VSS":
                assert math.isclose(after[name], before[name], rel_tol=1e-12), name


def test_coupling_just_below_the_limit_is_grounded():
    result, envelope = reduced(coupled(0.02997e-15))
    _, capacitors = elements(result)
    assert ("Y", "Z") not in capacitors
    assert capacitors[("VSS", "Y")] == pytest.approx(10e-15)
    assert envelope.grounded_fraction == pytest.approx(0.002997)


def test_coupling_just_above_the_limit_stays():
    result, envelope = reduced(coupled(0.03003e-15))
    _, capacitors = elements(result)
    assert capacitors[("Y", "Z")] == pytest.approx(0.03003e-15)
    assert envelope.grounded_fraction == 0.0


def test_coupling_to_a_supply_is_never_grounded():
    text = netlist(*INVERTER, "C1 Y VSS 10e-15", "C2 Y VDD 0.01e-15", "C3 A VSS 1e-15")
    _, capacitors = elements(reduced(text)[0])
    assert capacitors[("VDD", "Y")] == pytest.approx(0.01e-15)


def test_largest_grounded_fraction_is_picked_in_both_orders():
    def three(first, second):
        return netlist(*INVERTER,
                       "X2 P A VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
                       "X3 Z A VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
                       "C1 Y VSS 20e-15", "C2 Z VSS 10e-15", "C3 P VSS 10e-15", "C9 A VSS 10e-15",
                       f"C4 Y Z {first!r}", f"C5 Y P {second!r}", ports="A Y Z P VDD VSS")
    for first, second, net in ((0.015e-15, 0.027e-15, "P"), (0.027e-15, 0.015e-15, "Z")):
        envelope = reduced(three(first, second))[1]
        assert envelope.grounded_net == net
        assert envelope.grounded_fraction == pytest.approx(max(first, second) / (10e-15 + max(first, second)))


# names

def test_named_node_is_never_removed():
    # Y carries no device of its own here: the inverter drives Y__a
    text = netlist("X0 Y__a A VDD VDD sg13_lv_pmos w=0.3u l=0.13u",
                   "X1 Y__a A VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
                   "R1 Y Y__a 5000", "C1 Y VSS 1e-15", "C2 Y__a VSS 1e-15", "C3 A VSS 1e-15")
    result = reduced(text)[0]
    assert elements(result)[0] == {("Y", "Y__X0_0"): pytest.approx(5000.0)}
    assert "Y" in {a for a, _, _ in result.capacitors} | {b for _, b, _ in result.capacitors}


def test_ports_keep_their_order():
    result = reduced(netlist(*INVERTER, "C1 Y VSS 1e-15", "C2 A VSS 1e-15", ports="VSS Y A VDD"))[0]
    assert result.ports == ["VSS", "Y", "A", "VDD"]


def test_devices_are_kept_in_order_with_their_parameters():
    source = reduce.parse(chain())
    result = reduce.reduce(source)[0]
    assert [device.name for device in result.devices] == [device.name for device in source.devices]
    assert [device.rest for device in result.devices] == [device.rest for device in source.devices]


# envelope

def test_envelope_limits():
    reduce.check_envelope(reduce.Envelope(reduce.ENVELOPE_GROUNDED_FRACTION, "Y", reduce.ENVELOPE_TAU, "Y"))
    with pytest.raises(reduce.ReduceError, match="grounded coupling fraction"):
        reduce.check_envelope(reduce.Envelope(reduce.ENVELOPE_GROUNDED_FRACTION * 1.001, "Y", 0.0, ""))
    with pytest.raises(reduce.ReduceError, match="removed time constant"):
        reduce.check_envelope(reduce.Envelope(0.0, "", reduce.ENVELOPE_TAU * 1.001, "Y"))


def wide(values: list[float]) -> str:
    """Y (10 fF in all) coupled to one neighbour for each value, every one below 0.3 % of Y."""
    neighbours = [f"N{index}" for index in range(len(values))]
    body = [*INVERTER, *[f"X{index + 2} {name} A VSS VSS sg13_lv_nmos w=0.15u l=0.13u"
                         for index, name in enumerate(neighbours)]]
    body += [f"C0 Y VSS {10e-15 - math.fsum(values)!r}", "C1 A VSS 1e-15"]
    body += [f"C{index + 2} Y {name} {value!r}" for index, (name, value) in enumerate(zip(neighbours, values))]
    body += [f"C{index + 40} {name} VSS 20e-15" for index, name in enumerate(neighbours)]
    return netlist(*body, ports="A Y VDD VSS " + " ".join(neighbours))


def test_grounding_stops_at_the_envelope_smallest_first():
    # twenty couplings of 0.0249 fF and one of 0.0100 fF: the small one and twelve others fit
    # under 3.1 % of 10 fF (0.31 fF), the other eight stay
    values = [0.0249e-15] * 20 + [0.0100e-15]
    for order in (values, values[::-1]):
        result, envelope = reduced(wide(order))
        _, capacitors = elements(result)
        kept = sorted(value for (a, b), value in capacitors.items() if "VSS" not in (a, b) and "Y" in (a, b))
        assert kept == pytest.approx([0.0249e-15] * 8)
        assert envelope.grounded_net == "Y"
        assert envelope.grounded_fraction == pytest.approx((0.0100 + 12 * 0.0249) / 10)
        assert envelope.grounded_fraction <= reduce.ENVELOPE_GROUNDED_FRACTION


def test_grounding_just_inside_and_just_past_the_envelope():
    # twelve couplings of 0.0249 fF with 0.0111 fF make 3.099 % of Y and are all grounded;
    # with 0.0113 fF they would make 3.101 %, so the last 0.0249 fF one stays
    inside, envelope = reduced(wide([0.0249e-15] * 12 + [0.0111e-15]))
    assert envelope.grounded_fraction == pytest.approx(0.03099)
    assert not [pair for pair in elements(inside)[1] if "VSS" not in pair]
    past, envelope = reduced(wide([0.0249e-15] * 12 + [0.0113e-15]))
    assert envelope.grounded_fraction == pytest.approx((0.0113 + 11 * 0.0249) / 10)
    assert [value for pair, value in elements(past)[1].items() if "VSS" not in pair] == pytest.approx([0.0249e-15])


def test_no_piece_above_the_envelope_time_constant_is_removed():
    # one 1 kohm piece before 4.95 fF: 4.95 ps lies under the 5 ps limit but over the envelope
    text = netlist(*INVERTER, "X2 VSS Y__a VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
                   "R1 Y Y__a 1000", "C1 Y VSS 2.95e-15", "C2 Y__a VSS 2e-15", "C3 A VSS 1e-15")
    result, envelope = reduced(text)
    assert elements(result)[0] == {("Y", "Y__X2_1"): pytest.approx(1000.0)}
    assert envelope.removed_tau == 0.0
    joined, envelope = reduced(text.replace(" 1000", " 980"))
    assert elements(joined)[0] == {}
    assert envelope.removed_tau == pytest.approx(980 * 4.95e-15)


def test_netlist_outside_the_envelope_fails_the_build(tmp_path, monkeypatch):
    # the reduction itself never leaves the envelope, so a reduction without the stop stands in
    source = tmp_path / "wide.spice"
    source.write_text(wide([0.0249e-15] * 20))
    unbounded = reduce.reduce
    monkeypatch.setattr(reduce, "reduce", lambda netlist: unbounded(netlist, share_max=1.0))
    with pytest.raises(reduce.ReduceError, match="envelope"):
        reduce.reduce_file(source, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


# broken inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(reduce.ReduceError, match="no extracted netlist"):
        reduce.reduce_file(tmp_path / "none.spice", tmp_path / "out.spice")


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("* only a title\n", "no .subckt"),
    (".subckt top A\nX0 A A A A sg13_lv_nmos w=1u l=1u\n", "without .ends"),
    (netlist(*INVERTER, "R1 Y Y__a 1k0x"), "unparsed value"),
    (netlist(*INVERTER, "R1 Y Y__a -5"), "not a positive number"),
    (netlist(*INVERTER, "C1 Y VSS nan"), "not a positive number"),
    (netlist(*INVERTER, "L1 Y VSS 1n"), "not understood"),
    (netlist(*INVERTER, ".param w=1"), "not understood"),
    (netlist(*INVERTER, "R1 Y A 10"), "joins two nets"),
    (netlist("C1 A VSS 1e-15"), "no devices"),
    (netlist(*INVERTER) + "X9 A A A A sg13_lv_nmos\n", "after .ends"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(reduce.ReduceError, match=message):
        reduce.reduce(reduce.parse(text))


def test_piece_without_a_path_to_its_net_fails():
    text = netlist(*INVERTER, "X2 VSS Y__b VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
                   "R1 Y Y__a 1000", "R2 Y__b Y__c 1000", "C1 Y VSS 1e-15", "C2 Y__c VSS 1e-15")
    with pytest.raises(reduce.ReduceError, match="no resistor joins"):
        reduce.reduce(reduce.parse(text))


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    source = tmp_path / "bad.spice"
    source.write_text(netlist(*INVERTER, "Q1 Y A VSS npn"))
    assert reduce.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert "not understood" in capsys.readouterr().err


# two extractions of one layout

def test_two_extractions_reduce_to_one_netlist(tmp_path):
    first, second = sorted(FIXTURES.glob("*_extraction_*.spice"))
    assert first.read_text() != second.read_text()
    reduce.reduce_file(first, tmp_path / "first.spice")
    reduce.reduce_file(second, tmp_path / "second.spice")
    assert (tmp_path / "first.spice").read_text() == (tmp_path / "second.spice").read_text()


def test_nets_with_one_mesh_in_both_extractions_reduce_alike_below_the_limit():
    # at 10 fs no net is joined whole; the bit lines' meshes differ between the two runs,
    # the word lines' and storage nodes' do not, and those reduce to the same resistors
    def kept(path):
        result = reduce.reduce(reduce.parse(path.read_text()), tau_max=1e-14)[0]
        return sorted((a, b, round(value, 6)) for a, b, value in result.resistors
                      if reduce.net_of(a) in ("wl7", "wl8", "xr7c7_q", "xr7c7_qb", "xr8c7_q", "xr8c7_qb"))
    first, second = sorted(FIXTURES.glob("*_extraction_*.spice"))
    assert len(kept(first)) == 140
    assert kept(first) == kept(second)


# supplies

SUPPLY_MESH = ("X0 Y A VDD__a VDD__a sg13_lv_pmos w=0.3u l=0.13u",
               "X1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u",
               "R1 VDD VDD__m 0.5", "R2 VDD__m VDD__a 0.5", "C1 Y VSS 5e-15", "C2 A VSS 1e-15")


def test_supply_mesh_keeps_its_resistance():
    # 1 ohm against the 5 fF on VDD__a would be joined on a signal net
    result = reduced(netlist(*SUPPLY_MESH, "C3 Y VDD__a 5e-15"))[0]
    resistors, _ = elements(result)
    assert resistors == {("VDD", "VDD__X0_2"): pytest.approx(1.0)}


def test_capacitor_on_a_supply_piece_moves_to_the_pin():
    result = reduced(netlist(*SUPPLY_MESH, "C3 Y VDD__a 5e-15", "C4 VDD__m VSS 2e-15"))[0]
    _, capacitors = elements(result)
    assert capacitors[("VDD", "Y")] == pytest.approx(5e-15)
    assert capacitors[("VDD", "VSS")] == pytest.approx(2e-15)
    assert not any("VDD__" in a or "VDD__" in b for a, b in capacitors)
