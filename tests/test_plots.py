# ---------------------------------------------------------------------------------------
# test_plots.py  datasheet plots: bad inputs and the worst pick
# ---------------------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "doc", "plots.py")

module_spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(plots)

DATASHEET = "# d\n\n" + plots.TABLE_BEGIN + "\nold table\n" + plots.TABLE_END + "\n"


@pytest.fixture
def run(tmp_path):
    """A signoff folder with an empty spec folder, and a doc folder with a datasheet."""
    spec_dir = tmp_path / "signoff" / "eng_afe" / "spec"
    spec_dir.mkdir(parents=True)
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "datasheet.md").write_text(DATASHEET)
    return tmp_path / "signoff", spec_dir, doc


def untouched(doc):
    return sorted(os.listdir(doc)) == ["datasheet.md"] and (doc / "datasheet.md").read_text() == DATASHEET


# ---- missing and garbled inputs ------------------------------------------------------

def test_missing_values_csv_fails_with_status_1(run):
    signoff, _, doc = run
    proc = subprocess.run([sys.executable, SCRIPT, "--run", "test", "--doc", str(doc), str(signoff)],
                          capture_output=True, text=True)
    assert proc.returncode == 1
    assert "values.csv: no such file" in proc.stderr
    assert untouched(doc)


def test_garbled_values_csv_fails(run, capsys):
    signoff, spec_dir, doc = run
    (spec_dir / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "gain_high,tt,79.3,dB,schematic\n"
                                         "gain_high,slow_cold,8l.0,dB,schematic\n")
    assert plots.main(["--run", "test", "--doc", str(doc), str(signoff)]) == 1
    assert "line 3: value '8l.0' is not a number" in capsys.readouterr().err
    assert untouched(doc)


def test_missing_bench_table_writes_no_plot(run, capsys):
    signoff, spec_dir, doc = run
    (spec_dir / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "gain_high,tt,79.3,dB,schematic\n")
    assert plots.main(["--run", "test", "--doc", str(doc), str(signoff)]) == 1
    assert "ac_high.txt: no such file" in capsys.readouterr().err
    assert untouched(doc)


# ---- worst pick ----------------------------------------------------------------------

@pytest.mark.parametrize("entries", [[("tt", 74.2), ("fast_hot", 71.5)],
                                     [("fast_hot", 71.5), ("tt", 74.2)]])
def test_worst_of_a_min_row_is_the_lowest(entries):
    assert plots.pick_worst(entries, low=60.0) == ("fast_hot", 71.5)


@pytest.mark.parametrize("entries", [[("tt", 7.7), ("fast_hot", 9.0)],
                                     [("fast_hot", 9.0), ("tt", 7.7)]])
def test_worst_of_a_max_row_is_the_highest(entries):
    assert plots.pick_worst(entries, high=10.0) == ("fast_hot", 9.0)


@pytest.mark.parametrize("entries", [[("slow_cold", 81.9), ("fast_hot", 77.9)],
                                     [("fast_hot", 77.9), ("slow_cold", 81.9)]])
def test_worst_of_a_window_row_is_the_nearer_edge(entries):
    assert plots.pick_worst(entries, low=77.0, high=83.0) == ("fast_hot", 77.9)


def test_worst_beyond_a_limit_beats_one_inside():
    assert plots.pick_worst([("tt", 9.5), ("fast_hot", 10.4)], high=10.0) == ("fast_hot", 10.4)


# ---- the source column -----------------------------------------------------------------

def test_block_deck_rows_name_their_blocks_and_model_rows_the_model():
    specs = {"held_gain": {"figure": "held_gain.worst_mv", "max": 100},
             "gain_high": {"figure": "ac.gain_high_db", "min": 77, "max": 83},
             "model_noise": {"figure": "model.noise_err_pct", "max": 15}}
    values = [("held_gain", "tt", 1.4, "mV"), ("gain_high", "tt", 80.1, "dB"),
              ("model_noise", "tt", 0.5, "%")]
    lines = plots.table_lines(values, specs, "a run")
    assert any(ln.startswith("| held_gain ") and ln.endswith(f"| {plots.BLOCK_DECKS['held_gain']} |")
               for ln in lines)
    assert any(ln.startswith("| gain_high ") and ln.endswith(f"| {plots.TRANSISTORS} |") for ln in lines)
    assert any(ln.startswith("| model_noise ") and ln.endswith(f"| {plots.MODEL} |") for ln in lines)
