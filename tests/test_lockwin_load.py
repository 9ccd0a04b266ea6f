import collections
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
SWAP = {"nmos": "pmos", "pmos": "nmos"}


def devices(name):
    """Each device of a cell as (drain, gate, source, kind, fins)."""
    found = []
    for line in (ROOT / "spice" / f"{name}.sp").read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0] == "N":
            fins = int(next(field for field in fields if field.startswith("nfin=")).split("=")[1])
            found.append((fields[1], fields[2], fields[3], fields[5].split("_")[0], fins))
    return found


def gates(cell, nodes):
    """Gate fins on each node, counted by device kind."""
    counts = collections.Counter()
    for _, gate, _, kind, fins in devices(cell):
        if gate in nodes:
            counts[(nodes[gate], kind)] += fins
    return counts


def test_the_load_gives_up_b_and_dn_b_the_window_gates_turned_over():
    window = gates("lockwin", {"up": "up", "dn": "dn"})
    load = gates("lockwin_load", {"up_b": "up", "dn_b": "dn"})
    assert window and load == collections.Counter({(node, SWAP[kind]): fins for (node, kind), fins in window.items()})


def test_the_load_drives_the_window_fanout_turned_over():
    for window_node, load_node in (("idle", "any"), ("both_b", "none")):
        window = gates("lockwin", {window_node: "fanout"})
        load = gates("lockwin_load", {load_node: "fanout"})
        assert window and load == collections.Counter({(node, SWAP[kind]): fins for (node, kind), fins in window.items()})


def test_the_load_is_a_listed_cell_wherever_the_window_is():
    config = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())
    lists = [config["library"]["cells"]] + [bench["cell"] for bench in config["bench"] if "cell" in bench]
    assert all("lockwin_load" in cells for cells in lists if "lockwin" in cells)
    top = (ROOT / "spice" / "pll.sp").read_text()
    assert "xlockwin_load up_b dn_b vdd vss lockwin_load" in top.splitlines()
    assert ".subckt lockwin_load" not in top
