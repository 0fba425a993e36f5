import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import netcheck  # noqa: E402


def leaf(*lines):
    return "\n".join([".subckt x a y vdd vss", *lines, ".ends"]) + "\n"


J3 = "asej=714e-18 adej=714e-18 psej=246e-9 pdej=246e-9"


def test_a_20nm_device_with_its_junctions_passes():
    assert netcheck.check(leaf(f"N1 y a vss vss nmos_lvt nfin=3 l=20n {J3}")) == []


def test_another_length_is_refused():
    found = netcheck.check(leaf(f"N1 y a vss vss nmos_lvt nfin=3 l=40n {J3}"))
    assert len(found) == 1 and "l=40n" in found[0]


def test_a_device_without_junctions_is_refused():
    found = netcheck.check(leaf("N1 y a vss vss nmos_lvt nfin=3 l=20n"))
    assert len(found) == 1 and "asej" in found[0]
    found = netcheck.check(leaf("N1 y a vss vss nmos_lvt nfin=3 l=20n asej=714e-18 adej=714e-18 psej=246e-9"))
    assert len(found) == 1 and "pdej" in found[0]


@pytest.mark.parametrize("junctions", [
    "asej=1428e-18 adej=714e-18 psej=246e-9 pdej=246e-9",      # source area twice the rule
    "asej=714e-18 adej=714e-18 psej=246e-9 pdej=123e-9",       # drain perimeter half
    "asej=246e-9 adej=246e-9 psej=714e-18 pdej=714e-18",       # area and perimeter swapped
    "asej=476e-18 adej=476e-18 psej=164e-9 pdej=164e-9",       # the rule for 2 fins on 3
    "asej=0 adej=714e-18 psej=246e-9 pdej=246e-9",             # area and perimeter disagree
])
def test_junctions_off_the_rule_are_refused(junctions):
    found = netcheck.check(leaf(f"N1 y a vss vss nmos_lvt nfin=3 l=20n {junctions}"))
    assert found and all("do not follow" in f for f in found)


def test_a_stack_carries_its_inner_node_once():
    lower = "N1 m a vss vss nmos_lvt nfin=3 l=20n asej=714e-18 adej=714e-18 psej=246e-9 pdej=246e-9"
    upper = "N2 y a m vss nmos_lvt nfin=3 l=20n asej=0e-18 adej=714e-18 psej=0e-9 pdej=246e-9"
    assert netcheck.check(leaf(lower, upper)) == []
    assert netcheck.check(leaf(upper, lower)) == []
    bare = lower.replace("adej=714e-18", "adej=0").replace("pdej=246e-9", "pdej=0")
    found = netcheck.check(leaf(bare, upper))
    assert len(found) == 3 and all(" m " in f + " " for f in found)


def test_an_inner_node_carried_twice_is_refused():
    lower = "N1 m a vss vss nmos_lvt nfin=3 l=20n " + J3
    upper = "N2 y b m vss nmos_lvt nfin=3 l=20n " + J3
    found = netcheck.check(leaf(lower, upper))
    assert len(found) == 1 and "inner node m" in found[0] and "carries 2" in found[0]
    # a node that a gate or a port also touches is no stack's inner node
    assert netcheck.check(leaf(lower, upper, "N3 z m vss vss nmos_lvt nfin=3 l=20n " + J3)) == []
    assert netcheck.check(leaf(lower, upper).replace("a y vdd", "a y m vdd")) == []


def test_an_inner_node_is_not_carried_by_the_other_kind():
    n = "N1 m a vss vss nmos_lvt nfin=3 l=20n asej=714e-18 adej=714e-18 psej=246e-9 pdej=246e-9"
    p = "N2 y a m vdd pmos_lvt nfin=3 l=20n asej=0 adej=714e-18 psej=0 pdej=246e-9"
    found = netcheck.check(leaf(n, p))
    assert len(found) == 1 and "N2" in found[0]


@pytest.mark.parametrize("line", [
    "N1 y a vss vss nmos_lvt l=20n " + J3,                         # no nfin
    "N1 y a vss vss nmos_lvt nfin=3 l=20n asej=x adej=714e-18 psej=246e-9 pdej=246e-9",
    "N1 y a vss vss nfet nfin=3 l=20n " + J3,                      # not the kit's device
    "N1 y a vss nmos_lvt nfin=3 l=20n " + J3,                      # a terminal short
])
def test_a_garbled_device_is_refused(line):
    assert netcheck.check(leaf(line))


def test_a_composite_checks_every_subcircuit():
    text = leaf(f"N1 y a vss vss nmos_lvt nfin=3 l=20n {J3}") + leaf("N1 y a vss vss nmos_lvt nfin=1 l=40n")
    found = netcheck.check(text, composite=True)
    assert len(found) == 2 and all("N1" in f for f in found)


def test_a_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        netcheck.main(["netcheck.py", str(tmp_path / "none.spice")])
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(SystemExit):
        netcheck.main(["netcheck.py", str(tmp_path / "empty.spice")])


def test_the_project_netlists_pass_with_their_stacks():
    root = Path(__file__).resolve().parents[1]
    for path in sorted((root / "spice").glob("*.spice")):
        assert netcheck.check(path.read_text(), composite=True) == [], path.name
