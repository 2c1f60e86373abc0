import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import power_bench as bench  # noqa: E402
import waveform  # noqa: E402


def points(pwl):
    assert pwl.startswith("pwl(") and pwl.endswith(")")
    words = pwl[4:-1].split()
    values = []
    for t, v in zip(words[0::2], words[1::2]):
        values.append((float(t.rstrip("n")) if t.endswith("n") else float(t), float(v)))
    return values


def test_pulse_pwl_centres_its_edges():
    assert points(bench.pulse_pwl([(10, 20)], 1.2)) == [
        (0, 0), (9.95, 0), (10.05, 1.2), (19.95, 1.2), (20.05, 0)]


def test_pulse_pwl_refuses_overlapping_pulses():
    with pytest.raises(bench.BenchError):
        bench.pulse_pwl([(10, 20), (15, 30)], 1.2)
    with pytest.raises(bench.BenchError):
        bench.pulse_pwl([(10, 10.05)], 1.2)


def test_inverted_pwl_rests_high():
    assert points(bench.inverted_pwl([(2, 15)], 1.2)) == [
        (0, 1.2), (1.95, 1.2), (2.05, 0), (14.95, 0), (15.05, 1.2)]


def square(high_from, high_to, start_high=False):
    time = [i * 1e-9 for i in range(101)]
    values = []
    for t in time:
        inside = high_from <= t < high_to
        values.append(1.2 if inside != start_high else 0.0)
    return time, values


def test_replay_puts_edges_on_the_crossings():
    time, values = square(20e-9, 50e-9)
    replayed = points(bench.replay_pwl(time, values, 0.6, 1.2))
    # the crossings of 0.6 V fall half way between the samples at 19 and 20 ns, and 49 and 50 ns
    expected = [(0, 0), (19.45, 0), (19.55, 1.2), (49.45, 1.2), (49.55, 0)]
    assert [t for t, _ in replayed] == pytest.approx([t for t, _ in expected])
    assert [v for _, v in replayed] == [v for _, v in expected]


def test_replay_keeps_the_polarity_of_a_line_that_starts_high():
    time, values = square(20e-9, 50e-9, start_high=True)
    replayed = points(bench.replay_pwl(time, values, 0.6, 1.2))
    assert [v for _, v in replayed] == [1.2, 1.2, 0, 0, 1.2]
    assert [t for t, _ in replayed] == pytest.approx([0, 19.45, 19.55, 49.45, 49.55])


def test_replay_drops_a_glitch():
    time = [0, 10e-9, 10.02e-9, 10.04e-9, 30e-9]
    values = [0, 0, 1.2, 0, 0]
    assert points(bench.replay_pwl(time, values, 0.6, 1.2)) == [(0, 0)]


def test_replay_refuses_a_short_waveform():
    with pytest.raises(bench.BenchError):
        bench.replay_pwl([0], [0], 0.6, 1.2)


def test_measures_are_read_by_name():
    log = "i_vdd               =  -1.250000e-04 from=  6.5e-07 to= 1.65e-06\ni_vddh = -3e-06\n"
    assert bench.parse_measures(log, ["i_vddh", "i_vdd"]) == {"i_vdd": -1.25e-4, "i_vddh": -3e-6}


@pytest.mark.parametrize("log", ["i_vdd = -1e-4\n", "i_vdd = -1e-4\ni_vddh = failed\n",
                                 "i_vdd = -1e-4\ni_vddh = nan\n", ""])
def test_missing_or_failed_measures_fail(log):
    with pytest.raises(bench.BenchError):
        bench.parse_measures(log, ["i_vdd", "i_vddh"])


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 8.2e-08",
    "Error: measure  t_x  when(WHEN) : out of interval",
    "run simulation(s) aborted",
    "Icarus Shim VPI: time reversal",
])
def test_a_failed_run_is_caught(line):
    with pytest.raises(bench.BenchError):
        bench.check_log("Circuit: deck\n" + line + "\ni_vdd = -1e-4\n", "deck")


def test_a_clean_log_passes():
    bench.check_log("Circuit: deck\nNote: Starting dynamic gmin stepping\ni_vdd = -1e-4\n", "deck")


def test_supply_power_counts_delivered_power_as_positive():
    assert bench.supply_power_uw({"vdd": -100e-6}, {"vdd": 1.2}) == pytest.approx(120.0)
    assert bench.supply_power_uw({"vdd": -100e-6, "vddh": -10e-6},
                                 {"vdd": 1.2, "vddh": 3.3}) == pytest.approx(153.0)
    assert bench.supply_power_uw({"vddh": -10e-6, "vdd": -100e-6},
                                 {"vdd": 1.2, "vddh": 3.3}) == pytest.approx(153.0)
    with pytest.raises(bench.BenchError):
        bench.supply_power_uw({"vdd": -1e-6}, {"vddh": 3.3})


def test_only_the_levels_missing_from_the_netlist_are_copied(tmp_path):
    strip = tmp_path / "strip.sp"
    strip.write_text(".include kiln_pixel.sp\n.subckt kiln_strip a b\nx1 a b kiln_pixel\n.ends kiln_strip\n")
    column = tmp_path / "column.sp"
    column.write_text(".include strip.sp\n.subckt kiln_column a\nx1 a 0 kiln_strip\n.ends kiln_column\n")
    netlist = ".subckt kiln_pixel a b\n.ends\n.subckt kiln_strip a b\n.ends\n"
    copied = bench.subckts_missing_from(netlist, [strip, column])
    assert ".subckt kiln_column a" in copied and "kiln_strip a b\nx1" not in copied
    assert ".include" not in copied
    copied = bench.subckts_missing_from(".subckt kiln_pixel a b\n.ends\n", [strip, column])
    assert copied.index(".subckt kiln_strip") < copied.index(".subckt kiln_column")


def test_strobes_are_counted_inside_the_window_only(tmp_path):
    table = tmp_path / "out.txt"
    rows = ["time dvalid"]
    for step in range(0, 1800):
        t = step * 1e-9
        high = (t % 20e-9) >= 10e-9 and (400e-9 <= t < 760e-9)
        rows.append(f"{t:.6e} {1.2 if high else 0.0}")
    table.write_text("\n".join(rows) + "\n")
    # the pulses cross 0.6 V at 409.5, 429.5, ... 749.5 ns, and five of them after 650 ns
    assert bench.read_strobes(table, 1.2, 650e-9, 1650e-9) == 5
    assert bench.read_strobes(table, 1.2, 0, 500e-9) == 5


def test_windows_are_counted_by_the_rising_edges_of_win(tmp_path):
    table = tmp_path / "out.txt"
    rows = ["time win"]
    for step in range(0, 1800):
        t = step * 1e-9
        # a window of 11 ns every 50 ns from 600 ns to 1400 ns
        high = (t % 50e-9) < 11e-9 and (600e-9 <= t < 1401e-9)
        rows.append(f"{t:.6e} {1.2 if high else 0.0}")
    table.write_text("\n".join(rows) + "\n")
    # rises cross 0.6 V half a step after 600, 650, ... 1400 ns
    assert bench.count_windows(table, 1.2, 650e-9, 1650e-9) == 15
    assert bench.count_windows(table, 1.2, 650e-9, 1350e-9) == 14
    assert bench.count_windows(table, 1.2, 0, 620e-9) == 1


def test_windows_need_a_win_column(tmp_path):
    table = tmp_path / "out.txt"
    table.write_text("time dvalid\n0 0\n1e-9 1.2\n")
    with pytest.raises(waveform.WaveformError):
        bench.count_windows(table, 1.2, 0, 1e-9)


def test_without_signoff_the_bench_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDH"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


def test_logic_time_skips_the_cut_stretch():
    assert bench.logic_time(640e-9) == pytest.approx(0)
    assert bench.logic_time(750e-9) == pytest.approx(110e-9)
    assert bench.logic_time(1350e-9) == pytest.approx(110e-9)
    assert bench.logic_time(1650e-9) == pytest.approx(410e-9)
    for moment in (600e-9, 1000e-9):
        with pytest.raises(bench.BenchError):
            bench.logic_time(moment)


def test_the_cut_is_whole_trigger_and_clock_periods():
    assert (bench.CUT_TO - bench.CUT_FROM) / 50e-9 == pytest.approx(round((bench.CUT_TO - bench.CUT_FROM) / 50e-9))
    assert (bench.CUT_FROM - bench.IDLE_FROM) / 50e-9 == pytest.approx(2)
    assert bench.IDLE_REPEATS * (bench.CUT_FROM - bench.IDLE_FROM) == pytest.approx(bench.CUT_TO - bench.CUT_FROM)


def test_cut_waveform_keeps_both_stretches_in_order():
    time = [t * 1e-9 for t in range(0, 1700, 50)]
    values = list(range(len(time)))
    kept_time, kept_values = bench.cut_waveform(time, values)
    assert kept_time == pytest.approx([t * 1e-9 for t in (10, 60, 110, 160, 210, 260, 310, 360, 410)])
    assert kept_values == [13, 14, 27, 28, 29, 30, 31, 32, 33]


def test_composed_charge_counts_the_idle_stretch_seven_times():
    assert bench.composed_charge(1.0, 10.0) == pytest.approx(17.0)
    assert bench.composed_charge(10.0, 1.0) == pytest.approx(71.0)


NETLIST = """* kiln_logic_ao
.subckt kiln_logic_ao clk vdd vss
x_10_ step3 step_clk step2 _05_ vdd vss sg13g2_dfrbpq_1
x_11_ step2 step_clk step1 _05_ vdd vss sg13g2_dfrbpq_1
x_12_ _01_ step3 vdd vss sg13g2_inv_1
xgate step_clk clk _00_ vdd vss sg13g2_lgcp_1
.ends kiln_logic_ao
"""


def test_flop_states_set_both_slave_nodes():
    lines = bench.flop_states(NETLIST, "xao", {"step3": 1}, 1.2).splitlines()
    assert lines == [".ic v(xao.x_10_.net5)=1.2 v(xao.x_10_.net2)=0",
                     ".ic v(xao.x_11_.net5)=0 v(xao.x_11_.net2)=1.2"]


def test_flop_states_refuse_unknown_flops_and_missing_nets():
    with pytest.raises(bench.BenchError):
        bench.flop_states(NETLIST.replace("x_11_ step2 step_clk step1 _05_ vdd vss sg13g2_dfrbpq_1",
                                          "x_11_ step2 step_clk step1 _05_ vdd vss sg13g2_dlhq_1"),
                          "xao", {}, 1.2)
    with pytest.raises(bench.BenchError):
        bench.flop_states(NETLIST, "xao", {"step9": 1}, 1.2)
    with pytest.raises(bench.BenchError):
        bench.flop_states("* empty\n", "xao", {}, 1.2)
