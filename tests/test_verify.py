import math

import numpy as np
import pytest

from enatune import kit, verify
from enatune.equations import ota
from enatune.spice import SpiceError
from enatune.verify import VerifyError

BALANCED = ota.netlist_sizes(verify.NETLIST)


# errors of Eq. 5

@pytest.mark.parametrize(
    "model, error",
    [(104.99, 4.99), (105.01, 5.01), (95.01, 4.99), (94.99, 5.01)],
)
def test_error_just_either_side_of_five_percent(model, error):
    found = float(verify.error_percent(model, 100.0, 1.0))
    assert found == pytest.approx(error, abs=1e-9)
    assert verify.accepted([found]) is (error < 5)


def test_floor_takes_over_near_a_zero_reference():
    assert float(verify.error_percent(0.05, 0.001, 1.0)) == pytest.approx(4.9)
    assert float(verify.error_percent(-0.05, 0.0, 1.0)) == pytest.approx(5.0)
    assert float(verify.error_percent(2.1, 2.0, 1.0)) == pytest.approx(5.0)


@pytest.mark.parametrize("model, reference", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, -math.inf), ([1.0, math.nan], [1.0, 1.0])])
def test_error_of_a_value_that_is_not_finite_fails(model, reference):
    with pytest.raises(VerifyError, match="not a finite number"):
        verify.error_percent(model, reference, 1.0)


@pytest.mark.parametrize("floor", [0.0, -1.0, math.nan])
def test_floor_that_is_not_positive_fails(floor):
    with pytest.raises(VerifyError, match="floor must be positive"):
        verify.error_percent(1.0, 1.0, floor)


# acceptance of Eq. 6

def test_accepted_only_when_every_profile_is_within():
    assert verify.accepted([0.0, 4.99, 1.0]) is True
    assert verify.accepted([5.0, 0.0, 0.0]) is True
    assert verify.accepted([5.01, 0.1, 0.2]) is False
    assert verify.accepted([0.1, 0.2, 5.01]) is False


@pytest.mark.parametrize("errors", [[], [1.0, math.nan], [math.inf]])
def test_accepted_refuses_errors_it_cannot_judge(errors):
    with pytest.raises(VerifyError, match="cannot be judged"):
        verify.accepted(errors)


def test_worst_in_either_order():
    assert verify.worst([1.5, 4.0, 2.0], ["high_speed", "balanced", "high_gain"]) == (4.0, "balanced")
    assert verify.worst([4.0, 1.5], ["high_speed", "high_gain"]) == (4.0, "high_speed")
    assert verify.worst([1.5, 4.0], ["high_speed", "high_gain"]) == (4.0, "high_gain")


@pytest.mark.parametrize(
    "errors, names",
    [([1.0, 2.0], ["high_speed"]), ([1.0], ["high_speed", "balanced"]), ([], []), ([1.0, math.nan], ["a", "b"])],
)
def test_worst_refuses_errors_it_cannot_judge(errors, names):
    with pytest.raises(VerifyError, match="cannot be judged"):
        verify.worst(errors, names)


def test_normalised_by_the_tolerance_of_table_two():
    gain = verify.metric("dc_gain_db")
    assert verify.normalised(61.0, 60.0, gain) == pytest.approx(0.5)
    assert verify.normalised(57.0, 60.0, gain) == pytest.approx(-1.5)
    ugf = verify.metric("ugf_hz")
    assert verify.normalised(1.1e6, 1e6, ugf) == pytest.approx(2.0)
    assert verify.normalised(0.99e6, 1e6, ugf) == pytest.approx(-0.2)
    with pytest.raises(VerifyError, match="nokit_gain"):
        verify.metric("nokit_gain")


# profile file

def profiles_text():
    return verify.PROFILES.read_text()


def test_design_profiles_are_read():
    bench, profiles = verify.load_profiles()
    assert [profile["name"] for profile in profiles] == ["high_speed", "balanced", "high_gain"]
    assert bench["vcm"] == pytest.approx(0.75)


def test_missing_profile_file_fails(tmp_path):
    with pytest.raises(VerifyError, match="cannot be read"):
        verify.load_profiles(tmp_path / "none.toml")


def test_garbled_profile_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(profiles_text().replace("[[profile]]", "[[profile]", 1))
    with pytest.raises(VerifyError, match="cannot be read"):
        verify.load_profiles(path)


def test_two_profiles_instead_of_three_fail(tmp_path):
    path = tmp_path / "two.toml"
    path.write_text(profiles_text().rsplit("[[profile]]", 1)[0])
    with pytest.raises(VerifyError, match="three"):
        verify.load_profiles(path)


def test_profile_without_gm_id_of_one_group_fails(tmp_path):
    text = profiles_text()
    assert "gm_id = { pair = 18, load = 14, bias = 14, drive = 12 }" in text
    path = tmp_path / "no_drive.toml"
    path.write_text(text.replace("gm_id = { pair = 18, load = 14, bias = 14, drive = 12 }", "gm_id = { pair = 18, load = 14, bias = 14 }"))
    with pytest.raises(VerifyError, match="profile high_gain gives no gm_id for drive"):
        verify.load_profiles(path)


@pytest.mark.parametrize("value", ['"300f"', "-300e-15", "0"])
def test_profile_with_a_garbled_miller_capacitance_fails(tmp_path, value):
    text = profiles_text()
    path = tmp_path / "cc.toml"
    path.write_text(text.replace("cc = 300e-15", f"cc = {value}", 1))
    with pytest.raises(VerifyError, match="profile high_speed has cc"):
        verify.load_profiles(path)


# testbench runs

def bench():
    values, _ = verify.load_profiles()
    return verify.bench_values(values, 15e-6)


def edited_bench(tmp_path, name, old, new):
    text = verify.AC_BENCH.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_design_benches_give_every_figure(tmp_path):
    figures = verify.simulate(["balanced"], [BALANCED], [bench()], tmp_path / "runs", workers=1)
    assert sorted(figures) == sorted(item.name for item in verify.METRICS)
    for name, values in figures.items():
        assert values.shape == (1,) and np.isfinite(values[0]) and values[0] != 0, name
    assert float(figures["area_um2"][0]) == pytest.approx(42.5, rel=1e-6)


def test_failed_bench_fails_the_verification(tmp_path, monkeypatch):
    monkeypatch.setattr(verify, "AC_BENCH", edited_bench(tmp_path, "unknown_cell.sp", "vdd vss ota2s", "vdd vss nokit_ota"))
    with pytest.raises(SpiceError, match="balanced_ac"):
        verify.simulate(["balanced"], [BALANCED], [bench()], tmp_path / "runs", workers=1)


def test_bench_that_prints_no_figure_for_a_metric_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(verify, "AC_BENCH", edited_bench(tmp_path, "no_phase.sp", "print phase_margin_deg\n", ""))
    with pytest.raises((SpiceError, VerifyError), match="phase_margin_deg"):
        verify.simulate(["balanced"], [BALANCED], [bench()], tmp_path / "runs", workers=1)


def test_bench_that_prints_a_figure_twice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(verify, "AC_BENCH", edited_bench(tmp_path, "twice.sp", "print area_um2\n", "print area_um2\nprint area_um2\n"))
    with pytest.raises(VerifyError, match="area_um2 2 times"):
        verify.simulate(["balanced"], [BALANCED], [bench()], tmp_path / "runs", workers=1)


# Latin-hypercube sizes

def test_latin_sizes_are_fixed_by_the_seed_and_within_their_ranges():
    # 120 draws put at least one in each of the 57 sink finger counts, so every end is reached
    candidates, benches = verify.latin_sizes(120, seed=7)
    again, _ = verify.latin_sizes(120, seed=7)
    assert candidates == again
    assert candidates != verify.latin_sizes(120, seed=8)[0]
    for sizes, values in zip(candidates, benches):
        assert set(sizes) == set(ota.SIZES)
        for group in ota.GROUPS:
            assert sizes[f"l_{group}"] in verify.LENGTHS
            assert sizes[f"fw_{group}"] in verify.FINGER_WIDTHS
        for name, (low, high) in verify.FINGER_RANGES.items():
            assert isinstance(sizes[name], int) and low <= sizes[name] <= high, name
        assert sizes["cc_side"] >= kit.MIM_MIN
        assert verify.IBIAS_RANGE[0] <= values["ibias"] <= verify.IBIAS_RANGE[1]
    for name, (low, high) in verify.FINGER_RANGES.items():
        drawn = {sizes[name] for sizes in candidates}
        assert min(drawn) == low and max(drawn) == high, name
    for group in ota.GROUPS:
        assert {sizes[f"l_{group}"] for sizes in candidates} == set(verify.LENGTHS)
        assert {sizes[f"fw_{group}"] for sizes in candidates} == set(verify.FINGER_WIDTHS)


# slew testbench period

SLOW = {
    "l_pair": 0.5, "fw_pair": 2.0, "ng_pair": 10,
    "l_load": 0.5, "fw_load": 2.0, "ng_load": 9,
    "l_bias": 0.25, "fw_bias": 1.0, "ng_ref": 6, "ng_tail": 1, "ng_sink": 22,
    "l_drive": 0.18, "fw_drive": 2.0, "ng_drive": 4,
    "cc_side": 21.395,
}


def test_slew_period_has_a_floor_and_grows_with_a_slow_tail():
    assert verify.slew_span(BALANCED, bench()) == pytest.approx(verify.SLEW_SPAN)
    tail = 2.2e-6 / 6
    swing = 0.4 * kit.mim_capacitance(21.395, 21.395) / tail
    assert verify.slew_span(SLOW, dict(bench(), ibias=2.2e-6)) == pytest.approx(8 * swing)


def test_slow_candidate_slews_within_its_period(tmp_path):
    # a 0.37 uA tail into 690 fF took more than the 100 ns half period that the testbench once had
    figures = verify.simulate(["slow"], [SLOW], [dict(bench(), ibias=2.2e-6)], tmp_path / "runs", workers=1)
    assert 0.3 < float(figures["slew_rise_v_us"][0]) < 1.2
    assert 0.3 < float(figures["slew_fall_v_us"][0]) < 1.2


def test_record_holds_one_row_per_size_in_order():
    rows = [
        {"size": 7, "metric": "dc_gain_db", "equation": 40.0, "simulation": 39.5},
        {"size": 2, "metric": "dc_gain_db", "equation": 50.0, "simulation": 50.5},
        {"size": 7, "metric": "area_um2", "equation": 12.0, "simulation": 12.0},
        {"size": 2, "metric": "area_um2", "equation": 30.0, "simulation": 30.0},
    ]
    record = verify.by_size(rows)
    assert [row["size"] for row in record] == [2, 7]
    assert record[0] == {"size": 2, "dc_gain_db_equation": 50.0, "dc_gain_db_simulation": 50.5, "area_um2_equation": 30.0, "area_um2_simulation": 30.0}
    assert record[1]["dc_gain_db_simulation"] == 39.5


# generalisation summary

def rows_of(size, values):
    """Record rows of one size: metric -> (equation, simulation)."""
    rows = []
    for name, (model, reference) in values.items():
        item = verify.metric(name)
        rows.append({
            "size": size, "metric": name, "unit": item.unit, "equation": model, "simulation": reference,
            "residual": model - reference, "normalised": float(verify.normalised(model, reference, item)),
            "error_pct": float(verify.error_percent(model, reference, item.floor)),
        })
    return rows


def test_summary_by_hand_over_all_and_stable_sizes():
    rows = rows_of(1, {"dc_gain_db": (41.0, 40.0), "phase_margin_deg": (62.0, 60.0)})
    rows += rows_of(2, {"dc_gain_db": (47.0, 50.0), "phase_margin_deg": (33.0, 30.0)})
    table = {(row["subset"], row["metric"]): row for row in verify.summary(rows)}
    gain = table[("all", "dc_gain_db")]
    assert gain["sizes"] == 2
    assert gain["mean"] == pytest.approx(-1.0)
    assert gain["sigma"] == pytest.approx(math.sqrt(8.0))
    assert gain["mae"] == pytest.approx(2.0)
    assert gain["past_tolerance"] == 1
    assert gain["max_error_pct"] == pytest.approx(6.0)
    stable = table[("pm >= 45 deg", "dc_gain_db")]
    assert stable["sizes"] == 1 and stable["mean"] == pytest.approx(1.0) and stable["past_tolerance"] == 0
    assert table[("all", "phase_margin_deg")]["normalised_mean"] == pytest.approx(0.5)


def test_summary_takes_the_greatest_error_in_either_order():
    first = rows_of(1, {"ugf_hz": (1.10e6, 1e6)}) + rows_of(2, {"ugf_hz": (1.02e6, 1e6)})
    second = rows_of(1, {"ugf_hz": (1.02e6, 1e6)}) + rows_of(2, {"ugf_hz": (1.10e6, 1e6)})
    for rows in (first, second):
        row = verify.summary(rows)[0]
        assert row["max_error_pct"] == pytest.approx(10.0)
        assert row["past_tolerance"] == 1


def test_summary_leaves_a_size_without_phase_margin_out_of_the_stable_sizes():
    rows = rows_of(1, {"dc_gain_db": (41.0, 40.0)})
    assert [row["subset"] for row in verify.summary(rows)] == ["all"]


def test_box_plot_is_written(tmp_path):
    rows = rows_of(1, {"dc_gain_db": (41.0, 40.0), "ugf_hz": (9e6, 1e6)}) + rows_of(2, {"dc_gain_db": (39.0, 40.0), "ugf_hz": (1e6, 1e6)})
    path = tmp_path / "plot" / "box.png"
    verify.box_plot(rows, path, "two sizes")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# generalisation draws

def test_generalisation_keeps_only_usable_sizes_and_fails_short(tmp_path, monkeypatch):
    drawn = []

    def draws(count, seed):
        drawn.append(count)
        return [dict(BALANCED) for _ in range(count)], [bench() for _ in range(count)]

    margins = np.array([0.10, 0.02, 0.10, 0.10, 0.10, 0.10, 0.10, 0.10])
    gains = np.array([40.0, 40.0, 10.0, 40.0, 40.0, 40.0, 40.0, 40.0])
    inside = np.array([True, True, True, False, True, True, True, True])
    monkeypatch.setattr(verify, "DRAWS_PER_SIZE", 4)
    monkeypatch.setattr(verify, "latin_sizes", draws)
    monkeypatch.setattr(verify, "operating_points", lambda candidates, benches, cache=None: ({"index": np.arange(len(candidates))}, inside))
    monkeypatch.setattr(ota, "saturation_margin", lambda op: margins)
    monkeypatch.setattr(ota, "select", lambda op, index: {"index": op["index"][index]})
    monkeypatch.setattr(ota, "dc_gain_db", lambda op: gains[op["index"]])
    monkeypatch.setattr(verify, "equations", lambda op, names=None: {item.name: np.full(len(op["index"]), 1.0) for item in verify.METRICS})
    kept_tags = []

    def simulated(tags, candidates, benches, root, workers):
        kept_tags.extend(tags)
        return {item.name: np.full(len(tags), 1.0) for item in verify.METRICS}

    monkeypatch.setattr(verify, "simulate", simulated)
    rows, table, count = verify.generalisation(2, 7, 1, cache=object(), root=tmp_path)
    assert drawn == [8] and count == 8
    assert kept_tags == ["size0000", "size0004"]
    assert all(row["residual"] == 0.0 for row in rows)

    monkeypatch.setattr(verify, "DRAWS_PER_SIZE", 1)
    with pytest.raises(VerifyError, match="only 5 of 8"):
        verify.generalisation(8, 7, 1, cache=object(), root=tmp_path)


# command line

def test_command_refuses_an_unknown_block_and_metric(capsys):
    from enatune import cli

    assert cli.main(["verify", "nokit_block"]) == 1
    assert "no equations" in capsys.readouterr().err
    assert cli.main(["verify", "ota", "--metrics", "dc_gain_db,nokit_gain", "--sizes", "0"]) == 1
    assert "nokit_gain is not one of" in capsys.readouterr().err
