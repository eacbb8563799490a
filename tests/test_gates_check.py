import importlib.util
import pathlib

import numpy as np
import pytest

from model.frame import ENABLES

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gates_check", ROOT / "benches" / "gates_check.py")
gates_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates_check)

VDDA = 3.3
VDDD = 1.2
PERIOD = 500.0
START = 500.0
CYCLES = 24
LAG = 2.0
CLOCK_LEAD = 5.0
LAUNCH = 2.0
RUNNING = range(5, 21)

# the fixture's own frame table: a clear, two charging steps, h1 and h3
SCHEDULE = {
    5: ["d1_c1gnd", "d1_c2gnd", "d2_c1gnd", "d2_c2gnd", "s1"],
    6: ["d1_c1ref", "d2_c2ref", "s1"],
    7: ["d1_c2gnd", "d2_c1ref", "s1"],
    18: ["d1_flip", "samp", "xfer"],
    19: ["d2_flip", "samp", "xfer"],
}


def lows_to_highs(lows, end):
    """High intervals of a line that is high on [0, end] except in lows."""
    highs, start = [], 0.0
    for a, b in sorted(lows):
        highs.append((start, a))
        start = b
    highs.append((start, end))
    return highs


class Bench:
    """Ideal waveforms of one frame, as high intervals in ns."""

    def __init__(self, gaps=None, earlies=None, shifter_delays=None, running=RUNNING):
        self.gaps = gaps or {}
        self.earlies = earlies or {}
        self.shifter_delays = shifter_delays or {}
        self.running = sorted(running)
        self.high = {}
        self.levels = {}
        self.current = [(0.0, 20e-6)]
        self.build()

    def gap(self, k):
        return self.gaps.get(k, 15.0)

    def early(self, k):
        return self.earlies.get(k, 9.0)

    def phi2_after(self, k, early=False):
        """The phi2 (or phi2e) interval that starts in the low half of running cycle k."""
        later = [c for c in self.running if c > k]
        if not later:
            return (self.phi2_rise[k], self.end)
        ends = self.phi2e_fall if early else self.phi2_fall
        return (self.phi2_rise[k], ends[later[0]])

    def build(self):
        rises = [START + k * PERIOD for k in range(CYCLES + 1)]
        self.rise = rises
        self.end = START + (CYCLES + 1) * PERIOD + 100
        self.phi1, self.phi1e, self.pre = {}, {}, {}
        self.phi2_rise, self.phi2_fall, self.phi2e_fall, self.ck_fall = {}, {}, {}, {}
        for k in self.running:
            self.phi2e_fall[k] = rises[k] + 2
            self.phi2_fall[k] = self.phi2e_fall[k] + self.early(k)
            phi1_rise = self.phi2_fall[k] + self.gap(k)
            self.ck_fall[k] = rises[k] + PERIOD / 2 + 2
            phi1_fall = self.ck_fall[k] + self.early(k)
            self.phi2_rise[k] = phi1_fall + self.gap(k)
            self.phi1[k] = (phi1_rise, phi1_fall)
            self.phi1e[k] = (phi1_rise, self.ck_fall[k])
            # the preset drives fall 1 ns ahead of phi1, after their 2 ns lag
            self.pre[k] = (self.phi2_fall[k] + 0.5, phi1_rise - 3.0)

        # the phases rest in phi2 wherever the phase clock has no high half
        p1 = self.phi1
        phases = {
            "phi1": [p1[k] for k in self.running],
            "phi1e": [self.phi1e[k] for k in self.running],
            "phi2": lows_to_highs([(self.phi2_fall[k], self.phi2_rise[k]) for k in self.running], self.end),
            "phi2e": lows_to_highs([(self.phi2e_fall[k], self.phi2_rise[k]) for k in self.running], self.end),
            "pre": [self.pre[k] for k in self.running],
            "sample": lows_to_highs([(self.ck_fall[k], self.phi2_rise[k]) for k in self.running], self.end),
        }
        self.phases = phases
        for name, intervals in phases.items():
            self.set(name, intervals, VDDA)
        clock = [(r, r + PERIOD / 2) for r in rises]
        self.set("clk", self.shift(clock, -CLOCK_LEAD), VDDD)
        phase_clock = [(rises[k], rises[k] + PERIOD / 2) for k in self.running]
        self.set("clk_high", phase_clock, VDDA)
        # the shifter inputs come from inverters, so they are low while their enable is high
        self.set("clk_low", self.shift(phase_clock, -self.shifter_delays.get("clk", 3.0)), -VDDD)

        # enables launched at the controller's clk, each through its shifter's latch
        bit = {name: i for i, name in enumerate(gates_check.ENABLES)}
        for name, i in bit.items():
            phi2_class = name in gates_check.PHI2_CLASS
            cycles = sorted(k for k, names in SCHEDULE.items() if name in names)
            launch = LAUNCH - CLOCK_LEAD + (0.0 if phi2_class else PERIOD / 2 - PERIOD)
            inputs = [(rises[k] + launch, rises[k] + PERIOD + launch) for k in cycles]
            inputs = gates_check.merge(inputs)
            opening = phases["phi1" if phi2_class else "phi2"]
            delay = self.shifter_delays.get(i, 4.0)
            self.set(f"ctl_low{i}", inputs, -VDDD)
            self.set(f"e{i}", [(self.through(a, opening) + delay, self.through(b, opening) + delay)
                               for a, b in inputs], VDDA)

        drives = {name: [] for name in gates_check.DRIVES}
        for name, cycles in (("d1_c1gnd", [5]), ("d1_c2gnd", [5, 7]), ("d2_c1gnd", [5]),
                             ("d2_c2gnd", [5]), ("d1_c1ref", [6]), ("d2_c2ref", [6]),
                             ("d2_c1ref", [7]), ("d1_flip", [18]), ("d2_flip", [19]),
                             ("cs_out", [18, 19]), ("cf_rst", [18])):
            drives[name] = [p1[k] for k in cycles]
        drives["cs_cmr"] = [self.phi1e[18], self.phi1e[19]]
        drives["s1"] = [self.phi2_after(k) for k in (5, 6, 7)]
        drives["cs_cml"] = [self.phi2_after(k) for k in (18, 19)]
        drives["cs_sum"] = [self.phi2_after(k, early=True) for k in (18, 19)]
        drives["pre_out"] = [self.pre[18], self.pre[19]]
        drives["cs_pre"] = [self.pre[18], self.pre[19]]
        drives["cf_in"] = lows_to_highs([(self.phi2e_fall[k], self.phi2_rise[k]) for k in (18, 19)], self.end)
        drives["cf_out"] = lows_to_highs([(self.phi2_fall[k], self.phi2_rise[k]) for k in (18, 19)], self.end)
        for dac, flip in (("d1", 18), ("d2", 19)):
            lows = [((self.phi2_fall if k == flip else self.ck_fall)[k], self.phi2_rise[k]) for k in self.running]
            drives[f"{dac}_sstar"] = lows_to_highs(lows, self.end)
        self.drives = drives
        for name, intervals in drives.items():
            self.set_drive(name, self.shift(intervals, LAG))

    @staticmethod
    def through(t, opening):
        """When an input edge at t passes a latch that is open in the opening intervals."""
        if any(a <= t <= b for a, b in opening):
            return t
        return min([a for a, _ in opening if a > t], default=np.inf)

    @staticmethod
    def shift(intervals, delta):
        return [(a + delta, b + delta) for a, b in intervals]

    def set(self, name, intervals, level):
        self.high[name] = intervals
        self.levels[name] = level

    def set_drive(self, name, intervals, complement=None):
        self.set(name, intervals, VDDA)
        # a negative level marks a line that is low inside its intervals
        self.set(name + "b", intervals if complement is None else complement, -VDDA)

    def table(self):
        end = self.end
        points = {0.0, end}
        vertices = {}
        for name, intervals in self.high.items():
            level = abs(self.levels[name])
            inverted = self.levels[name] < 0
            low, high = (level, 0.0) if inverted else (0.0, level)
            times, values = [0.0], [high if intervals and intervals[0][0] <= 0 else low]
            for a, b in intervals:
                if a > 0:
                    times += [a - 0.5, a + 0.5]
                    values += [low, high]
                if b < end:
                    times += [b - 0.5, b + 0.5]
                    values += [high, low]
            times.append(end)
            values.append(values[-1])
            vertices[name] = (np.array(times), np.array(values))
            points.update(times)
        for t, _ in self.current:
            points.update([t - 0.01, t])
        time = np.array(sorted(p for p in points if 0 <= p <= end))
        columns = {"time": time * 1e-9}
        for name, (times, values) in vertices.items():
            columns[name] = np.interp(time, times, values)
        columns["vdda"] = np.full_like(time, VDDA)
        columns["vddd"] = np.full_like(time, VDDD)
        current = np.zeros_like(time)
        for t, value in self.current:
            current[time >= t] = value
        columns["idda"] = current
        return columns

    def write(self, path):
        columns = self.table()
        names = ["time"] + [n for n in columns if n != "time"]
        data = np.column_stack([columns[n] for n in names])
        header = " ".join(n if n in ("time", "idda") else f"v({n})" for n in names)
        np.savetxt(path, data, header=header, comments="")


def schedule(code):
    """Frame table of the fixture, whose frame starts at the first clock edge."""
    bit = {name: i for i, name in enumerate(gates_check.ENABLES)}
    words = [0] * gates_check.FRAME_CYCLES
    for cycle, names in SCHEDULE.items():
        words[cycle] = sum(1 << bit[name] for name in names)
    return words


FRAMES = [(START, 0)]


def figures(bench):
    return gates_check.analyze(bench.table(), FRAMES, schedule)


def test_correct_sequence_passes():
    result = figures(Bench())
    assert result["window_violations"] == 0
    assert result["overlap_violations"] == 0
    assert result["order_violations"] == 0
    assert result["pulse_errors"] == 0
    assert result["gap_min_ns"] == pytest.approx(15.0, abs=0.2)
    assert result["early_max_ns"] == pytest.approx(9.0, abs=0.2)
    assert result["ls_delay_max_ns"] == pytest.approx(4.0, abs=0.2)
    assert result["skew_max_ns"] == pytest.approx(0.0, abs=0.1)
    assert result["driver_ua"] == pytest.approx(20.0, rel=1e-3)
    assert result["preset_lead_min_ns"] == pytest.approx(1.0, abs=0.1)


def test_enables_follow_the_model():
    assert gates_check.ENABLES == list(ENABLES)


def test_drive_three_ns_past_its_window_is_caught():
    bench = Bench()
    a, b = bench.phi1[6]
    bench.set_drive("d1_c1ref", [(a + LAG, b + gates_check.LAG_NS + 3.0)])
    assert figures(bench)["window_violations"] == 1


def test_drive_within_tolerance_passes():
    bench = Bench()
    a, b = bench.phi1[6]
    bench.set_drive("d1_c1ref", [(a + LAG, b + gates_check.LAG_NS - 1.0)])
    assert figures(bench)["window_violations"] == 0


def test_drive_rising_three_ns_early_is_caught():
    bench = Bench()
    a, b = bench.phi1e[18]
    bench.set_drive("cs_cmr", [(a - gates_check.LEAD_NS - 3.0, b + LAG), bench.shift([bench.phi1e[19]], LAG)[0]])
    assert figures(bench)["window_violations"] == 1


@pytest.mark.parametrize("drive", ["cs_cmr", "cs_sum", "cf_in"])
def test_drive_on_the_late_phase_instead_of_the_early_one_is_caught(drive):
    # the early phases fall 9 ns ahead, past the 5 ns lag allowance
    bench = Bench()
    late = {"cs_cmr": [bench.phi1[18], bench.phi1[19]],
            "cs_sum": [bench.phi2_after(18), bench.phi2_after(19)],
            "cf_in": lows_to_highs([(bench.phi2_fall[k], bench.phi2_rise[k]) for k in (18, 19)], bench.end)}
    bench.set_drive(drive, bench.shift(late[drive], LAG))
    assert figures(bench)["window_violations"] == 2


def test_missing_pulse_is_a_pulse_error():
    bench = Bench()
    bench.set_drive("d2_c2ref", [])
    assert figures(bench)["pulse_errors"] == 1


def test_csb_preset_missing_in_h3_is_a_pulse_error():
    bench = Bench()
    bench.set_drive("cs_pre", bench.shift([bench.pre[18]], LAG))
    assert figures(bench)["pulse_errors"] == 1


def test_csb_preset_held_through_phi1_is_caught():
    bench = Bench()
    bench.set_drive("cs_pre", bench.shift([(bench.pre[18][0], bench.phi1[18][1]), bench.pre[19]], LAG))
    result = figures(bench)
    assert result["window_violations"] == 1
    assert result["pulse_errors"] == 1


def test_pulse_in_the_wrong_cycle_is_caught():
    bench = Bench()
    bench.set_drive("d1_flip", bench.shift([bench.phi1[19]], LAG))
    result = figures(bench)
    assert result["pulse_errors"] == 2
    assert result["window_violations"] == 1


def test_overlapping_charging_gates_are_caught():
    bench = Bench()
    a, b = bench.phi1[6]
    bench.set_drive("d1_c1gnd", [bench.phi1[5], (b - 5.0, b + 2.0)])
    assert figures(bench)["overlap_violations"] == 1


def test_charging_gate_opening_before_sstar_is_caught():
    bench = Bench()
    lows = [(bench.ck_fall[k], bench.phi2_rise[k]) for k in bench.running if k != 19]
    # S* of DAC2 opens only after its charging gate in cycle 6
    lows = [(bench.phi1[6][1] + 4, bench.phi2_rise[6]) if low[0] == bench.ck_fall[6] else low for low in lows]
    lows.append((bench.phi2_fall[19], bench.phi2_rise[19]))
    bench.set_drive("d2_sstar", bench.shift(lows_to_highs(lows, bench.end), LAG))
    assert figures(bench)["order_violations"] == 1


def test_sstar_sampling_in_a_flip_cycle_is_caught():
    # DAC1's S* must follow phi2 in h1, not stay closed through the gap; the phi1 sample and the
    # preset sample of cycle 18 both see it
    bench = Bench()
    lows = [(bench.ck_fall[k], bench.phi2_rise[k]) for k in bench.running]
    bench.set_drive("d1_sstar", bench.shift(lows_to_highs(lows, bench.end), LAG))
    result = figures(bench)
    assert result["window_violations"] == 1
    assert result["pulse_errors"] == 2


def test_sstar_following_phi2_without_a_flip_is_caught():
    bench = Bench()
    lows = [((bench.phi2_fall if k in (6, 19) else bench.ck_fall)[k], bench.phi2_rise[k]) for k in bench.running]
    bench.set_drive("d2_sstar", bench.shift(lows_to_highs(lows, bench.end), LAG))
    result = figures(bench)
    assert result["pulse_errors"] == 2
    assert result["window_violations"] == 0


def test_sample_line_falling_with_phi1_is_caught():
    bench = Bench()
    lows = [(bench.phi1[k][1], bench.phi2_rise[k]) for k in bench.running]
    bench.set("sample", lows_to_highs(lows, bench.end), VDDA)
    assert figures(bench)["window_violations"] == len(RUNNING)


def test_phases_running_in_a_resting_cycle_are_caught():
    # one high-half sample sees phi1 and phi1e high and phi2 and phi2e low
    bench = Bench(running=[3] + list(RUNNING))
    result = figures(bench)
    assert result["pulse_errors"] == 4
    assert result["window_violations"] == 0


def test_phases_resting_in_a_running_cycle_are_caught():
    bench = Bench(running=[k for k in RUNNING if k != 12])
    assert figures(bench)["pulse_errors"] == 4


def test_resting_without_the_frame_end_is_caught():
    # cycle 0 of the next frame must end h4 with one more phi1
    bench = Bench(running=range(5, 20))
    assert figures(bench)["pulse_errors"] == 4


@pytest.mark.parametrize("order", [(12.0, 20.0), (20.0, 12.0)])
def test_gap_extremes_in_both_orders(order):
    result = figures(Bench(gaps={6: order[0], 9: order[1]}))
    assert result["gap_min_ns"] == pytest.approx(12.0, abs=0.2)
    assert result["gap_max_ns"] == pytest.approx(20.0, abs=0.2)


@pytest.mark.parametrize("order", [(6.0, 13.0), (13.0, 6.0)])
def test_early_extremes_in_both_orders(order):
    result = figures(Bench(earlies={7: order[0], 10: order[1]}))
    assert result["early_min_ns"] == pytest.approx(6.0, abs=0.2)
    assert result["early_max_ns"] == pytest.approx(13.0, abs=0.2)


@pytest.mark.parametrize("order", [(7.0, 5.0), (5.0, 7.0)])
def test_slowest_shifter_in_both_orders(order):
    result = figures(Bench(shifter_delays={0: order[0], 1: order[1]}))
    assert result["ls_delay_max_ns"] == pytest.approx(7.0, abs=0.2)


@pytest.mark.parametrize("bit", [1, 11])
def test_shifter_delay_counts_from_the_latch_opening(bit):
    # d1_c1gnd is launched in the rest with its latch open, s1 before phi1 opens its latch
    result = figures(Bench(shifter_delays={bit: 11.0}))
    assert result["ls_delay_max_ns"] == pytest.approx(11.0, abs=0.2)


def test_phase_clock_shifter_is_measured_plainly():
    result = figures(Bench(shifter_delays={"clk": 9.0}))
    assert result["ls_delay_max_ns"] == pytest.approx(9.0, abs=0.2)


def test_input_glitch_that_the_latch_swallows_is_not_a_delay():
    bench = Bench()
    a, _ = bench.phi1[10]
    bench.set("ctl_low4", sorted(bench.high["ctl_low4"] + [(a + 20.0, a + 40.0)]), -VDDD)
    assert figures(bench)["ls_delay_max_ns"] == pytest.approx(4.0, abs=0.2)


def test_shifter_inputs_of_the_wrong_polarity_fail():
    bench = Bench()
    for name in ["clk_low"] + [f"ctl_low{i}" for i in range(len(gates_check.ENABLES))]:
        bench.levels[name] = VDDD
    assert figures(bench)["ls_delay_max_ns"] == gates_check.DELAY_LIMIT_NS


def test_shifter_passing_a_shut_latch_is_caught():
    # e4 (d1_flip) follows its input at once, before phi2 opens its latch
    bench = Bench()
    bench.set("e4", bench.shift(bench.high["ctl_low4"], 4.0), VDDA)
    assert figures(bench)["ls_delay_max_ns"] == gates_check.DELAY_LIMIT_NS


def test_current_is_the_mean_of_the_last_frame():
    bench = Bench()
    bench.current = [(0.0, 50e-6), (bench.rise[-21] - CLOCK_LEAD, 20e-6)]
    assert figures(bench)["driver_ua"] == pytest.approx(20.0, rel=1e-3)


def test_skewed_complement_is_measured():
    bench = Bench()
    intervals = bench.shift([bench.phi1[6]], LAG)
    bench.set_drive("d1_c1ref", intervals, complement=bench.shift(intervals, 4.0))
    assert figures(bench)["skew_max_ns"] == pytest.approx(4.0, abs=0.1)


def test_dead_controller_fails():
    bench = Bench()
    for i in range(len(gates_check.ENABLES)):
        bench.set(f"e{i}", [], VDDA)
        bench.set(f"ctl_low{i}", [], -VDDD)
    for name in gates_check.DRIVES:
        bench.set_drive(name, [])
    bench.set_drive("cf_in", [(0.0, bench.end)])
    bench.set_drive("cf_out", [(0.0, bench.end)])
    for dac in ("d1", "d2"):
        bench.set_drive(f"{dac}_sstar", bench.shift(bench.phases["sample"], LAG))
    assert figures(bench)["pulse_errors"] > 10


def test_model_frame_table_is_used():
    words = gates_check.frame_table(2048)
    assert len(words) == gates_check.FRAME_CYCLES
    clear = sum(1 << i for i in (1, 3, 6, 8))
    assert words[5] & 0x7FF == clear
    assert words[18] & 0x7FF == 1 << 4 | 1 << 10
    assert words[19] & 0x7FF == 1 << 9 | 1 << 10
    assert words[18] >> 11 == words[19] >> 11 == 0b10


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    Bench().write(path)
    assert gates_check.main(["gates_check.py", str(path), f"{START}:0"], schedule) == 0
    out = capsys.readouterr().out
    assert "window_violations = 0" in out
    assert "driver_ua = 20" in out


def test_missing_file_fails(tmp_path, capsys):
    assert gates_check.main(["gates_check.py", str(tmp_path / "none.txt"), "1500:2047"]) == 1
    assert " = " not in capsys.readouterr().out


def test_garbled_frame_argument_fails(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    Bench().write(path)
    assert gates_check.main(["gates_check.py", str(path), "1500-2047"]) == 1
    assert " = " not in capsys.readouterr().out


def test_frame_past_the_run_fails():
    with pytest.raises(gates_check.WaveformError):
        gates_check.analyze(Bench().table(), [(START + 10 * PERIOD, 0)], schedule)


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    Bench().write(path)
    text = path.read_text().splitlines()
    text[50] = text[50].replace(text[50].split()[3], "x1.2")
    path.write_text("\n".join(text) + "\n")
    assert gates_check.main(["gates_check.py", str(path), f"{START}:0"], schedule) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_vector_fails(tmp_path):
    columns = Bench().table()
    del columns["d2_sstar"]
    with pytest.raises(gates_check.WaveformError):
        gates_check.analyze(columns, FRAMES, schedule)


@pytest.mark.parametrize("name", ["sample", "clk", "clk_high", "e12", "ctl_low12"])
def test_missing_clock_or_shifter_vector_fails(name):
    columns = Bench().table()
    del columns[name]
    with pytest.raises(gates_check.WaveformError):
        gates_check.analyze(columns, FRAMES, schedule)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    Bench().write(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200]) + "\n")
    assert gates_check.main(["gates_check.py", str(path), f"{START}:0"], schedule) == 1


def test_missing_complement_of_a_transmission_gate_fails():
    columns = Bench().table()
    del columns["d1_c1refb"]
    with pytest.raises(gates_check.WaveformError):
        gates_check.analyze(columns, FRAMES, schedule)


def test_nmos_only_gate_needs_no_complement():
    columns = Bench().table()
    for drive in gates_check.DRIVES:
        if drive not in gates_check.COMPLEMENTED:
            del columns[drive + "b"]
    assert gates_check.analyze(columns, FRAMES, schedule)["window_violations"] == 0


def preset_ends(bench, ends, complement_ends=None):
    """pre_out of cycles 18 and 19 ending at the given times before phi1, its complement likewise."""
    complement_ends = complement_ends or ends
    highs = [(bench.pre[k][0] + LAG, bench.phi1[k][0] - end) for k, end in zip((18, 19), ends)]
    lows = [(bench.pre[k][0] + LAG, bench.phi1[k][0] - end) for k, end in zip((18, 19), complement_ends)]
    bench.set_drive("pre_out", highs, lows)


def test_preset_still_on_at_phi1_is_caught():
    bench = Bench()
    preset_ends(bench, (-2.0, 1.0))
    assert figures(bench)["order_violations"] == 1


def test_preset_complement_late_is_caught():
    bench = Bench()
    preset_ends(bench, (1.0, 1.0), (1.0, -1.5))
    assert figures(bench)["order_violations"] == 1


@pytest.mark.parametrize("ends", [(0.6, 1.8), (1.8, 0.6)])
def test_shortest_preset_lead_is_reported(ends):
    bench = Bench()
    preset_ends(bench, ends)
    result = figures(bench)
    assert result["order_violations"] == 0
    assert result["preset_lead_min_ns"] == pytest.approx(0.6, abs=0.1)


def test_run_without_a_preset_fails():
    bench = Bench()
    bench.set_drive("pre_out", [])
    result = figures(bench)
    assert result["order_violations"] == 1
    assert "preset_lead_min_ns" not in result
