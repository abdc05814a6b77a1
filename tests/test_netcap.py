"""Wiring capacitance from an extracted netlist"""
import pytest

import benchcases as cases
from owmeas import netcap

NETLIST = """* ow_path_array, extracted by Magic
.subckt other rd vin
Cw0 rd vin 9e-15
.ends other
.subckt ow_path_array vdd vss vin rd ph0
X0 rd ph0 vin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Cw0 rd vin 4.5e-16
Cw1 vin rd 1.5E-16
Cw2 rd vss
+ 2.0e-15
Cw3 rd ph0 0.25f
Cw4 vin vss 3e-15
.ends ow_path_array
"""


def run(capsys, path, *nets):
    code = netcap.main(["ow_path_array", *nets, "--netlist", str(path)])
    captured = capsys.readouterr()
    return code, cases.printed(captured.out), captured.err


def test_pair_and_totals_in_either_order(tmp_path, capsys):
    print("rd and vin, both orders of the pair in the netlist")
    path = tmp_path / "array.spice"
    path.write_text(NETLIST)
    for first, second in (("rd", "vin"), ("vin", "rd")):
        code, figures, _ = run(capsys, path, first, second)
        assert code == 0
        assert figures[f"{first}_{second}_ff"] == pytest.approx(0.6)
        assert figures["rd_wiring_ff"] == pytest.approx(0.6 + 2.0 + 0.25)
        assert figures["vin_wiring_ff"] == pytest.approx(0.6 + 3.0)


def test_other_subcircuits_ignored(tmp_path, capsys):
    print("a capacitor of another subcircuit")
    path = tmp_path / "array.spice"
    path.write_text(NETLIST)
    _, figures, _ = run(capsys, path, "rd", "vin")
    assert figures["rd_vin_ff"] < 1


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("Cw1 vin rd 1.5E-16", "Cw1 vin rd large"), "cannot read the value"),
    (NETLIST.replace("Cw3 rd ph0 0.25f", "Cw3 rd ph0"), "cannot read"),
    (NETLIST.replace(".subckt ow_path_array", ".subckt ow_path"), "no subcircuit ow_path_array"),
    (NETLIST.replace(".ends ow_path_array\n", ""), "has no .ends"),
    (NETLIST.replace(" vin", " vinx"), "has no net vin"),
])
def test_bad_netlists_fail(tmp_path, capsys, text, message):
    print(f"netlist with {message}")
    path = tmp_path / "array.spice"
    path.write_text(text)
    code, figures, error = run(capsys, path, "rd", "vin")
    assert code == 1
    assert message in error
    assert figures == {}


def test_missing_netlist_fails(tmp_path, capsys):
    print("no netlist")
    code, figures, error = run(capsys, tmp_path / "none.spice", "rd", "vin")
    assert code == 1 and "no such netlist" in error and figures == {}
