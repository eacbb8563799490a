import importlib.util
import pathlib

import numpy as np
import pytest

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


class Bench:
    """Ideal waveforms of a short sequence, as high intervals in ns."""

    def __init__(self, gaps=None, earlies=None, shifter_delays=None):
        self.gaps = gaps or {}
        self.earlies = earlies or {}
        self.shifter_delays = shifter_delays or {}
        self.high = {}
        self.levels = {}
        self.current = [(0.0, 20e-6)]
        self.build()

    def gap(self, k):
        return self.gaps.get(k, 15.0)

    def early(self, k):
        return self.earlies.get(k, 9.0)

    def build(self):
        rises = [START + k * PERIOD for k in range(CYCLES + 1)]
        self.rise = rises
        phases = {name: [] for name in ("phi1", "phi1e", "phi2", "phi2e", "pre")}
        phases["phi2"].append((0.0, START + 2 + self.early(0)))
        phases["phi2e"].append((0.0, START + 2))
        for k in range(CYCLES):
            phi2_fall = rises[k] + 2 + self.early(k)
            phi1_rise = phi2_fall + self.gap(k)
            phi1e_fall = rises[k] + PERIOD / 2 + 2
            phi1_fall = phi1e_fall + self.early(k)
            phi2_rise = phi1_fall + self.gap(k)
            phi2e_fall = rises[k + 1] + 2
            phases["phi1"].append((phi1_rise, phi1_fall))
            phases["phi1e"].append((phi1_rise, phi1e_fall))
            phases["phi2"].append((phi2_rise, phi2e_fall + self.early(k + 1)))
            phases["phi2e"].append((phi2_rise, phi2e_fall))
            phases["pre"].append((phi2_fall + 0.5, phi1_rise - 0.5))
        self.phases = phases
        for name, intervals in phases.items():
            self.set(name, intervals, VDDA)
        self.set("clk_high", [(r, r + PERIOD / 2) for r in rises], VDDA)
        self.set("clk_low", self.shift([(r, r + PERIOD / 2) for r in rises],
                                       -self.shifter_delays.get("clk", 3.0)), VDDD)

        # enables: cycle 3 clears both pairs, cycle 4 charges, cycle 5 flips DAC1 with the summer
        phi1_class = {"d1_c1gnd": [3], "d1_c2gnd": [3], "d2_c1gnd": [3], "d2_c2gnd": [3],
                      "d1_c1ref": [4], "d2_c2ref": [4],
                      "d1_flip": [5], "samp": [5], "cfrst": [5], "pre": [5], "cut": [5]}
        phi2_class = {"s1": [3, 4], "xfer": [5]}
        for i, name in enumerate(gates_check.ENABLES):
            intervals = []
            for k in phi1_class.get(name, []):
                intervals.append((rises[k - 1] + PERIOD / 2 + 5, rises[k] + PERIOD / 2 + 5))
            for k in phi2_class.get(name, []):
                intervals.append((rises[k] + 5, rises[k + 1] + 5))
            self.set(f"e{i}", intervals, VDDA)
            delay = self.shifter_delays.get(i, 4.0)
            self.set(f"ctl_low{i}", self.shift(intervals, -delay), VDDD)

        p = phases
        drives = {name: [] for name in gates_check.DRIVES}
        for name in ("d1_c1gnd", "d1_c2gnd", "d2_c1gnd", "d2_c2gnd"):
            drives[name] = [p["phi1"][3]]
        drives["d1_c1ref"] = [p["phi1"][4]]
        drives["d2_c2ref"] = [p["phi1"][4]]
        drives["d1_flip"] = [p["phi1"][5]]
        drives["s1"] = [p["phi2"][4], p["phi2"][5]]
        drives["cs_out"] = [p["phi1"][5]]
        drives["cs_cmr"] = [p["phi1e"][5]]
        drives["cs_cml"] = [p["phi2"][6]]
        drives["cs_sum"] = [p["phi2e"][6]]
        drives["cf_rst"] = [p["phi1"][5]]
        drives["pre_out"] = [p["pre"][5]]
        for dac in ("d1", "d2"):
            sstar = list(p["phi2"])
            sstar += [w for k, w in enumerate(p["phi1e"]) if not (dac == "d1" and k == 5)]
            drives[f"{dac}_sstar"] = gates_check.merge(sstar)
        end = START + (CYCLES + 1) * PERIOD
        drives["cf_in"] = [(0.0, p["phi2e"][5][1]), (p["phi2e"][6][0], end)]
        drives["cf_out"] = [(0.0, p["phi2"][5][1]), (p["phi2"][6][0], end)]
        self.drives = drives
        for name, intervals in drives.items():
            self.set_drive(name, self.shift(intervals, LAG))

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
        end = START + (CYCLES + 1) * PERIOD + 100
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
    """Frame table of the fixture, which starts at the first clock edge."""
    bit = {name: i for i, name in enumerate(gates_check.ENABLES)}
    cycles = {3: ["d1_c1gnd", "d1_c2gnd", "d2_c1gnd", "d2_c2gnd", "s1"],
              4: ["d1_c1ref", "d2_c2ref", "s1"],
              5: ["d1_flip", "samp", "cfrst", "pre", "cut", "xfer"]}
    words = [0] * gates_check.FRAME_CYCLES
    for cycle, names in cycles.items():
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
    assert result["skew_max_ns"] == pytest.approx(0.0, abs=0.1)
    assert result["driver_ua"] == pytest.approx(20.0, rel=1e-3)


def test_drive_three_ns_past_its_window_is_caught():
    bench = Bench()
    a, b = bench.phases["phi1"][4]
    bench.set_drive("d1_c1ref", [(a + LAG, b + gates_check.LAG_NS + 3.0)])
    assert figures(bench)["window_violations"] == 1


def test_drive_within_tolerance_passes():
    bench = Bench()
    a, b = bench.phases["phi1"][4]
    bench.set_drive("d1_c1ref", [(a + LAG, b + gates_check.LAG_NS - 1.0)])
    assert figures(bench)["window_violations"] == 0


def test_drive_rising_three_ns_early_is_caught():
    bench = Bench()
    a, b = bench.phases["phi1e"][5]
    bench.set_drive("cs_cmr", [(a - gates_check.LEAD_NS - 3.0, b + LAG)])
    assert figures(bench)["window_violations"] == 1


def test_missing_pulse_is_a_pulse_error():
    bench = Bench()
    bench.set_drive("d2_c2ref", [])
    assert figures(bench)["pulse_errors"] == 1


def test_pulse_in_the_wrong_cycle_is_caught():
    bench = Bench()
    bench.set_drive("d1_flip", bench.shift([bench.phases["phi1"][6]], LAG))
    result = figures(bench)
    assert result["pulse_errors"] == 2
    assert result["window_violations"] == 1


def test_overlapping_charging_gates_are_caught():
    bench = Bench()
    a, b = bench.phases["phi1"][4]
    bench.set_drive("d1_c1gnd", [bench.phases["phi1"][3], (b - 5.0, b + 2.0)])
    assert figures(bench)["overlap_violations"] == 1


def test_charging_gate_opening_before_sstar_is_caught():
    bench = Bench()
    a, b = bench.phases["phi1e"][4]
    sstar = [w for w in bench.drives["d2_sstar"] if w != (a, b)] + [(a, bench.phases["phi1"][4][1] + 4)]
    bench.set_drive("d2_sstar", bench.shift(gates_check.merge(sstar), LAG))
    assert figures(bench)["order_violations"] == 1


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


def test_current_is_the_mean_of_the_last_frame():
    bench = Bench()
    bench.current = [(0.0, 50e-6), (bench.rise[-21], 20e-6)]
    assert figures(bench)["driver_ua"] == pytest.approx(20.0, rel=1e-3)


def test_skewed_complement_is_measured():
    bench = Bench()
    intervals = bench.shift([bench.phases["phi1"][3]], LAG)
    bench.set_drive("d1_c1ref", intervals, complement=bench.shift(intervals, 4.0))
    assert figures(bench)["skew_max_ns"] == pytest.approx(4.0, abs=0.1)


def test_dead_controller_fails():
    bench = Bench()
    for i in range(16):
        bench.set(f"e{i}", [], VDDA)
        bench.set(f"ctl_low{i}", [], VDDD)
    for name in gates_check.DRIVES:
        bench.set_drive(name, [])
    bench.set_drive("cf_in", [(0.0, 1e9)])
    bench.set_drive("cf_out", [(0.0, 1e9)])
    for dac in ("d1", "d2"):
        sstar = gates_check.merge(bench.phases["phi2"] + bench.phases["phi1e"])
        bench.set_drive(f"{dac}_sstar", bench.shift(sstar, LAG))
    assert figures(bench)["pulse_errors"] > 10


def test_model_frame_table_is_used():
    words = gates_check.frame_table(2048)
    assert len(words) == gates_check.FRAME_CYCLES
    clear = sum(1 << i for i in (1, 3, 6, 8))
    assert words[5] & 0x3FFF == clear
    assert words[18] & (1 << 4) and words[19] & (1 << 9)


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
