import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import model_gate as bench  # noqa: E402
from kiln_model import gate  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ideal_model(fixed_delay=0.0):
    """A stage with alpha = 1 on a DAC of 2 uA plus 1 uA a code: 4 ns at code 0."""
    return gate.GateModel(fixed_current=2e-6, unit_current=1e-6, reference_current=2e-6,
                          reference_delay=4e-9, exponent=1.0, fixed_delay=fixed_delay)


# delay against current

def test_stage_delay_doubles_when_the_current_halves():
    model = ideal_model()
    assert model.stage_delay(1e-6) == pytest.approx(2 * model.stage_delay(2e-6))
    assert model.stage_delay(1e-6) == pytest.approx(8e-9)


def test_delay_at_a_code_adds_the_fixed_part():
    model = ideal_model(fixed_delay=1e-9)
    assert model.delay(0) == pytest.approx(5e-9)
    assert model.delay(2) == pytest.approx(3e-9)
    assert model.current(63) == pytest.approx(65e-6)


def test_stage_exponent_of_an_ideal_ramp_is_one():
    assert gate.stage_exponent(1e-6, 8e-9, 2e-6, 4e-9) == pytest.approx(1.0)
    assert gate.stage_exponent(2e-6, 4e-9, 1e-6, 8e-9) == pytest.approx(1.0)
    assert gate.stage_exponent(1e-6, 8e-9, 4e-6, 4e-9) == pytest.approx(0.5)


def test_stage_exponent_refuses_a_stage_that_slows_with_current():
    with pytest.raises(gate.ModelError):
        gate.stage_exponent(1e-6, 4e-9, 2e-6, 8e-9)
    with pytest.raises(gate.ModelError):
        gate.stage_exponent(1e-6, 4e-9, 1e-6, 3e-9)


def test_dac_parameters_from_codes_0_and_1():
    fixed, unit = gate.dac_parameters(3.6e-6, 3.73e-6)
    assert fixed == pytest.approx(3.6e-6)
    assert unit == pytest.approx(0.13e-6)
    with pytest.raises(gate.ModelError):
        gate.dac_parameters(3.6e-6, 3.6e-6)


def test_codes_outside_six_bits_are_refused():
    model = ideal_model()
    for code in (-1, 64, 2.0, True):
        with pytest.raises(gate.ModelError):
            model.delay(code)


def test_lsb_at_the_top_code_is_the_last_step():
    model = ideal_model()
    assert model.lsb(63) == pytest.approx(model.delay(62) - model.delay(63))
    assert model.lsb(0) == pytest.approx(4e-9 - 8e-9 / 3)


# search

def test_search_lands_on_every_code_between_two_edges():
    model = ideal_model()
    for code in range(63):
        threshold = (model.delay(code) + model.delay(code + 1)) / 2
        assert gate.search_code(model, threshold) == code


def test_search_keeps_the_last_code_after_the_threshold_from_both_sides():
    model = ideal_model()
    edge = model.delay(20)
    assert gate.search_code(model, edge - 1e-15) == 20
    assert gate.search_code(model, edge + 1e-15) == 19


def test_search_ends_on_its_rails():
    model = ideal_model()
    assert gate.search_code(model, model.delay(63) - 1e-12) == 63
    assert gate.search_code(model, model.delay(0) + 1e-12) == 0


def test_sampler_offset_moves_the_trimmed_edge_with_its_sign():
    model = ideal_model(fixed_delay=2.0e-9)
    late = gate.trim(model, sampler_offset=40e-12, replica_lag=0.0)
    early = gate.trim(model, sampler_offset=-40e-12, replica_lag=0.0)
    assert 40e-12 <= late.error < 40e-12 + late.lsb
    assert -40e-12 <= early.error < -40e-12 + early.lsb
    assert late.code <= early.code


def test_replica_lag_moves_the_trimmed_edge_against_its_sign():
    model = ideal_model(fixed_delay=2.0e-9)
    trimmed = gate.trim(model, sampler_offset=0.0, replica_lag=30e-12)
    assert -30e-12 <= trimmed.error < -30e-12 + trimmed.lsb
    assert trimmed.error == pytest.approx(trimmed.sampler_offset - trimmed.replica_lag
                                          + trimmed.quantisation)


def test_untrimmed_error_is_taken_at_code_32():
    model = ideal_model(fixed_delay=4.0e-9)
    assert gate.untrimmed_error(model) == pytest.approx(4e-9 + 8e-9 / 34 - 5e-9)


def test_dac_step_error_in_lsb():
    assert gate.dac_step_error(5.0e-6, 5.15e-6, 0.1e-6) == pytest.approx(0.5)
    assert gate.dac_step_error(5.0e-6, 5.05e-6, 0.1e-6) == pytest.approx(-0.5)


# worst code

def test_agreement_picks_the_worst_code_in_either_order():
    model = {0: 6.1e-9, 32: 4.3e-9, 63: 3.6e-9}
    transistor = {0: 6.0e-9, 32: 4.3e-9, 63: 3.5e-9}
    reordered = {code: transistor[code] for code in (63, 32, 0)}
    for reference in (transistor, reordered):
        error, code = gate.agreement(model, reference)
        assert code == 63
        assert error == pytest.approx(100 / 35)


def test_agreement_counts_a_model_below_the_transistors():
    error, code = gate.agreement({0: 5.8e-9, 32: 4.4e-9}, {0: 6.0e-9, 32: 4.3e-9})
    assert code == 0
    assert error == pytest.approx(100 / 30)


def test_agreement_needs_the_same_codes():
    with pytest.raises(gate.ModelError):
        gate.agreement({0: 6e-9}, {0: 6e-9, 32: 4e-9})
    with pytest.raises(gate.ModelError):
        gate.agreement({}, {})


# ngspice output

COMPARED = ["i_step_low", "i_step_high", "delay_s_code0", "delay_s_code32", "delay_s_code63"]


def test_values_of_a_clean_run():
    text = (CASES / "model_gate_compare.log").read_text()
    bench.check_log(text, "compare")
    values = bench.parse_values(text, COMPARED, "compare")
    assert values["delay_s_code0"] == pytest.approx(6.3174161e-9)
    assert values["delay_s_code32"] == pytest.approx(4.2935381e-9)
    assert values["delay_s_code63"] == pytest.approx(3.5215151e-9)
    assert values["i_step_high"] - values["i_step_low"] == pytest.approx(0.13646e-6, rel=1e-3)


def test_garbled_or_missing_values_raise():
    text = (CASES / "model_gate_compare_garbled.log").read_text()
    with pytest.raises(bench.BenchError, match="delay_s_code32"):
        bench.parse_values(text, COMPARED, "compare")
    with pytest.raises(bench.BenchError, match="delay_s_code63"):
        bench.parse_values(text, ["delay_s_code63"], "compare")


def test_repeated_value_raises():
    text = (CASES / "model_gate_compare.log").read_text() + "delay_s_code0 = 6.3e-09\n"
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_values(text, COMPARED, "compare")


def test_failed_measure_raises_although_a_value_was_printed():
    text = (CASES / "model_gate_compare_failed.log").read_text()
    bench.parse_values(text, COMPARED, "compare")
    with pytest.raises(bench.BenchError, match="failed"):
        bench.check_log(text, "compare")


def test_stopped_run_raises():
    text = (CASES / "model_gate_compare_stopped.log").read_text()
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        bench.check_log(text, "compare")


def test_empty_log_raises():
    with pytest.raises(bench.BenchError):
        bench.parse_values("", COMPARED, "compare")


def test_nodesets_keep_only_node_voltages():
    lines = bench.nodesets((CASES / "model_gate_initial_solution.log").read_text()).splitlines()
    assert len(lines) == 20
    assert ".nodeset v(xiref.bias)=0.5085" in lines
    assert ".nodeset v(bit3s)=1.2" in lines
    assert not any("#" in line for line in lines)


def test_garbled_or_missing_initial_solution_raises():
    text = (CASES / "model_gate_initial_solution.log").read_text()
    with pytest.raises(bench.BenchError, match="iref"):
        bench.nodesets(text.replace("0.433581", "0.43358l"))
    with pytest.raises(bench.BenchError):
        bench.nodesets(text.replace("trig                                3.1435e-09",
                                    "trig                                3.1435e-09 V"))
    with pytest.raises(bench.BenchError, match="no initial transient solution"):
        bench.nodesets(text.replace("Initial Transient Solution", "Initial Solution"))
    with pytest.raises(bench.BenchError):
        bench.nodesets("")
