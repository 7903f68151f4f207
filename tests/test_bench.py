# ---------------------------------------------------------------------------------------
# test_bench.py  start values and run checks of engafe.bench
# ---------------------------------------------------------------------------------------
"""Tests of engafe.bench on raw files, logs and decks that the tests write (no ngspice run)."""

import os

import pytest

from engafe import bench

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")


def write_raw(path, names, points):
    """An ngspice ASCII raw file of a transient: names after time, points as rows."""
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(points)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{k + 1}\t{n}\tvoltage" for k, n in enumerate(names)]
    lines.append("Values:")
    for i, row in enumerate(points):
        lines.append(f" {i}\t{row[0]:.9e}")
        lines += [f"\t{x:.9e}" for x in row[1:]]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


NAMES = ["v(vdd)", "v(xdut.xcore.fs)", "v(xdut.xcore.xstk.gp1a)", "v(xdut.xcore.xstk.xcp1a.1)",
         "v(xdut.xcore.xstk.xut.d)", "v(xdut.cm1)", "v(xdut.go)", "v(xdut.xcore.xgain.xn)",
         "v(xdut.xcore.itop)", "i(vdd)", "v(xdut.xcore.xgain.fsd)", "v(xdut.xcore.xgain.s)",
         "v(xdut.xcore.xbias.x)", "v(xdut.xcore.xgain.xcdf.1)", "v(xdut.xcore.xstk.a_1_2#)"]


def good_points(fs_end=0.0, t_end=22e-3, fsd_end=0.0):
    return [[0.0] * (len(NAMES) + 1),
            [t_end, 3.3, fs_end, 2.35, 2.36, 0.1, 1.49, 1.78, 1.8, 3.0, -2e-5, fsd_end, 0.0,
             3.3, 0.0, 1.0]]


def test_nodes_of_the_ip_are_kept_and_range_logic_dropped():
    assert bench.block_node("v(xdut.xcore.xstk.gp1a)") == "xdut.xcore.xstk.gp1a"
    assert bench.block_node("v(xdut.cm1)") == "xdut.cm1"
    assert bench.block_node("v(xdut.xcore.itop)") == "xdut.xcore.itop"
    # a kit device's internal node and a flattened cell's inner net, of this run's netlist
    assert bench.block_node("v(xdut.xcore.xstk.xcp1a.1)") == "xdut.xcore.xstk.xcp1a.1"
    assert bench.block_node("v(xdut.xcore.xstk.xut.d)") == "xdut.xcore.xstk.xut.d"
    # the range logic's delay capacitor is dropped; an unnamed net of the extraction and
    # the reset logic, at one level in both ranges, are kept
    assert bench.block_node("v(xdut.xcore.xgain.xcdr.1)") is None
    assert bench.block_node("v(xdut.xcore.xstk.a_1_2#)") == "xdut.xcore.xstk.a_1_2#"
    assert bench.block_node("v(xdut.xcore.xgain.s)") == "xdut.xcore.xgain.s"
    assert bench.block_node("v(xdut.xcore.xgain.xcdf.1)") == "xdut.xcore.xgain.xcdf.1"
    assert bench.block_node("v(xdut.go)") == "xdut.go"
    assert bench.block_node("v(xdut.xcore.xgain.xn)") == "xdut.xcore.xgain.xn"
    # range logic, whose level follows RANGE
    assert bench.block_node("v(xdut.xcore.xgain.rb)") is None
    # bench nets, currents
    assert bench.block_node("v(vdd)") is None
    assert bench.block_node("i(vdd)") is None


def test_start_values_from_a_finished_power_up(tmp_path):
    raw = tmp_path / "powerup.raw"
    write_raw(raw, NAMES, good_points())
    lines = bench.start_values(str(raw), 3.3, {"a1": "xdut.cm1"})
    assert ".nodeset v(xdut.xcore.xstk.gp1a)=2.35" in lines
    assert ".nodeset v(a1)=1.49" in lines
    assert ".nodeset v(xdut.xcore.xstk.xcp1a.1)=2.36" in lines
    assert ".nodeset v(xdut.xcore.xgain.s)=0" in lines
    assert ".nodeset v(xdut.xcore.xstk.a_1_2#)=1" in lines
    assert len(lines) == 14


def test_power_up_that_stopped_early_fails(tmp_path):
    raw = tmp_path / "powerup.raw"
    write_raw(raw, NAMES, good_points(t_end=16.0e-3))
    with pytest.raises(bench.BenchError, match="stopped"):
        bench.start_values(str(raw), 3.3)


@pytest.mark.parametrize("late", [{"fs_end": 3.3}, {"fsd_end": 3.3}])
def test_power_up_with_fast_settle_still_on_fails(tmp_path, late):
    raw = tmp_path / "powerup.raw"
    write_raw(raw, NAMES, good_points(**late))
    with pytest.raises(bench.BenchError, match="fast-settle"):
        bench.start_values(str(raw), 3.3)


def test_alias_of_an_absent_net_fails(tmp_path):
    raw = tmp_path / "powerup.raw"
    write_raw(raw, NAMES, good_points())
    with pytest.raises(bench.BenchError, match="xdut.cm2"):
        bench.start_values(str(raw), 3.3, {"a2": "xdut.cm2"})


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="no raw file"):
        bench.read_ascii_raw(str(tmp_path / "absent.raw"))
    with pytest.raises(bench.BenchError, match="not an ngspice ASCII raw file"):
        bench.read_ascii_raw(os.path.join(CASES, "garbled_raw", "powerup_raw.txt"))
    raw = tmp_path / "short.raw"
    write_raw(raw, NAMES, good_points())
    text = raw.read_text().rstrip("\n").rsplit("\n", 3)[0] + "\n"
    raw.write_text(text)
    with pytest.raises(bench.BenchError, match="values, expected"):
        bench.read_ascii_raw(str(raw))


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 0.0159773, timestep = 1.25e-17",
    "Note: Transient op started",
    "Error: incomplete or empty netlist",
    "tran simulation(s) aborted",
])
def test_fatal_ngspice_lines_void_the_run(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\n" + line + "\n")
    with pytest.raises(bench.BenchError):
        bench.check_log(str(log), "test")


def test_a_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                   "No. of Data Rows : 141\n")
    bench.check_log(str(log), "test")


def test_compose_puts_header_and_netlist_after_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("eng_afe test deck\n.include spice/eng_afe.spice\n.end\n")
    out = tmp_path / "run.sp"
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".subckt {b} A B\n.ends {b}\n" for b in bench.BLOCKS))
    env = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": str(cells)}
    bench.compose(str(deck), env, str(out))
    lines = out.read_text().split("\n")
    assert lines[:4] == ["eng_afe test deck", ".include /h/header.spice", f".include {cells}",
                         ".include spice/eng_afe.spice"]


def test_compose_adds_the_schematic_of_each_block_the_netlist_lacks(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("eng_afe test deck\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".SUBCKT stack VDD VSS\n.ends stack\n")
    out = tmp_path / "run.sp"
    env = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": str(cells)}
    bench.compose(str(deck), env, str(out))
    text = out.read_text()
    assert "spice/stack.spice" not in text
    for block in ("summer", "gain", "buffer", "bias"):
        assert os.path.join(bench.ROOT, "spice", block + ".spice") in text
    env = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": str(cells)}
    empty = tmp_path / "empty.sp"
    empty.write_text("\n.end\n")
    with pytest.raises(bench.BenchError, match="title"):
        bench.compose(str(empty), env, str(out))


def test_outside_signoff_the_command_refuses_to_run(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main(["ac"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
    assert bench.main(["nosuchbench"]) == 1
    assert bench.main([]) == 2


def _fake_env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".subckt {b} A B\n.ends {b}\n" for b in bench.BLOCKS))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells)}


def test_power_up_is_retried_with_the_smaller_step_after_a_collapse(tmp_path, monkeypatch):
    decks = []

    def fake_run(folder, deck, log_name, what):
        decks.append(open(os.path.join(folder, deck)).read())
        if len(decks) == 1:
            with open(os.path.join(folder, log_name), "w") as fh:
                fh.write("doAnalyses: TRAN:  Timestep too small; time = 0.0159\n")
            raise bench.BenchError("power-up: ngspice exited with 1")
        return os.path.join(folder, log_name)

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    bench.power_up(_fake_env(tmp_path), str(tmp_path))
    assert len(decks) == 2
    assert f"{bench.FIRST_STEP} uic" in decks[0]
    assert f"{bench.RETRY_STEP} uic" in decks[1] and f"{bench.FIRST_STEP} uic" not in decks[1]


def test_power_up_other_failures_are_not_retried(tmp_path, monkeypatch):
    calls = []

    def fake_run(folder, deck, log_name, what):
        calls.append(deck)
        with open(os.path.join(folder, log_name), "w") as fh:
            fh.write("Error: unknown subckt: stack\n")
        raise bench.BenchError("power-up: ngspice exited with 1")

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    with pytest.raises(bench.BenchError):
        bench.power_up(_fake_env(tmp_path), str(tmp_path))
    assert len(calls) == 1


def test_start_values_drop_the_trigger_nodes_asked_for(tmp_path):
    names = NAMES + ["v(xdut.xcore.xbias.sa)"]
    points = [row + [0.93] for row in good_points()]
    raw = tmp_path / "powerup.raw"
    write_raw(raw, names, points)
    every = bench.start_values(str(raw), 3.3)
    fewer = bench.start_values(str(raw), 3.3, drop=("sa",))
    assert ".nodeset v(xdut.xcore.xbias.sa)=0.93" in every
    assert not any("xbias.sa" in ln for ln in fewer)
    assert ".nodeset v(xdut.xcore.xbias.x)=3.3" in fewer
    none = bench.start_values(str(raw), 3.3, drop=("*",))
    assert not any("xbias" in ln for ln in none) and any("xstk" in ln for ln in none)


def test_a_run_whose_operating_point_falls_back_tries_the_next_start_set(tmp_path, monkeypatch):
    env = _fake_env(tmp_path)
    monkeypatch.setattr(bench, "environment", lambda: dict(env, SIGNOFF_DIR=str(tmp_path), OSDI="/x"))
    monkeypatch.setattr(bench, "write_spiceinit", lambda folder, osdi: None)
    raw = tmp_path / "powerup.raw"
    write_raw(raw, NAMES + ["v(xdut.xcore.xbias.sa)"], [r + [0.93] for r in good_points()])
    monkeypatch.setattr(bench, "power_up", lambda env, folder: str(raw))
    starts = []

    def fake_run(folder, deck, log_name, what):
        starts.append(open(os.path.join(folder, "start.inc")).read())
        with open(os.path.join(folder, log_name), "w") as fh:
            fh.write("Note: Transient op started\n" if len(starts) == 1 else "ok\n")
        if len(starts) == 1:
            raise bench.BenchError("transient op")
        return log_name

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    monkeypatch.setattr(bench.post, "figures", lambda name, folder: [("gain_high_db", 79.0)])
    figures = bench.run("ac")
    assert len(starts) == 2
    assert "xbias.sa" in starts[0] and "xbias.sa" not in starts[1]
    assert ("start_set", 2.0) in figures


def test_startup_is_rerun_with_the_finer_guide_after_a_collapse(tmp_path, monkeypatch):
    decks = []

    def fake_run(folder, deck, log_name, what):
        decks.append(open(os.path.join(folder, deck)).read())
        with open(os.path.join(folder, log_name), "w") as fh:
            fh.write("doAnalyses: TRAN:  Timestep too small\n" if len(decks) == 1 else "ok\n")
        if len(decks) == 1:
            raise bench.BenchError("startup: ngspice exited with 1")
        return log_name

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    monkeypatch.setattr(bench.post, "figures", lambda name, folder: [("cm_err_mv", 1.0)])
    figures = bench.run_unaided(_fake_env(tmp_path), str(tmp_path), "startup")
    assert ".param guide=10u" in decks[0] and ".param guide=2u" in decks[1]
    assert ("guide_us", 2.0) in figures
    assert os.path.exists(tmp_path / "run_10u.log")
