# =============================================================================
# test_node_caps.py    Wiring capacitance printer of the drawn core
# =============================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("node_caps", ROOT / "layout" / "node_caps.py")
node_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(node_caps)

NETLIST = """\
* known sums
.subckt cell A_P A_N OUT VSS
Cw0 A_P VSS 2f
Cw1 A_N VSS 1.5e-15
Cw2 A_P A_N 0.5f
Cw3 a_p net_7 250a
Cw4 OUT VSS 4f
X0 OUT A_P VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends
"""

NODES = [("A", "A_P", "A_N", 3.0), ("OUT", "out", None, 3.0)]


def rows_of(text, nodes=NODES):
    _, totals, pairs = node_caps.read(text.splitlines())
    return node_caps.table(totals, pairs, nodes)


def test_sums_count_coupling_on_both_nets():
    a, out = rows_of(NETLIST)
    assert a[0] == "A"
    assert a[1] == pytest.approx(2.75)
    assert a[2] == pytest.approx(2.0)
    assert a[3] == pytest.approx(0.5)
    assert out[1] == pytest.approx(4.0) and out[2] is None


def test_over_budget_is_marked():
    text = node_caps.render("cell", rows_of(NETLIST))
    a_line, out_line = text.splitlines()[2:]
    assert not a_line.endswith("over")
    assert out_line.endswith("over")


def test_missing_net_fails():
    with pytest.raises(node_caps.NodeError, match="B_P"):
        rows_of(NETLIST, NODES + [("B", "B_P", "B_N", 3.0)])


def test_garbled_value_and_empty_file_fail():
    with pytest.raises(node_caps.NodeError):
        rows_of(NETLIST.replace("4f", "four"))
    with pytest.raises(node_caps.NodeError):
        rows_of("* nothing\n")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "core.spice"
    lines = [".subckt pd_core"]
    for k, (_, p_net, n_net, _) in enumerate(node_caps.CORE_NODES):
        for net in (p_net, n_net):
            if net is not None:
                lines.append(f"C{net} {net} VSS 1f")
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    assert node_caps.main(["node_caps.py", "core", str(path)]) == 0
    assert "0 node(s) over budget" in capsys.readouterr().out
    path.write_text(path.read_text().replace("Cx_p x_p VSS 1f\n", ""))
    assert node_caps.main(["node_caps.py", "core", str(path)]) == 1
