# Known answers of the view scripts

import gdstk

from scripts import ROOT, run_script

CHECK = ROOT / "views" / "check_views.py"
LEF = ROOT / "layout" / "cfoa_lef.py"
SYMBOL = ROOT / "views" / "cfoa.sym"
STUB = ROOT / "views" / "cfoa.sv"


def check(folder, *options):
    result = run_script(CHECK, folder, "--work", str(folder / "work"), *options)
    print(result.stdout)
    return result


def scratch_symbol(folder, text):
    (folder / "symbols").mkdir()
    (folder / "symbols" / "cfoa.sym").write_text(text)
    return ["--symbols", str(folder / "symbols")]


def test_views_agree(tmp_path):
    result = check(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "views: 7 passed, 0 failed"


def test_swapped_symbol_pins_fail(tmp_path):
    lines = SYMBOL.read_text().splitlines()
    first, second = [index for index, line in enumerate(lines) if line.startswith("B 5")][:2]
    lines[first], lines[second] = lines[second], lines[first]
    result = check(tmp_path, *scratch_symbol(tmp_path, "\n".join(lines) + "\n"))
    assert result.returncode == 1
    assert "FAIL netlist line x1 INM INP OUT" in result.stdout


def test_renamed_symbol_pins_fail(tmp_path):
    text = SYMBOL.read_text().replace("name=INP dir=in}", "name=SWAP}")
    text = text.replace("name=INM dir=inout}", "name=INP dir=in}").replace("name=SWAP}", "name=INM dir=inout}")
    result = check(tmp_path, *scratch_symbol(tmp_path, text))
    assert result.returncode == 1
    assert "FAIL pins of x1: INM on INP, INP on INM" in result.stdout


def test_swapped_stub_ports_fail(tmp_path):
    stub = tmp_path / "cfoa.sv"
    text = STUB.read_text().replace("inout  wire INM,", "SWAP").replace("input  wire INP,", "inout  wire INM,")
    stub.write_text(text.replace("SWAP", "input  wire INP,"))
    result = check(tmp_path, "--stub", str(stub))
    assert result.returncode == 1
    assert "FAIL module cfoa in cfoa.sv has ports INM INP OUT" in result.stdout


def test_stub_with_syntax_error_fails(tmp_path):
    stub = tmp_path / "cfoa.sv"
    stub.write_text(STUB.read_text().replace("endmodule", "wire;\nendmodule"))
    result = check(tmp_path, "--stub", str(stub))
    assert result.returncode == 1
    assert "FAIL iverilog" in result.stdout


def test_missing_stub_fails(tmp_path):
    result = check(tmp_path, "--stub", str(tmp_path / "none.sv"))
    assert result.returncode == 1
    assert "FAIL no stub" in result.stdout


def test_missing_symbol_fails(tmp_path):
    (tmp_path / "symbols").mkdir()
    result = check(tmp_path, "--symbols", str(tmp_path / "symbols"))
    assert result.returncode == 1
    assert "FAIL no symbol" in result.stdout


def test_missing_netlist_fails(tmp_path):
    result = check(tmp_path, "--netlist", str(tmp_path / "none.sp"))
    assert result.returncode == 1


# A 10 um x 5 um cell with met1 and met2 rails, an input on met4 and inner li1 and met3
def write_cell(folder, labels):
    library = gdstk.Library()
    cell = library.new_cell("tiny")
    for layer in (68, 69):
        cell.add(gdstk.rectangle((0, 0), (10, 1), layer=layer, datatype=20))
        cell.add(gdstk.rectangle((0, 4), (10, 5), layer=layer, datatype=20))
    cell.add(gdstk.rectangle((0, 2), (3, 2.5), layer=71, datatype=20))
    cell.add(gdstk.rectangle((2, 1.5), (2.5, 3), layer=71, datatype=20))
    cell.add(gdstk.rectangle((4, 2), (6, 3), layer=70, datatype=20))
    cell.add(gdstk.rectangle((1, 1.5), (9, 3.5), layer=67, datatype=20))
    cell.add(gdstk.rectangle((-0.5, -0.5), (10, 5), layer=64, datatype=20))
    for text, layer, origin in labels:
        cell.add(gdstk.Label(text, origin, layer=layer, texttype=5))
    library.write_gds(str(folder / "tiny.gds"))
    (folder / "tiny.sp").write_text(".subckt tiny INP VDD VSS\n.ends tiny\n")


def write_lef(folder, labels):
    write_cell(folder, labels)
    return run_script(LEF, folder, "--gds", str(folder / "tiny.gds"), "--cell", "tiny",
                      "--netlist", str(folder / "tiny.sp"), "--output", str(folder / "tiny.lef"))


def test_lef_known(tmp_path):
    result = write_lef(tmp_path, [("INP", 71, (0.1, 2.2)), ("VDD", 68, (5, 4.5)), ("VSS", 68, (5, 0.5))])
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "tiny.lef").read_text()
    assert "  ORIGIN 0.500 0.500 ;\n  SIZE 10.500 BY 5.500 ;" in text
    pin = text[text.index("PIN INP"):text.index("END INP")]
    assert "LAYER met4 ;\n        RECT 0.000 2.000 3.000 2.500 ;\n        RECT 2.000 1.500 2.500 3.000 ;" in pin
    vdd = text[text.index("PIN VDD"):text.index("END VDD")]
    assert "USE POWER" in vdd and "RECT 0.000 4.000 10.000 5.000" in vdd and "LAYER met2" in vdd
    assert "USE GROUND" in text[text.index("PIN VSS"):text.index("END VSS")]
    obstructions = text[text.index("  OBS"):]
    assert obstructions.split() == ["OBS", "LAYER", "li1", ";", "RECT", "1.000", "1.500", "9.000", "3.500", ";",
                                    "LAYER", "met3", ";", "RECT", "4.000", "2.000", "6.000", "3.000", ";",
                                    "END", "END", "tiny", "END", "LIBRARY"]


def test_lef_port_without_label_fails(tmp_path):
    result = write_lef(tmp_path, [("INP", 71, (0.1, 2.2)), ("VDD", 68, (5, 4.5))])
    assert result.returncode == 1
    assert "VSS has no label" in result.stderr


def test_lef_label_off_metal_fails(tmp_path):
    result = write_lef(tmp_path, [("INP", 71, (8, 2.2)), ("VDD", 68, (5, 4.5)), ("VSS", 68, (5, 0.5))])
    assert result.returncode == 1
    assert "lies on no met4" in result.stderr


def test_lef_missing_gds_fails(tmp_path):
    (tmp_path / "tiny.sp").write_text(".subckt tiny INP VDD VSS\n.ends tiny\n")
    result = run_script(LEF, tmp_path, "--gds", str(tmp_path / "none.gds"), "--cell", "tiny",
                        "--netlist", str(tmp_path / "tiny.sp"), "--output", str(tmp_path / "tiny.lef"))
    assert result.returncode == 1
