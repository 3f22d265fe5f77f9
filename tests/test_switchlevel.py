"""Switch-level levels against settled transistor-level voltages."""
import dataclasses

import pytest

from culm import kit
from culm.cells import CELLS_DIR, load_cell
from culm.reference import run_reference
from culm.grids import CELLS
from culm.states import enumerate_states, pin_values, when_string
from culm.switchlevel import SwitchLevelError, chains, resolve

CELL = "sg13g2_dfrbp_1"
VDD = 1.2
STRONG_TOL = 0.10   # of the supply


@pytest.fixture(scope="module")
def cell():
    return load_cell(CELL)


@pytest.fixture(scope="module")
def subckt():
    return kit.read_subckt(CELL, kit.netlist_path(kit.kit_root()))


@pytest.fixture(scope="module")
def settled_cells(tmp_path_factory):
    """Per built cell, each state's settled net voltages at tt, 1.2 V, 25 degC."""
    out = {}
    for name in CELLS:
        nets = kit.read_subckt(name, kit.netlist_path(kit.kit_root())).internal_nets
        print(f"\nngspice: every state of {name} at tt, {VDD} V, 25 degC with {len(nets)} internal nets")
        res = run_reference(name, "tt", [(VDD, 25.0)], tmp_path_factory.mktemp("nodes"), nodes=nets)
        out[name] = {p["state"]: {**p["nodes"], **p["outputs"]} for p in res["points"]}
    return out


@pytest.mark.parametrize("name", CELLS)
def test_levels_against_settled_voltages(name, settled_cells):
    cell = load_cell(name)
    subckt = kit.read_subckt(name, kit.netlist_path(kit.kit_root()))
    settled = settled_cells[name]
    states = enumerate_states(cell)
    assert len(states) == len(settled)
    misses, weak = [], []
    for state in states:
        got = resolve(cell, subckt, state)
        for net, volts in settled[state.index].items():
            kind, level = got.strength[net], got.levels[net]
            if kind == "strong" and abs(volts - level * VDD) > STRONG_TOL * VDD:
                misses.append((when_string(cell, state), net, level, volts))
            if kind != "strong":
                weak.append(f"{when_string(cell, state)}: {net} {kind} {level} at {volts:.3f} V")
    print(f"\n{name}:\n" + "\n".join(weak))
    assert misses == []


@pytest.mark.parametrize("name", CELLS)
def test_weak_nodes_sit_a_threshold_off_the_rail(name, settled_cells):
    # a PMOS passing VSS leaves about 0.2 V, an NMOS passing VDD about 1.03 V
    cell = load_cell(name)
    subckt = kit.read_subckt(name, kit.netlist_path(kit.kit_root()))
    settled = settled_cells[name]
    seen = 0
    for state in enumerate_states(cell):
        got = resolve(cell, subckt, state)
        for net, kind in got.strength.items():
            if kind != "weak" or net not in settled[state.index]:
                continue
            volts = settled[state.index][net]
            offset = volts if got.levels[net] == 0 else VDD - volts
            assert 0.1 < offset < 0.3, (when_string(cell, state), net, volts)
            seen += 1
    print(f"\n{name}: {seen} weak nodes a threshold off their rail")
    assert seen >= len(enumerate_states(cell))


@pytest.mark.parametrize("name", CELLS)
def test_outputs_follow_the_stored_bit(name):
    cell = load_cell(name)
    subckt = kit.read_subckt(name, kit.netlist_path(kit.kit_root()))
    for state in enumerate_states(cell):
        got = resolve(cell, subckt, state)
        want = pin_values(cell, state)
        for pin in cell.outputs:
            assert got.levels[pin.name] == want[pin.name], (when_string(cell, state), pin.name)
            assert got.strength[pin.name] == "strong"


def test_undetermined_gate_is_named(cell, subckt):
    devices = [dataclasses.replace(d, gate="net_case") if d.name == "XN16" else d for d in subckt.devices]
    broken = dataclasses.replace(subckt, devices=tuple(devices))
    with pytest.raises(SwitchLevelError, match="gate node net_case of XN16 is undetermined"):
        resolve(cell, broken, enumerate_states(cell)[5])


def test_group_driven_both_ways_is_named(cell, subckt):
    short = dataclasses.replace(subckt.devices[0], name="XCASE", drain="Q", gate="VDD", source="VSS")
    broken = dataclasses.replace(subckt, devices=subckt.devices + (short,))
    with pytest.raises(SwitchLevelError, match=r"driven both ways \(.*Q.*VSS"):
        resolve(cell, broken, enumerate_states(cell)[5])


def test_unknown_model_fails(cell, subckt):
    odd = dataclasses.replace(subckt.devices[0], model="sg13_hv_nmos")
    broken = dataclasses.replace(subckt, devices=(odd,) + subckt.devices[1:])
    with pytest.raises(SwitchLevelError, match="sg13_hv_nmos"):
        resolve(cell, broken, enumerate_states(cell)[0])


SCAN = "sg13g2_sdfbbp_1"
PRESET_ONLY = "!CLK & !D & RESET_B & !SCD & !SCE & !SET_B"


def scan_state(cell, label):
    (state,) = [s for s in enumerate_states(cell) if when_string(cell, s) == label]
    return state


def test_parallel_link_chain():
    # find net11 between XN18 and XN20 in parallel from pre_q, and XN19 off to VSS
    cell = load_cell(SCAN)
    subckt = kit.read_subckt(SCAN, kit.netlist_path(kit.kit_root()))
    got = resolve(cell, subckt, scan_state(cell, PRESET_ONLY))
    found = [c for c in chains(got, subckt) if "XN19" in c.devices]
    print(f"\n{PRESET_ONLY}: {found}")
    assert [(c.kind, c.links, c.carries) for c in found] == [("n", (("XN18", "XN20"), ("XN19",)), True)]
    assert "pre_q" in got.members(found[0].far) and "VSS" in got.members(found[0].rail)


def test_floating_node_in_three_links_fails():
    # give net11 a third link, an off NMOS to Q_N
    cell = load_cell(SCAN)
    subckt = kit.read_subckt(SCAN, kit.netlist_path(kit.kit_root()))
    (xn19,) = [d for d in subckt.devices if d.name == "XN19"]
    third = dataclasses.replace(xn19, name="XCASE", drain="net11", gate="VSS", source="Q_N")
    broken = dataclasses.replace(subckt, devices=subckt.devices + (third,))
    got = resolve(cell, broken, scan_state(cell, PRESET_ONLY))
    with pytest.raises(SwitchLevelError, match=r"floating node net11 touches 4 channels .* in 3 links"):
        chains(got, broken)


def test_wrong_clear_preset_values_fail(tmp_path):
    # swap H and L: the transistors hold Q high with clear and preset both active
    text = (CELLS_DIR / f"{SCAN}.toml").read_text()
    swapped = text.replace('clear_preset_var1 = "H"', 'clear_preset_var1 = "L"') \
                  .replace('clear_preset_var2 = "L"', 'clear_preset_var2 = "H"')
    assert swapped != text
    (tmp_path / f"{SCAN}.toml").write_text(swapped)
    cell = load_cell(SCAN, tmp_path)
    subckt = kit.read_subckt(SCAN, kit.netlist_path(kit.kit_root()))
    both = scan_state(cell, "!CLK & !D & !RESET_B & !SCD & !SCE & !SET_B")
    with pytest.raises(SwitchLevelError, match="output Q resolves to 1, where its function IQ gives 0"):
        resolve(cell, subckt, both)


def test_floating_loop_fails():
    # ring net11, net_a and net_b through XN18, XN19 and XN20, all off
    cell = load_cell(SCAN)
    subckt = kit.read_subckt(SCAN, kit.netlist_path(kit.kit_root()))
    moved = {"XN18": {"drain": "net11", "source": "net_a"}, "XN19": {"drain": "net_a", "source": "net_b"},
             "XN20": {"drain": "net_b", "source": "net11"}}
    devices = tuple(dataclasses.replace(d, **moved.get(d.name, {})) for d in subckt.devices)
    broken = dataclasses.replace(subckt, devices=devices)
    got = resolve(cell, broken, scan_state(cell, PRESET_ONLY))
    with pytest.raises(SwitchLevelError, match="form a loop that reaches no strong node"):
        chains(got, broken)


@pytest.mark.parametrize("change, match", [
    ({"XN19": {"source": "pre_q"}}, r"floating node net11 touches 3 channels \(XN18, XN19, XN20\) in 1 links"),
    ({"XN19": {"source": "net11"}}, r"floating node net11 touches 3 channels \(XN18, XN19, XN20\) in 2 links"),
])
def test_floating_node_with_one_other_end_fails(change, match):
    # lead every link of net11 back to pre_q, or loop XN19 on net11 itself
    cell = load_cell(SCAN)
    subckt = kit.read_subckt(SCAN, kit.netlist_path(kit.kit_root()))
    devices = tuple(dataclasses.replace(d, **change.get(d.name, {})) for d in subckt.devices)
    broken = dataclasses.replace(subckt, devices=devices)
    got = resolve(cell, broken, scan_state(cell, PRESET_ONLY))
    with pytest.raises(SwitchLevelError, match=match):
        chains(got, broken)
