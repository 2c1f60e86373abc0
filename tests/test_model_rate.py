import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import model_rate as bench  # noqa: E402
from kiln_model import dark, dead_time, droop, rate  # noqa: E402

CASES = ROOT / "tests/cases"


# rate from P0

def test_rate_from_p0_inverts_poisson():
    assert rate.rate_from_p0(math.exp(-0.7)) == pytest.approx(0.7, rel=1e-12)
    assert rate.rate_from_p0(1.0) == 0.0


@pytest.mark.parametrize("p0", [0.0, -0.1, 1.2])
def test_rate_from_p0_refuses_a_non_probability(p0):
    with pytest.raises(ValueError):
        rate.rate_from_p0(p0)


def test_recovered_rate_takes_the_dark_mean_out():
    column = rate.Column(armed_time=10e-9, dead_time=5e-9, dark_rate=5e5)
    assert column.dark_per_frame == pytest.approx(0.1)
    samples = 10**6
    zeros = round(samples * math.exp(-(0.5 + 0.1)))
    estimate, sigma = rate.recovered_rate(zeros, samples, column)
    assert estimate == pytest.approx(0.5, abs=2e-6)
    assert sigma == pytest.approx(math.sqrt((1 - math.exp(-0.6)) / (samples * math.exp(-0.6))), rel=1e-4)


def test_recovered_rate_refuses_a_frame_count_it_cannot_use():
    column = rate.Column(armed_time=10e-9, dead_time=5e-9, dark_rate=0)
    with pytest.raises(ValueError):
        rate.recovered_rate(0, 1000, column)
    with pytest.raises(ValueError):
        rate.recovered_rate(1001, 1000, column)


def test_read_flips_are_undone():
    p0 = 0.4
    hit_flip, empty_flip = 0.05, 0.02
    read = p0 * (1 - empty_flip) + (1 - p0) * hit_flip
    assert rate.p0_before_read(read, hit_flip, empty_flip) == pytest.approx(p0, rel=1e-12)


def test_worst_error_is_found_in_either_order():
    applied = [0.01, 0.02, 2.0]
    estimates = [0.0103, 0.0201, 2.01]
    assert rate.worst_error(estimates, applied) == (pytest.approx(3.0), 0.01)
    assert rate.worst_error(estimates[::-1], applied[::-1]) == (pytest.approx(3.0), 0.01)
    assert rate.worst_error([0.0101, 0.0206], [0.01, 0.02]) == (pytest.approx(3.0), 0.02)
    assert rate.worst_error([0.0206, 0.0101], [0.02, 0.01]) == (pytest.approx(3.0), 0.02)


def test_worst_error_needs_an_estimate_for_every_rate():
    with pytest.raises(ValueError):
        rate.worst_error([0.01], [0.01, 0.02])
    with pytest.raises(ValueError):
        rate.worst_error([], [])


# dark counts

def test_dark_probability_of_a_known_rate():
    # 1e5 cps over 20 windows of 10 ns is a mean of 0.02
    assert dark.dark_mean(1e5, 10e-9, 20) == pytest.approx(0.02)
    assert dark.dark_probability(1e5, 10e-9, 20) == pytest.approx(1 - math.exp(-0.02), rel=1e-12)
    assert dark.dark_probability(1e5, 10e-9) == pytest.approx(1e-3 - 5e-7, rel=1e-6)
    assert dark.corrected_rate(0.52, 0.02) == pytest.approx(0.5)


def test_dark_rate_follows_the_intrinsic_density_when_hot_only():
    assert dark.thermal_ratio(25.0) == pytest.approx(1.0)
    # about a doubling over the first 9 C above room temperature
    assert dark.thermal_ratio(34.0) == pytest.approx(2.0, rel=0.03)
    assert dark.dark_count_rate(105.0) == pytest.approx(751 * 143.69, rel=1e-3)
    assert dark.dark_count_rate(-40.0) == pytest.approx(751.0)


def test_dark_inputs_must_not_be_negative():
    with pytest.raises(ValueError):
        dark.dark_mean(-1.0, 10e-9)


# dead time

def test_a_window_shorter_than_the_dead_time_counts_one_at_most():
    rate_hz, window = 1e8, 3e-9
    assert dead_time.counted_in_window(rate_hz, window, 5e-9) == pytest.approx(1 - math.exp(-0.3), rel=1e-12)


@pytest.mark.parametrize("n_tau", [0.2, 1.0])
def test_a_long_window_loses_the_non_paralysable_share(n_tau):
    tau = 5e-9
    rate_hz = n_tau / tau
    loss = dead_time.loss_fraction(rate_hz, 2000 * tau, tau)
    assert loss == pytest.approx(n_tau / (1 + n_tau), rel=0.01)
    assert dead_time.steady_loss_fraction(rate_hz, tau) == pytest.approx(n_tau / (1 + n_tau))


def test_dead_time_loss_grows_with_rate():
    window, tau = 11e-9, 5e-9
    losses = [dead_time.loss_fraction(r, window, tau) for r in (1e6, 1e7, 1e8)]
    assert losses == sorted(losses)
    assert dead_time.loss_fraction(0.0, window, tau) == 0.0


def test_dead_time_reaching_the_next_window():
    assert not dead_time.reaches_next_window(7e-9, 11e-9, 50e-9)
    assert dead_time.reaches_next_window(40e-9, 11e-9, 50e-9)


def test_monte_carlo_loses_what_the_dead_time_formula_says():
    column = rate.Column(armed_time=10e-9, dead_time=4e-9, dark_rate=0)
    run = rate.simulate(column, 10.0, 200_000, seed_key=99)
    arrival = 10.0 / (column.windows * column.armed_time)
    expected = dead_time.loss_fraction(arrival, column.armed_time, column.dead_time)
    assert expected > 0.1
    assert 1 - run.photon_avalanches / run.photons == pytest.approx(expected, abs=0.003)


def test_monte_carlo_recovers_a_rate_with_dark_counts_and_flips():
    column = rate.Column(armed_time=10e-9, dead_time=5e-9, dark_rate=2e6, hit_flip=0.03, empty_flip=0.01)
    run = rate.simulate(column, 0.3, 400_000, seed_key=7)
    assert run.flips > 0
    estimate, sigma = rate.recovered_rate(run.zeros, run.pixel_frames, column)
    assert abs(estimate - 0.3) < 5 * sigma * 1.2


def test_monte_carlo_repeats_with_its_seed():
    column = rate.Column(armed_time=10e-9, dead_time=5e-9, dark_rate=1e5)
    assert rate.simulate(column, 0.5, 50_000, 3) == rate.simulate(column, 0.5, 50_000, 3)


# storage droop

def test_droop_from_a_known_current():
    # 1 nA into 72 fF for 1 us is 13.9 mV
    assert droop.node_voltage(0.1, 1e-9, 1e-6, 72e-15) == pytest.approx(0.1 + 1 / 72, rel=1e-12)
    assert droop.node_voltage(1.2, -1e-9, 1e-6, 72e-15) == pytest.approx(1.2 - 0.013889, rel=1e-4)
    assert droop.current_from_levels(1.2, 1.19, 1e-6, 72e-15) == pytest.approx(-0.72e-9)


def test_droop_refuses_a_bad_node():
    with pytest.raises(ValueError):
        droop.node_voltage(0.0, 1e-12, 1e-6, 0.0)
    with pytest.raises(ValueError):
        droop.current_from_levels(0.0, 0.1, 0.0)


def test_charge_share_of_a_read():
    assert droop.shared_bitline(0.0, 1.2, 0.6) == pytest.approx(0.48)
    assert droop.share_from_read(0.0, 0.48, 1.2) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        droop.share_from_read(0.0, 1.3, 1.2)
    with pytest.raises(ValueError):
        droop.share_from_read(1.19, 1.0, 1.2)


def test_margins_of_a_held_bit():
    memory = droop.Memory(vdd=1.2, share=0.6, hit_start=0.0, hit_current=7.2e-9,
                          empty_start=1.2, empty_current=-7.2e-9, capacitance=72e-15)
    # both nodes move 100 mV in 1 us, and the share passes 60 mV of it to the bitline
    assert memory.hit_margin(1e-6) == pytest.approx(0.84 - 0.48 - 0.06)
    assert memory.empty_margin(1e-6) == pytest.approx(1.2 - 0.06 - 0.84)
    assert memory.hit_error_log10(0.0) < memory.hit_error_log10(1e-6) < -100


def test_gaussian_tail_far_out():
    assert droop.log10_tail(0.0) == pytest.approx(math.log10(0.5))
    assert droop.log10_tail(3.0) == pytest.approx(math.log10(1.3498980e-3), abs=1e-6)
    assert droop.log10_tail(30.0) == pytest.approx(-197.309209, abs=1e-5)
    assert droop.log10_tail(40.0) == pytest.approx(-349.437006, abs=1e-5)
    assert droop.log10_tail(-3.0) == pytest.approx(math.log10(1 - 1.3498980e-3), abs=1e-6)


# bench: the decks' outputs

def test_parse_measures_of_the_strip_deck():
    text = (CASES / "model_rate_strip.log").read_text()
    bench.check_log(text, "strip")
    values = bench.parse_measures(text, bench.STRIP_MEASURES, "strip")
    assert values["dead_time_ns"] == pytest.approx(4.33243)
    assert values["hit_start_v"] == pytest.approx(-6.290412e-3)
    assert values["bl_hit_v"] == pytest.approx(0.3661497)


def test_parse_measures_of_the_gate_deck():
    text = (CASES / "model_rate_gate.log").read_text()
    values = bench.parse_measures(text, bench.GATE_MEASURES, "gate")
    assert values["armed_time_ns"] == pytest.approx(10.8675)


def test_a_cut_log_is_refused():
    text = (CASES / "model_rate_strip_cut.log").read_text()
    with pytest.raises(bench.BenchError, match="mem_hit_read_v"):
        bench.parse_measures(text, bench.STRIP_MEASURES, "strip")


def test_a_stopped_run_is_refused():
    text = (CASES / "model_rate_strip_stopped.log").read_text()
    with pytest.raises(bench.BenchError, match="strip"):
        bench.check_log(text, "strip")
    with pytest.raises(bench.BenchError):
        bench.check_log("  .meas tran t_rise when v(cath0)=2.97 rise=1 failed!\n", "strip")


@pytest.mark.parametrize("line", ["dead_time_ns = nan", "dead_time_ns = failed", "dead_time_ns = 4.3e+00x"])
def test_a_garbled_value_is_refused(line):
    with pytest.raises(bench.BenchError):
        bench.parse_measures(line + "\n", ["dead_time_ns"], "strip")


def test_an_empty_log_is_refused():
    with pytest.raises(bench.BenchError):
        bench.parse_measures("", bench.GATE_MEASURES, "gate")


def test_memory_from_the_strip_deck():
    values = bench.parse_measures((CASES / "model_rate_strip.log").read_text(), bench.STRIP_MEASURES, "strip")
    memory = bench.memory_from_strip(values, 1.2)
    assert memory.share == pytest.approx((1.2 - 0.3661497) / (1.2 + 6.088897e-3), rel=1e-6)
    # the hit rose 0.20 mV and the empty node fell 2.1 mV in 500 ns
    assert memory.hit_current == pytest.approx(72e-15 * 0.201140e-3 / 500e-9, rel=1e-4)
    assert memory.empty_current == pytest.approx(-72e-15 * 2.107e-3 / 500e-9, rel=1e-3)
    assert bench.strip_read_errors(values, 1.2) == 0
    assert bench.strip_read_errors({"hit_row0_v": 0.1, "hit_row1_v": 1.1}, 1.2) == 2


def test_probes_follow_the_extracted_strip():
    deck = "v(xstrip.xpix0.mem) v(xstrip.xpix1.mem) v(bl)"
    flat = (CASES / "model_rate_netlist_extracted.spice").read_text()
    assert bench.strip_probes(deck, flat) == "v(xstrip.xpix0_mem) v(xstrip.xpix1_mem) v(bl)"
    schematic = (CASES / "model_rate_netlist_schematic.spice").read_text()
    assert bench.strip_probes(deck, schematic) == deck


def test_probes_refuse_a_net_the_strip_lacks():
    flat = (CASES / "model_rate_netlist_extracted.spice").read_text()
    with pytest.raises(bench.BenchError, match="xpix2_mem"):
        bench.strip_probes("v(xstrip.xpix2.mem)", flat)
    with pytest.raises(bench.BenchError):
        bench.strip_probes("v(xstrip.xpix0.mem)", "* no strip here\n")


def test_compose_puts_the_includes_behind_the_title():
    text = bench.compose("* title\nr1 a 0 1k\n.end\n", "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert lines[-1] == ".end"
    with pytest.raises(bench.BenchError):
        bench.compose("r1 a 0 1k\n", "/h.spice", "/n.spice")


def test_environment_must_come_from_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.command_bench.environment("SIGNOFF_VDD", "SIGNOFF_TEMP")
