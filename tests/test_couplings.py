import pytest

from ostprim import couplings
from ostprim.__main__ import main

from support import CASES

PAIR = CASES / "couplings" / "pair.spice"


def test_pieces_add_up_to_their_ports():
    name, totals = couplings.read(PAIR)
    assert name == "pair"
    assert totals == {("DA", "GB"): pytest.approx(0.05), ("DB", "GA"): pytest.approx(0.10),
                      ("DA", "GA"): pytest.approx(1.2), ("DA", "VSS"): pytest.approx(0.5)}


@pytest.mark.parametrize("pair", [("DA", "GB"), ("GB", "DA")], ids=["ab", "ba"])
def test_coupling_reads_a_pair_in_either_order(pair):
    _, totals = couplings.read(PAIR)
    assert couplings.coupling(totals, *pair) == pytest.approx(0.05)


def test_table_gives_zero_for_ports_that_do_not_couple():
    rows = couplings.table([PAIR], [("DB", "GA"), ("GB", "VSS")])
    assert rows[0][0] == "pair"
    assert rows[0][1] == [pytest.approx(0.10), 0.0]


@pytest.mark.parametrize("case, message", [
    ("foreign_node", "node a_120_340# belongs to no port"),
    ("garbled_value", "is not a capacitance"),
    ("unknown_unit", "unit 'aF'"),
    ("model_capacitor", "NAME NODE NODE VALUE"),
    ("two_subcircuits", "a second subcircuit"),
    ("no_subcircuit", "holds no subcircuit"),
])
def test_unreadable_netlist_fails(case, message):
    with pytest.raises(couplings.CouplingError, match=message):
        couplings.read(CASES / "couplings" / f"{case}.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(couplings.CouplingError, match="does not exist"):
        couplings.read(tmp_path / "absent.spice")


def test_port_that_the_netlist_lacks_fails():
    with pytest.raises(couplings.CouplingError, match="couples no GN"):
        couplings.table([PAIR], [("DA", "GN")])


@pytest.mark.parametrize("text", ["DA", "DA-", "DA-DA", "DA-GB-S", "DA-GB,,DB-GA"])
def test_pair_that_is_not_two_ports_fails(text):
    with pytest.raises(couplings.CouplingError):
        couplings.parse_pairs(text)


def test_command_prints_a_row_for_each_netlist(capsys):
    assert main(["couplings", str(PAIR), str(PAIR), "--pairs", "DA-GB,DB-GA"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["cell", "DA-GB", "DB-GA", "(fF)"]
    assert [line.split() for line in lines[1:]] == [["pair", "0.050", "0.100"]] * 2


def test_command_fails_on_a_garbled_netlist(capsys):
    assert main(["couplings", str(CASES / "couplings" / "garbled_value.spice"), "--pairs", "DA-GB"]) == 2
    assert "is not a capacitance" in capsys.readouterr().err


def test_substrate_node_is_read_only_when_named():
    path = CASES / "couplings" / "substrate.spice"
    with pytest.raises(couplings.CouplingError, match="node untied_substrate belongs to no port"):
        couplings.read(path)
    _, totals = couplings.read(path, others=["untied_substrate"])
    assert totals == {("DA", "GB"): pytest.approx(0.02), ("DA", "untied_substrate"): pytest.approx(0.03)}
