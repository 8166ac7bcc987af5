# =============================================================================
# test_crossed.py              Tests of the crossed-corner table
# =============================================================================

import importlib.util
import subprocess
import time
from pathlib import Path

import pytest

RUN_PY = Path(__file__).resolve().parent.parent / "crossed" / "run.py"
spec = importlib.util.spec_from_file_location("crossed_run", RUN_PY)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CORNER = {"name": "ss_cold", "vdd": 1.14, "temp": -40, "params": {"vddq": 0.57, "gbps": 1.6}}
CONFIG = {"spec": [
    {"name": "offset_residual", "figure": "offset.residual_mv", "max": 10, "unit": "mV", "samples": 30},
    {"name": "trim_range", "figure": "offset.trim_range_mv", "min": 45, "unit": "mV"},
    {"name": "floor", "figure": "offset.floor_mv", "min": 2, "unit": "mV", "samples": 30},
]}


def judged(text, bench, names=(), corner=CORNER):
    found = run.read_output(text, bench, corner["name"])
    return run.judge(found, bench, corner, CONFIG, list(names))


# -----------------------------------------------------------------------------
# Reading the output
# -----------------------------------------------------------------------------

def test_figures_of_one_point():
    text = ("clkbuf ss_cold: delay_ps=134.33, rise_ps=79.604, q=-1e-06..1.2\n"
            "clkbuf tt_bcs: delay_ps=1\n"
            "Not a sign-off. Schematic of clkbuf\n")
    found = run.read_output(text, "clkbuf", "ss_cold")
    assert found["figures"] == {"delay_ps": "134.33", "rise_ps": "79.604", "q": "-1e-06..1.2"}
    assert found["fault"] == "" and found["error"] == ""


def test_shortened_figure_line():
    text = "dcdl ss_cold: max_step_ps=13.255, least_step_ps=7.1383 and 32 more\n"
    found = run.read_output(text, "dcdl", "ss_cold")
    assert found["figures"] == {"max_step_ps": "13.255", "least_step_ps": "7.1383"}
    assert found["fault"] == ""


def test_shortened_line_of_no_figures_is_a_fault():
    text = "dcdl ss_cold: ngspice stopped at step 3 and 2 more\n"
    found = run.read_output(text, "dcdl", "ss_cold")
    assert found["figures"] == {} and found["fault"] == "ngspice stopped at step 3 and 2 more"


def test_pass_with_every_printed_figure():
    assert judged("clkbuf ss_cold: delay_ps=134.33, rise_ps=79.6\n", "clkbuf", ["delay_ps", "rise_ps"]) == ("pass", [])


def test_no_line_is_an_error():
    result, reasons = judged("Not a sign-off.\n", "clkbuf")
    assert result == "error" and "no result" in reasons[0]


def test_configuration_error():
    result, reasons = judged("SIGNOFF ERROR: crossed/crossed.toml: bad\n", "clkbuf")
    assert result == "error" and reasons[0].startswith("SIGNOFF ERROR")


def test_ngspice_error_is_an_error():
    text = "clkbuf ss_cold: ngspice: Error: unknown subckt; see build/x/run.log\n"
    assert judged(text, "clkbuf")[0] == "error"


def test_measure_that_found_nothing_is_a_fail():
    text = "pd2 ss_cold: the measure clk_to_q found nothing, and other figures rest on it; see run.log\n"
    assert judged(text, "pd2")[0] == "fail"


def test_garbled_figure_is_a_fail():
    result, reasons = judged("clkbuf ss_cold: delay_ps=none, rise_ps=1.5e\n", "clkbuf", ["delay_ps", "rise_ps"])
    assert result == "fail" and reasons == ["no value for delay_ps, rise_ps"]


def test_printed_vector_is_no_figure():
    text = "dcdl_q ss_cold: seg=2.59e-10..8.23e-10, seg_min_ps=259, seg_max_ps=823\n"
    assert judged(text, "dcdl_q", ["seg_min_ps", "seg_max_ps", "delays"]) == ("pass", [])


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def test_missed_row_is_a_fail():
    text = ("offset ss_cold: residual_mv=0.7, trim_range_mv=40, floor_mv=3\n"
            "row trim_range, missed: 40 mV (at least 45) at ss_cold\n")
    result, reasons = judged(text, "offset")
    assert result == "fail" and reasons == ["row trim_range missed: 40 mV (at least 45) at ss_cold"]


def test_met_row_passes():
    text = ("offset ss_cold: residual_mv=0.7, trim_range_mv=95.8, floor_mv=3\n"
            "row trim_range, met on the schematic: 95.85 mV (at least 45) at ss_cold\n")
    assert judged(text, "offset") == ("pass", [])


@pytest.mark.parametrize("residual, result", [(9.9, "pass"), (10.1, "fail"), (20, "fail")])
def test_sampled_row_on_the_nominal_run(residual, result):
    text = f"offset ss_cold: residual_mv={residual}, trim_range_mv=95, floor_mv=3\n"
    assert judged(text, "offset")[0] == result


@pytest.mark.parametrize("floor, result", [(2.1, "pass"), (1.9, "fail")])
def test_sampled_row_with_a_minimum(floor, result):
    text = f"offset ss_cold: residual_mv=1, trim_range_mv=95, floor_mv={floor}\n"
    assert judged(text, "offset")[0] == result


def test_rows_of_other_benches_are_ignored():
    assert run.sampled_rows(CONFIG, "dcdl") == []
    assert [row["name"] for row in run.sampled_rows(CONFIG, "offset")] == ["offset_residual", "floor"]


# -----------------------------------------------------------------------------
# Own checks
# -----------------------------------------------------------------------------

def test_gate_edges_in_both_orders():
    good = "dqs_gate ss_cold: edges_read1=11, edges_seamless=19, edges_read3=11, short_pulses=0\n"
    swapped = "dqs_gate ss_cold: edges_read1=19, edges_seamless=11, edges_read3=11, short_pulses=0\n"
    assert judged(good, "dqs_gate")[0] == "pass"
    result, reasons = judged(swapped, "dqs_gate")
    assert result == "fail" and len(reasons) == 2


def test_gate_check_without_its_figure():
    result, reasons = judged("dqs_gate ss_cold: edges_read1=11\n", "dqs_gate")
    assert result == "fail" and "edges_seamless = 19 has no value" in reasons[0]


@pytest.mark.parametrize("low, high, result", [
    (300, 340, "pass"),      # 1,200 to 1,360 ps around the 1,250 ps period
    (320, 400, "fail"),      # lowest code already past one period
    (250, 300, "fail"),      # highest code short of one period
    (340, 300, "fail"),      # codes swapped
])
def test_stage2_lock_point(low, high, result):
    text = f"dcdl_q ss_cold: seg_min_ps={low}, seg_max_ps={high}\n"
    assert judged(text, "dcdl_q")[0] == result


@pytest.mark.parametrize("idle, result", [(0.01, "pass"), (0.6, "fail")])
def test_idle_strobe_reads_low(idle, result):
    assert judged(f"dqs_rx ss_cold: idle_out_v={idle}\n", "dqs_rx")[0] == result


def test_sampler_errors():
    assert judged("sampler ss_cold: errors_even=0, errors_odd=0\n", "sampler")[0] == "pass"
    assert judged("sampler ss_cold: errors_even=0, errors_odd=2\n", "sampler")[0] == "fail"


# -----------------------------------------------------------------------------
# Decks and configurations
# -----------------------------------------------------------------------------

def test_printed_names():
    deck = "t\n.control\nprint delay_ps rise_ps\n  print v(out) delay_ps supply_ua\n.endc\n"
    assert run.printed_names(deck) == ["delay_ps", "rise_ps", "supply_ua"]


def test_includes_add_up(tmp_path):
    (tmp_path / "base.toml").write_text('name = "rx"\n[[corner]]\nname = "tt"\n')
    (tmp_path / "top.toml").write_text('include = "base.toml"\n[[corner]]\nname = "ss_cold"\n')
    config = run.load_config("top.toml", tmp_path)
    assert config["name"] == "rx"
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_cold"]


def test_run_order():
    points = [(bench, corner) for bench in ["dcdl_q", "deser", "clkbuf"] for corner in ["tt_wcs", "ss_cold"]]
    assert run.run_order(points) == [("dcdl_q", "ss_cold"), ("deser", "ss_cold"), ("clkbuf", "ss_cold"),
                                     ("clkbuf", "tt_wcs"), ("deser", "tt_wcs"), ("dcdl_q", "tt_wcs")]


# The second sleep leaves the process group, as ngspice does under signoff.
def test_stop_ends_the_whole_tree():
    process = subprocess.Popen(["bash", "-c", "setsid sleep 60 & sleep 60 & wait"], start_new_session=True)
    time.sleep(0.5)
    children = run.descendants(process.pid)
    assert len(children) == 2
    run.stop(process)
    time.sleep(0.2)
    alive = [pid for pid in children if Path(f"/proc/{pid}").exists()
             and Path(f"/proc/{pid}/stat").read_text().split()[2] != "Z"]
    assert process.returncode is not None and alive == []


@pytest.mark.parametrize("edges_in, edges_out, result", [
    (10, 10, "pass"),
    (10, 9, "fail"),         # a step swallowed an edge
    (10, 11, "fail"),        # a step made a runt edge
    (9, 9, "fail"),          # the strobe lost a period before the line
])
def test_fine_steps_keep_every_edge(edges_in, edges_out, result):
    text = f"dcdl_edge ss_cold: edges_in={edges_in}, edges_out={edges_out}, edges_lost={edges_in - edges_out}\n"
    assert judged(text, "dcdl_edge")[0] == result


def test_edge_count_without_its_figure():
    result, reasons = judged("dcdl_edge ss_cold: edges_in=10, edges_out=10\n", "dcdl_edge")
    assert result == "fail" and "edges_lost = 0 has no value" in reasons[0]
