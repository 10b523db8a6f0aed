# ----------------------------------------------------------------------
# test_runner.py  ngspice run folders, log parsing and the pool
# ----------------------------------------------------------------------

import pytest

from sorrel import runner
from sorrel.runner import RunError

POINTS = {0: "input slew 5 ps, load 0.5 fF", 1: "input slew 1500 ps, load 130 fF"}


def log(*lines):
    return "\n".join(["Circuit: * test", *lines, ""])


def square(value):
    if value < 0:
        raise ValueError(f"negative {value}")
    return value * value


# ----------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------

def test_records_and_measures_are_read():
    text = log("sorrel 0 point", "delay_first          =  1.431917e-11 targ=  1.18e-10 trig=  1.04e-10",
               "sorrel 0 delay_first 1.43192E-11", "sorrel 1 point", "sorrel 1 delay_first -6.6E-12")
    result = runner.parse(text, "inv_1 A to Y", points=POINTS, expect=("delay_first",))
    assert result.records["0"]["delay_first"] == pytest.approx(1.43192e-11, rel=1e-6, abs=0)
    assert result.records["1"]["delay_first"] == pytest.approx(-6.6e-12, rel=1e-6, abs=0)
    assert result.measures["delay_first"] == pytest.approx(1.431917e-11, rel=1e-6, abs=0)


def test_missing_output_fails():
    with pytest.raises(RunError, match="inv_1 A to Y: ngspice printed nothing"):
        runner.parse("", "inv_1 A to Y")


def test_missing_record_names_the_point():
    text = log("sorrel 0 point", "sorrel 0 delay_first 1E-11", "sorrel 1 point")
    with pytest.raises(RunError, match=r"inv_1 A to Y at input slew 1500 ps, load 130 fF: no result for delay_first"):
        runner.parse(text, "inv_1 A to Y", points=POINTS, expect=("delay_first",))


def test_garbled_value_names_the_point():
    text = log("sorrel 0 point", "sorrel 0 delay_first 1.2x-11")
    with pytest.raises(RunError, match=r"at input slew 5 ps, load 0.5 fF: delay_first: garbled value '1.2x-11'"):
        runner.parse(text, "inv_1 A to Y", points=POINTS)


def test_garbled_record_fails():
    text = log("sorrel 0 point", "sorrel 0 delay_first")
    with pytest.raises(RunError, match="garbled record"):
        runner.parse(text, "inv_1 A to Y", points=POINTS)


def test_measure_that_did_not_trigger_names_the_point():
    text = log("sorrel 0 point", "sorrel 0 delay_first 1E-11", "sorrel 1 point",
               "Error: measure  delay_first  trig(TRIG) : out of interval",
               " meas tran delay_first trig v(a) val=0.9 rise=1 failed!")
    with pytest.raises(RunError, match=r"inv_1 A to Y at input slew 1500 ps, load 130 fF: Error: measure  delay_first"):
        runner.parse(text, "inv_1 A to Y", points=POINTS)


def test_value_that_is_not_finite_fails():
    text = log("sorrel 0 point", "sorrel 0 delay_first nan")
    with pytest.raises(RunError, match="not finite"):
        runner.parse(text, "inv_1 A to Y", points=POINTS)


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

DECK = """* runner test
r1 a 0 1k
v1 a 0 1
.control
op
let current = i(v1)
echo "sorrel 0 point"
echo "sorrel 0 current $&current"
{extra}
.endc
.end
"""


def test_folder_holds_its_own_spiceinit(tmp_path):
    path = runner.folder(tmp_path, "one")
    text = (path / ".spiceinit").read_text()
    assert "set num_threads=1" in text and "set ng_nomodcheck" in text


def test_run_reads_records(tmp_path):
    path = runner.folder(tmp_path, "one")
    result = runner.run(DECK.format(extra=""), path, "resistor", {0: "op"}, ("current",))
    assert result.records["0"]["current"] == pytest.approx(-1e-3)
    assert (path / runner.LOG).is_file() and (path / runner.DECK).is_file()


def test_run_with_error_names_the_label(tmp_path):
    path = runner.folder(tmp_path, "one")
    with pytest.raises(RunError, match="resistor at op"):
        runner.run(DECK.format(extra="echo $&nothere"), path, "resistor", {0: "op"}, ("current",))


def test_run_of_garbled_deck_fails(tmp_path):
    path = runner.folder(tmp_path, "one")
    with pytest.raises(RunError, match="resistor"):
        runner.run("* garbled\nr1 a\n.control\nop\n.endc\n.end\n", path, "resistor", {0: "op"}, ("current",))


def test_element_line_that_ngspice_ignores_fails(tmp_path):
    path = runner.folder(tmp_path, "one")
    deck = "* ignored element\nv1 a 0 1\nr1 a b\nr2 b 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RunError, match="not a valid resistor instance line"):
        runner.run(deck, path, "resistor", {0: "op"})


def test_run_needs_its_folder(tmp_path):
    with pytest.raises(RunError, match="no .spiceinit"):
        runner.run(DECK.format(extra=""), tmp_path, "resistor")


# ----------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------

@pytest.mark.parametrize("jobs", [1, 2])
def test_pool_keeps_task_order(jobs):
    assert runner.run_all(square, [3, 1, 2], jobs, progress=False) == [9, 1, 4]


@pytest.mark.parametrize("jobs", [1, 2])
def test_pool_failure_names_the_task(jobs):
    with pytest.raises(RunError, match="task minus: negative -1"):
        runner.run_all(square, [2, -1], jobs, names=["task two", "task minus"], progress=False)


def test_pool_gathers_failures_when_asked():
    results = runner.run_all(square, [2, -1], 2, progress=False, strict=False)
    assert results[0] == 4 and isinstance(results[1], ValueError)


def test_pool_needs_a_worker():
    with pytest.raises(RunError, match="at least 1"):
        runner.pool(0)


def test_aborted_transient_names_the_point():
    text = log("sorrel 0 point", "sorrel 0 delay_first 1E-11", "sorrel 1 point",
               "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22",
               "tran simulation(s) aborted")
    with pytest.raises(RunError, match=r"at input slew 1500 ps, load 130 fF: doAnalyses: TRAN:  Timestep too small"):
        runner.parse(text, "inv_1 A to Y", points=POINTS)


def test_failed_gmin_stepping_that_another_homotopy_mends_passes():
    text = log("sorrel 0 point", "Note: Starting dynamic gmin stepping",
               "Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
               "Note: True gmin stepping completed", "sorrel 0 current_vgnd 4.0E-12")
    assert runner.parse(text, "fa_1 leakage").records["0"]["current_vgnd"] == pytest.approx(4e-12, rel=1e-6, abs=0)


def test_stepping_that_ends_in_an_abort_fails():
    text = log("sorrel 0 point", "Warning: Dynamic gmin stepping failed",
               "Warning: source stepping failed", "op simulation(s) aborted")
    with pytest.raises(RunError, match="aborted"):
        runner.parse(text, "fa_1 leakage")
