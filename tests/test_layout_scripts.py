# Known answers of the layout's measurement scripts

import pytest

from scripts import ROOT, figures, run_script

NET_CAPS = ROOT / "layout" / "net_caps.py"
SUPPLY_DROP = ROOT / "benches" / "supply_drop.py"
CASE = ROOT / "tests" / "cases" / "net_caps.spice"


def caps(folder, *options):
    return run_script(NET_CAPS, folder, str(CASE), *options)


def test_net_totals(tmp_path):
    result = caps(tmp_path, "--pairs", "fold_p:fold_m", "--nets", "out,vss,bias")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    # 15 and 14 fF are 6.9% apart (1/14.5)
    assert lines[0] == "fold_p 15.00 fF, fold_m 14.00 fF, 6.9% apart"
    assert lines[1:] == ["out 2.00 fF", "vss 27.00 fF", "bias 20.00 fF"]


def test_pair_in_other_order(tmp_path):
    result = caps(tmp_path, "--pairs", "fold_m:fold_p")
    assert result.stdout.splitlines() == ["fold_m 14.00 fF, fold_p 15.00 fF, 6.9% apart"]


def test_missing_net_fails(tmp_path):
    result = caps(tmp_path, "--pairs", "fold_p:drain_p")
    assert result.returncode == 1
    assert "drain_p" in result.stderr


def test_garbled_capacitor_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("Cw1 fold_p__a_2 OUT__label4xn1 2e-15", "Cw1 fold_p__a_2 2e-15"))
    result = run_script(NET_CAPS, tmp_path, str(bad), "--pairs", "fold_p:fold_m")
    assert result.returncode != 0
    assert "unreadable capacitor" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run_script(NET_CAPS, tmp_path, str(tmp_path / "none.spice"), "--pairs", "fold_p:fold_m")
    assert result.returncode != 0


def write_raw(path, nodes):
    lines = ["Title: stand-in", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(nodes)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(nodes)]
    lines += ["Values:"] + [f" {'0' if index == 0 else ''}\t{value}" for index, value in enumerate(nodes.values())]
    path.write_text("\n".join(lines) + "\n")


# The lowest VDD piece is 1.1962 V (3.8 mV down), the highest VSS piece 2.5 mV up; the other
# pieces are listed on the other side of them so that the worst is picked in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_supply_drop_known(tmp_path, order):
    vdd = [("xdut.vdd__a_1", 1.1990), ("xdut.vdd__label6xt3", 1.1962), ("xdut.vdd__a_9", 1.1975)][::order]
    vss = [("xdut.vss__a_2", 0.0011), ("xdut.vss__label5xt7", 0.0025), ("xdut.vss__a_8", 0.0004)][::order]
    nodes = {"v(vdd)": 1.2, "v(out)": 0.6, **{f"v({name})": value for name, value in vdd + vss}}
    write_raw(tmp_path / "drop.raw", nodes)
    values = figures(run_script(SUPPLY_DROP, tmp_path, "--file", "drop.raw"))
    assert values["vdd_drop_mv"] == pytest.approx(3.8, abs=1e-3)
    assert values["vss_rise_mv"] == pytest.approx(2.5, abs=1e-3)


def test_supply_drop_without_pieces_fails(tmp_path):
    write_raw(tmp_path / "drop.raw", {"v(vdd)": 1.2, "v(xdut.vdd)": 1.199, "v(xdut.vss)": 0.001})
    assert run_script(SUPPLY_DROP, tmp_path, "--file", "drop.raw").returncode != 0


def test_supply_drop_missing_file_fails(tmp_path):
    assert run_script(SUPPLY_DROP, tmp_path, "--file", "drop.raw").returncode != 0


def test_supply_drop_short_values_fail(tmp_path):
    write_raw(tmp_path / "drop.raw", {"v(vdd)": 1.2, "v(xdut.vdd__a_1)": 1.199, "v(xdut.vss__a_2)": 0.001})
    text = (tmp_path / "drop.raw").read_text().rstrip().splitlines()
    (tmp_path / "drop.raw").write_text("\n".join(text[:-1]) + "\n")
    assert run_script(SUPPLY_DROP, tmp_path, "--file", "drop.raw").returncode != 0
