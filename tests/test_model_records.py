# Tests of the model records

import json
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model_records as records  # noqa: E402
from test_model import ideal  # noqa: E402


def write_fit(folder, corner, **changes):
    (folder / corner).mkdir(parents=True)
    values = {"rg_ohm": 2.24e3, **ideal(**changes).as_dict()}
    text = json.dumps(values).replace("Infinity", "1e300")
    (folder / corner / "parameters.json").write_text(text)


def test_missing_fit_fails(tmp_path):
    print("loading a corner that was not run")
    with pytest.raises(records.RecordError, match="no such file"):
        records.load(tmp_path, ["tt"])


def test_garbled_fit_fails(tmp_path):
    print("loading a truncated parameter file")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "parameters.json").write_text('{"rg_ohm": 2240, "rx_ohm": ')
    with pytest.raises(records.RecordError, match="not a parameter set"):
        records.load(tmp_path, ["tt"])


def test_fit_with_a_missing_parameter_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "parameters.json").write_text('{"rg_ohm": 2240, "rx_ohm": 7}')
    with pytest.raises(records.RecordError, match="not a parameter set"):
        records.load(tmp_path, ["tt"])


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_misses_worst_first_in_both_orders(order):
    print("peaking misses in order", order)
    rows = {"tt": [(4, 50.0, 3.0), (6, 40.0, 1.2), (20, 18.0, 0.1)],
            "ss_hot": [(6, 30.0, 1.8), (10, 22.0, 0.9), (26, 9.0, 2.5)]}
    found = records.misses({corner: rows[corner] for corner in order})
    assert found == [(1.8, "ss_hot", 6), (1.2, "tt", 6)]


def test_zero_db_has_no_rg():
    p = ideal()
    assert records.rg_for(p, 2.24e3, 0) == math.inf
    assert abs(records.rg_for(p, p.rf_ohm / (10 ** 0.7 - 1), 20) - p.rf_ohm / 9) < 1e-6


def test_records_of_a_known_loop(tmp_path):
    print("writing the records of an ideal loop")
    write_fit(tmp_path, "tt")
    fitted = records.load(tmp_path, ["tt"])
    output = tmp_path / "records.rst"
    assert records.write(fitted, "a command", output) == []
    text = output.read_text()
    assert "``a command``" in text

    # One pole at 1/(2 pi C_Z R_F) at every gain, 17.7 MHz for 9 kOhm and 1 pF
    assert re.search(r"^14\s+17\.[67]$", text, re.MULTILINE)
    assert re.search(r"^20\s+17\.[67]$", text, re.MULTILINE)


def test_missing_transistor_run_fails(tmp_path):
    print("comparing with transistor runs that were not made")
    with pytest.raises(records.RecordError, match="no such run folder"):
        records.transistor_sweep(tmp_path, ["tt"])
