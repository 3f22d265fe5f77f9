"""IO pad description, netlist and network tests."""
import dataclasses
import re
from collections import Counter
from pathlib import Path
from typing import NamedTuple

import pytest

from culm import kit
from culm.kit import KitError
from culm.pads.netlist import (PADS_DIR, Node, PadError, build_pad_network, confirm_pads, flatten, io_netlist_path,
                               load_pad, pad_netlist, pad_states, pad_when, read_subckts)

CASES = Path(__file__).parent / "cases"
PAD = "sg13g2_IOPadIn"


@pytest.fixture(scope="module")
def root():
    return kit.kit_root()


@pytest.fixture(scope="module")
def pad():
    return load_pad(PAD)


@pytest.fixture(scope="module")
def flat(pad, root):
    return pad_netlist(pad, root)


class Primitive(NamedTuple):
    path: str
    model: str
    nets: tuple[str, ...]
    width: float
    length: float


def micrometres(text: str) -> float:
    assert text.endswith("um"), text
    return float(text[:-2]) * 1e-6


def walk_kit_text(text: str, cell: str) -> list[Primitive]:
    """Primitive instances of a cell through its hierarchy, read from the .subckt text."""
    # gather each subcircuit's ports and instance lines
    subckts, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1]
            subckts[current] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(fields)

    # expand instances down to primitives
    found = []

    def expand(name: str, prefix: str, bind: dict):
        for fields in subckts[name][1]:
            nets = [f for f in fields[1:] if "=" not in f]
            sizes = dict(f.lower().split("=") for f in fields[1:] if "=" in f)
            model, outer = nets[-1], [bind.get(net, prefix + net) for net in nets[:-1]]
            path = prefix + fields[0].lower()
            if model in subckts:
                expand(model, path + ".", dict(zip(subckts[model][0], outer)))
            else:
                found.append(Primitive(path, model, tuple(outer), micrometres(sizes["w"]), micrometres(sizes["l"])))

    expand(cell, "", {port: port for port in subckts[cell][0]})
    return found


def test_flattening_against_the_kit_text(root):
    path = io_netlist_path(root)
    print(f"\n{PAD}: flattening {path} against a plain reading of its .subckt text")
    plain = walk_kit_text(path.read_text(), PAD)
    ours = flatten(PAD, path).devices

    # compare every device, its nets and its size
    assert len(ours) == len(plain) == 11
    by_path = {primitive.path: primitive for primitive in plain}
    for device in ours:
        primitive = by_path[device.name]
        print(f"  {device.name}: {device.model} {' '.join(device.nodes)} "
              f"W {device.w * 1e6:.4g} um L {device.l * 1e6:.4g} um")
        assert (device.model, device.nodes) == (primitive.model, primitive.nets)
        assert device.w == pytest.approx(primitive.width, rel=1e-12)
        assert device.l == pytest.approx(primitive.length, rel=1e-12)

    # count the kinds
    (resistor,) = [primitive for primitive in plain if primitive.model == "rppd"]
    assert resistor.nets[0] == "pad"
    diodes = [primitive for primitive in plain if primitive.model in ("dantenna", "dpantenna")]
    esd = [diode for diode in diodes if "pad" in diode.nets]
    secondary = [diode for diode in diodes if resistor.nets[1] in diode.nets]
    assert len(diodes) == 6 and len(esd) == 4 and len(secondary) == 2
    assert Counter(diode.model for diode in esd) == {"dantenna": 2, "dpantenna": 2}
    assert Counter(diode.model for diode in secondary) == {"dantenna": 1, "dpantenna": 1}
    assert Counter(primitive.model for primitive in plain if primitive.model.startswith("sg13_")) == {
        "sg13_hv_nmos": 1, "sg13_hv_pmos": 1, "sg13_lv_nmos": 1, "sg13_lv_pmos": 1}


def test_unlisted_pad_is_refused(root):
    print("\nconfirm_pads: a name missing from the IO cell list")
    assert confirm_pads([PAD], root) == [PAD]
    with pytest.raises(KitError, match="sg13g2_IOPadNone"):
        confirm_pads([PAD, "sg13g2_IOPadNone"], root)


def test_missing_kit_is_refused(tmp_path):
    print("\nthe kit nokit: kit_root and confirm_pads")
    with pytest.raises(KitError, match="nokit"):
        kit.kit_root("nokit")
    with pytest.raises(KitError, match="sg13g2_io.celllist"):
        confirm_pads([PAD], tmp_path / "nokit")
    with pytest.raises(KitError, match="sg13g2_io.spi"):
        io_netlist_path(tmp_path / "nokit")


def described(tmp_path: Path, text: str) -> Path:
    """A folder holding one pad description."""
    folder = tmp_path / "io"
    folder.mkdir()
    (folder / f"{PAD}.toml").write_text(text)
    return folder


def test_unknown_key_is_refused(tmp_path):
    print("\nload_pad: a description with an unknown key")
    text = (PADS_DIR / f"{PAD}.toml").read_text()
    with pytest.raises(PadError, match="unknown key 'colour'"):
        load_pad(PAD, described(tmp_path, 'colour = "red"\n' + text))


def test_tie_to_no_net_is_refused(tmp_path, root):
    print("\npad_netlist: a tie that matches no net")

    # apply the description's own tie
    (resistor,) = [device for device in pad_netlist(load_pad(PAD), root).devices if device.kind == "resistor"]
    assert resistor.nodes[2] == "iovss"

    # add a tie to a net the pad lacks
    text = (PADS_DIR / f"{PAD}.toml").read_text()
    assert "\n[ties]\n" in text
    pad = load_pad(PAD, described(tmp_path, text.replace("\n[ties]\n", '\n[ties]\n"nowhere" = "iovss"\n')))
    with pytest.raises(PadError, match="tie nowhere matches no net"):
        pad_netlist(pad, root)


def test_unknown_primitive_is_refused():
    print("\nflatten: an instance naming an unknown primitive")
    with pytest.raises(KitError, match=r"pad_unknown_primitive.spi:3: Xesd names 'dmystery'"):
        flatten("case_pad", CASES / "pad_unknown_primitive.spi")


def test_subckt_without_ends_is_refused():
    print("\nread_subckts: a subcircuit with no .ends")
    with pytest.raises(KitError, match="case_pad has no .ends"):
        read_subckts(CASES / "pad_no_ends.spi")


def test_networks_of_both_states(pad, flat):
    low, high = pad_states(pad)
    assert (pad_when(pad, low), pad_when(pad, high)) == ("!pad", "pad")
    models = {device.name: device.model for device in flat.devices if device.kind == "diode"}
    (hv_pmos,) = [device.name for device in flat.devices if device.model == "sg13_hv_pmos"]
    ground, io_rail, core_rail = Node("ground", "0"), Node("iovdd", "iovdd"), Node("vdd", "vdd")
    rank = {"0": 0, "vdd": 1, "iovdd": 2}

    # list each state's elements
    elements = {}
    for state in (low, high):
        network = build_pad_network(pad, flat, state)
        elements[state.index] = network.elements
        print(f"\n{PAD} {pad_when(pad, state)}: {len(network.elements)} elements")
        for element in network.elements:
            print(f"  {element.component} {element.device}: {element.high.source} ({element.high.potential}) to "
                  f"{element.low.source} ({element.low.potential})")
            assert rank[element.high.potential] > rank[element.low.potential]
            if not element.component.endswith("_over"):
                assert element.across == (element.high.potential, element.low.potential)

    # check the pad low: p-type diodes from the IO supply to the pad's source
    pad_low = Node("pad", "0")
    reverse = {element.device: element for element in elements[low.index] if element.component == "reverse"}
    assert set(reverse) == {name for name, model in models.items() if model == "dpantenna"}
    assert all((element.high, element.low) == (io_rail, pad_low) for element in reverse.values())
    assert not any(element.component.endswith("_over") for element in elements[low.index])

    # check the pad high: n-type diodes from the pad's source to ground
    pad_high = Node("pad", "iovdd")
    reverse = {element.device: element for element in elements[high.index] if element.component == "reverse"}
    assert set(reverse) == {name for name, model in models.items() if model == "dantenna"}
    assert all((element.high, element.low) == (pad_high, ground) for element in reverse.values())

    # check the overdriven HV PMOS with the pad high
    over = {element.component: element for element in elements[high.index] if element.device == hv_pmos}
    assert set(over) == {"sub_over", "gidl_over", "overlap_over", "junction"}
    assert (over["sub_over"].high, over["sub_over"].low) == (core_rail, ground)
    assert (over["gidl_over"].high, over["gidl_over"].low) == (core_rail, ground)
    assert (over["overlap_over"].high, over["overlap_over"].low) == (pad_high, ground)
    for component in ("sub_over", "gidl_over", "overlap_over"):
        assert (over[component].across, over[component].second) == (("iovdd", "0"), ("vdd", "0"))
    assert (over["junction"].high, over["junction"].low, over["junction"].second) == (core_rail, ground, None)


def test_forward_diode_is_refused(pad, flat):
    low, _ = pad_states(pad)
    esd = next(device for device in flat.devices if device.model == "dpantenna" and "pad" in device.nodes)
    print(f"\n{PAD} !pad: {esd.name} turned round, anode on the IO supply")

    # turn one diode round
    turned = dataclasses.replace(esd, nodes=esd.nodes[::-1])
    devices = tuple(turned if device is esd else device for device in flat.devices)
    with pytest.raises(PadError, match=re.escape(f"diode {esd.name} is forward biased")):
        build_pad_network(pad, dataclasses.replace(flat, devices=devices), low)


# ---------------------------------------------------------------------------------------------
# Output, three-state and bidirectional pads

CLAMPS = {"sg13g2_Clamp_N2N2D": ("sg13_hv_nmos", 2), "sg13g2_Clamp_P2N2D": ("sg13_hv_pmos", 4),
          "sg13g2_Clamp_N8N8D": ("sg13_hv_nmos", 8), "sg13g2_Clamp_P8N8D": ("sg13_hv_pmos", 16),
          "sg13g2_Clamp_N15N15D": ("sg13_hv_nmos", 15), "sg13g2_Clamp_P15N15D": ("sg13_hv_pmos", 30)}
CLAMP_OF = {"4mA": ("sg13g2_Clamp_N2N2D", "sg13g2_Clamp_P2N2D"), "16mA": ("sg13g2_Clamp_N8N8D", "sg13g2_Clamp_P8N8D"),
            "30mA": ("sg13g2_Clamp_N15N15D", "sg13g2_Clamp_P15N15D")}


def subckt_text_counts(path: Path, name: str) -> Counter:
    """Models of the instance lines of one .subckt, read from the text alone."""
    text = path.read_text()
    body = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL).group(1)
    return Counter(line.split()[-3] if "=" in line else line.split()[-1]
                   for line in body.splitlines() if line.startswith("X"))


@pytest.mark.parametrize("drive", ["4mA", "16mA", "30mA"])
def test_clamps_against_the_kit_text(root, drive):
    from culm.pads.reference import parallel_fingers
    path = io_netlist_path(root)
    for kind in ("Out", "TriOut", "InOut"):
        name = f"sg13g2_IOPad{kind}{drive}"
        flat = pad_netlist(load_pad(name), root)
        for prefix, clamp in zip(("xnclamp.", "xpclamp."), CLAMP_OF[drive]):
            model, fingers = CLAMPS[clamp]
            text = subckt_text_counts(path, clamp)
            found = Counter(d.model for d in flat.devices if d.name.startswith(prefix))
            merged = sum(count for d, count in parallel_fingers(flat) if d.name.startswith(prefix) and d.kind == "mos")
            print(f"\n{name} {clamp}: text {dict(text)}, flattened {dict(found)}, merged fingers {merged}", end="")
            assert text[model] == found[model] == merged == fingers
            assert text["dantenna"] + text["dpantenna"] == found["dantenna"] + found["dpantenna"] == 1


def test_three_state_states_and_stacks(root):
    from culm.pads.netlist import pad_values
    pad = load_pad("sg13g2_IOPadTriOut4mA")
    flat = pad_netlist(pad, root)
    states = {pad_when(pad, s): s for s in pad_states(pad)}
    print(f"\nstates: {list(states)}")
    assert list(states) == ["!c2p_en & !c2p & !pad", "!c2p_en & !c2p & pad", "!c2p_en & c2p & !pad",
                            "!c2p_en & c2p & pad", "c2p_en & !c2p", "c2p_en & c2p"]

    # check the pad driven by the clamps with the enable high
    on = states["c2p_en & !c2p"]
    network = build_pad_network(pad, flat, on)
    assert pad_values(pad, on)["pad"] == 0 and network.nodes["pad"].potential == "0"
    assert network.nodes["pad"].source == "ground"

    # check the NAND's stack: its top device on, passing vdd a threshold short
    (stack,) = network.stacks
    print(f"stack {[d.name for d in stack.devices]}, on {stack.on}, {stack.far} to {stack.rail}")
    assert [d.name for d in stack.devices] == ["xgatedec.xpgate_nand.xi1_nmos", "xgatedec.xpgate_nand.xi0_nmos"]
    assert stack.on == (True, False) and network.nodes[stack.far].potential == "vdd"
    kinds = Counter(e.component for e in network.elements if e.component.startswith("stack"))
    assert kinds == Counter({"stack": 1, "stack_gate": 1})

    # check the pad held by its own source with the enable low, and the NOR's stack off
    off = states["!c2p_en & c2p & pad"]
    network = build_pad_network(pad, flat, off)
    assert network.nodes["pad"].source == "pad" and network.nodes["pad"].potential == "iovdd"
    (stack,) = network.stacks
    assert stack.type == "p" and stack.on == (False, False)


def test_stack_with_a_loose_net_on_three_channels_is_refused(root):
    from culm.pads.netlist import find_stacks, resolve
    pad = load_pad("sg13g2_IOPadTriOut4mA")
    flat = pad_netlist(pad, root)
    state = next(s for s in pad_states(pad) if pad_when(pad, s) == "c2p_en & !c2p")
    nodes = resolve(pad, flat, state)
    inner = "xgatedec.xpgate_nand._net0"
    extra = dataclasses.replace(next(d for d in flat.devices if d.name == "xgatedec.xpgate_nand.xi0_nmos"),
                                name="extra")
    print(f"\na third channel on {inner} must be refused")
    with pytest.raises(PadError, match="joins 3 channels"):
        find_stacks(pad, dataclasses.replace(flat, devices=flat.devices + (extra,)), nodes, "case")


# Keep this case as a listed miss: the tables read 7.6 % below the clamp alone at 22.5 degC, and
# PSP's ids, ijd and iavl of its two fingers account for 1.036e-13 of the 1.102e-13 A drawn.
@pytest.mark.xfail(strict=True, reason="listed miss: the tables give the NMOS clamp's off current 7.6 % below a "
                                       "simulation of the clamp alone")
def test_clamp_off_current_against_the_clamp_alone(root, tmp_path):
    import numpy as np
    from culm.ngspice import run_deck
    from culm.pads.model import evaluate_network
    from culm.pads.tables import GMIN, PadTables
    tables_file = Path(__file__).parents[1] / "build" / "io" / "devices" / "tt.npz"
    tables = PadTables.load(tables_file)
    vdd, iovdd, temp = 1.2, 3.3, 22.5

    # take the NMOS clamp's current in sg13g2_IOPadOut4mA with the pad high, from the tables
    pad = load_pad("sg13g2_IOPadOut4mA")
    flat = pad_netlist(pad, root)
    state = next(s for s in pad_states(pad) if pad_when(pad, s) == "c2p")
    network = build_pad_network(pad, flat, state)
    solution = evaluate_network(network, tables, [vdd], [iovdd], [temp])
    model = sum(float(current[0]) for e, current in zip(network.elements, solution.currents)
                if e.device.startswith("xnclamp.") and e.high.potential == "iovdd")

    # simulate sg13g2_Clamp_N2N2D alone with its pad at the IO supply and its gate at 0
    deck = "\n".join([
        "Culm test: sg13g2_Clamp_N2N2D alone",
        ".lib cornerMOShv.lib mos_tt",
        ".include diodes.lib",
        f".include {io_netlist_path(root)}",
        "Viovss iovss 0 0",
        f"Viovdd iovdd 0 {iovdd!r}",
        f"Vpad pad 0 {iovdd!r}",
        "Vgate gate 0 0",
        "X1 iovss iovdd pad gate sg13g2_Clamp_N2N2D",
        f".option method=gear gmin={GMIN!r} abstol=1e-18",
        f".temp {temp!r}",
        ".control", "set noaskquit", "set num_threads=1", "set numdgt=10", "op",
        "let clamp_pad = -i(Vpad)", "print clamp_pad", "quit", ".endc", ".end"])
    direct = run_deck(deck, tmp_path / "clamp", ("clamp_",), {"clamp_pad"}, root)["clamp_pad"]
    print(f"\nNMOS clamp off current at {iovdd} V, {temp} degC: tables {model:.5g} A, alone {direct:.5g} A")
    assert direct > 0 and abs(model / direct - 1) <= 0.02
