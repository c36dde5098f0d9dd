import math
import shutil

import numpy as np
import pytest

from enatune import kit, lut, lutcheck, spice
from enatune.lut import LutError
from enatune.spice import SpiceError

# one deck: NMOS at L = 0.13 um, tt, 27 C
SMALL = lut.Sweep(
    devices=(kit.NMOS,),
    lengths=(0.13,),
    finger_widths=(0.15, 1.0, 2.0),
    processes=("tt",),
    temperatures=(27.0,),
)


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    root = tmp_path_factory.mktemp("lut")
    cache = lut.Cache(SMALL, root=root, workers=1, progress=False)
    cache.build_all()
    return cache


def synthetic_table():
    """A table of made-up smooth values: ID/W = exp(10 VGS) uA/um, so gm/ID = 10 /V everywhere."""
    sweep = lut.Sweep(devices=(kit.NMOS,), lengths=(0.13, 0.5), finger_widths=(0.5, 1.0), processes=("tt",), temperatures=(27.0,))
    vgs = sweep.axis("vgs")
    cache = lut.Cache.__new__(lut.Cache)
    cache.sweep = sweep
    shapes = lut.Cache.shapes(cache)
    dc = np.empty(shapes["dc"])
    current = 1e-6 * np.exp(10 * vgs)[None, None, None, :, None]
    dc[..., lut.QUANTITIES.index("id")] = current
    dc[..., lut.QUANTITIES.index("gm")] = 10 * current
    dc[..., lut.QUANTITIES.index("gds")] = 0.1 * current
    dc[..., lut.QUANTITIES.index("vth")] = 0.45
    dc[..., lut.QUANTITIES.index("vdsat")] = 0.1
    capacitance = np.full(shapes["capacitance"], 1e-15)
    return lut.Table(kit.NMOS, "tt", 27.0, sweep, {"dc": dc, "capacitance": capacitance})


# sweep settings

def test_sweep_count_is_within_the_budget():
    sweep = lut.Sweep().check()
    assert sweep.sweeps <= lut.MAX_SWEEPS
    assert set(sweep.lengths) >= {0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0}
    assert sweep.finger_widths == (0.15, 0.2, 0.3, 0.5, 1.0, 2.0)


def test_sweep_over_the_budget_is_refused():
    lengths = tuple(round(0.13 + 0.005 * index, 3) for index in range(28))
    with pytest.raises(LutError, match="2016 DC sweeps, more than the 2000"):
        lut.Sweep(lengths=lengths).check()


def test_sweep_refuses_undrawable_finger_and_other_kit_device():
    with pytest.raises(kit.KitError, match="finger width 0.255"):
        lut.Sweep(finger_widths=(0.255,)).check()
    with pytest.raises(LutError, match="nokit_nmos"):
        lut.Sweep(devices=("nokit_nmos",)).check()


# lookups

@pytest.mark.parametrize(
    "arguments, message",
    [
        ((0.13, 1.0, 1.2 + 0.001, 0.6, 0.0), r"VGS = 1.201 V is outside"),
        ((0.13, 1.0, -0.001, 0.6, 0.0), r"VGS = -0.001 V is outside"),
        ((0.13, 1.0, 0.6, 0.025 - 0.001, 0.0), r"VDS = 0.024 V is outside"),
        ((0.13, 1.0, 0.6, 1.201, 0.0), r"VDS = 1.201 V is outside"),
        ((0.13, 1.0, 0.6, 0.6, 0.601), r"VSB = 0.601 V is outside"),
        ((0.13, 1.0, 0.6, 0.6, -0.001), r"VSB = -0.001 V is outside"),
        ((0.14, 1.0, 0.6, 0.6, 0.0), r"L 0.14 um is not in table"),
        ((0.13, 0.3, 0.6, 0.6, 0.0), r"finger width 0.3 um is not in table"),
        ((0.13, 1.0, math.nan, 0.6, 0.0), r"VGS = nan V is outside"),
    ],
)
def test_lookup_just_outside_the_table_fails(arguments, message):
    with pytest.raises(LutError, match=message):
        synthetic_table().at_vgs(*arguments)


def test_lookup_at_the_edges_passes():
    table = synthetic_table()
    found = table.at_vgs(0.13, 1.0, [0.0, 1.2], [0.025, 1.2], [0.0, 0.6])
    assert found["id"] == pytest.approx(1e-6 * np.exp(10 * np.array([0.0, 1.2])), rel=1e-3)


def test_lookup_by_gm_id_outside_the_table_fails():
    table = synthetic_table()
    with pytest.raises(LutError, match="above the greatest"):
        table.at_gm_id(0.13, 1.0, 10.01, 0.6, 0.0)
    with pytest.raises(LutError, match="must be positive"):
        table.at_gm_id(0.13, 1.0, -1.0, 0.6, 0.0)
    with pytest.raises(LutError, match="VDS = 1.3 V is outside"):
        table.at_gm_id(0.13, 1.0, 5.0, 1.3, 0.0)


def test_lookup_is_vectorised_over_sizes():
    table = synthetic_table()
    found = table.at_vgs([0.13, 0.5, 0.13], [1.0, 0.5, 0.5], [0.3, 0.6, 0.9], 0.6, [0.0, 0.1, 0.2])
    assert found["id"].shape == (3,)
    assert found["gm_id"] == pytest.approx([10.0, 10.0, 10.0], rel=1e-4)


def test_unknown_corner_is_refused(small):
    with pytest.raises(LutError, match="process corner sf is not in the tables"):
        small.table(kit.NMOS, "sf", 27)
    with pytest.raises(LutError, match="temperature 85 C is not in the tables"):
        small.table(kit.NMOS, "tt", 85)
    with pytest.raises(LutError, match="device sg13_lv_pmos is not in the tables"):
        small.table(kit.PMOS, "tt", 27)
    with pytest.raises(LutError, match="no numeric temperature"):
        lut.lookup(kit.NMOS, 0.13, 1.0, 10, 0.6, 0.0, ("tt", "hot"), cache=small)


# the built table

def test_table_gives_the_current_densities_of_the_design_review(small):
    # design review R1: 33.5 uA/um for a 0.15 um finger and 18.4 uA/um for 1 um at VGS = VDS = 0.6 V
    table = small.table(kit.NMOS, "tt", 27)
    found = table.at_vgs(0.13, [0.15, 1.0], 0.6, 0.6, 0.0)
    assert found["id"] * 1e6 == pytest.approx([33.5, 18.4], abs=0.06)


def test_lookup_by_gm_id_returns_to_the_same_bias(small):
    table = small.table(kit.NMOS, "tt", 27)
    vgs = np.array([0.45, 0.6, 0.85, 1.1])
    forward = table.at_vgs(0.13, 2.0, vgs, 0.7, 0.3)
    back = table.at_gm_id(0.13, 2.0, forward["gm_id"], 0.7, 0.3)
    assert back["vgs"] == pytest.approx(vgs, abs=1e-4)
    assert back["id"] == pytest.approx(forward["id"], rel=1e-4)


def point(**changes):
    values = {
        "point": 0, "device": kit.NMOS, "length": 0.13, "finger_width": 1.0, "fingers": 4,
        "vgs": 0.5123, "vds": 0.6789, "vsb": 0.1234, "process": "tt", "temp": 27.0,
    }
    values.update(changes)
    return values


def test_gm_id_matches_the_slope_of_the_current(small, tmp_path):
    # gm is read from the device; the slope of ln(ID) comes from two more .op runs
    table = small.table(kit.NMOS, "tt", 27)
    centre = point()
    steps = [point(point=index, vgs=centre["vgs"] + delta) for index, delta in enumerate((-0.002, 0.002))]
    low, high = lutcheck.simulate(steps, tmp_path, workers=2)
    width = centre["finger_width"] * centre["fingers"]
    slope = (math.log(high["id_w"] * width) - math.log(low["id_w"] * width)) / 0.004
    found = table.at_vgs(0.13, 1.0, centre["vgs"], centre["vds"], centre["vsb"])
    assert float(found["gm_id"]) == pytest.approx(slope, rel=0.01)


def test_four_fingers_give_the_current_density_of_one(small, tmp_path):
    one, four = lutcheck.simulate([point(point=1, fingers=1), point(point=4, fingers=4)], tmp_path, workers=2)
    assert four["id_w"] == pytest.approx(one["id_w"], rel=1e-6)


def test_gate_capacitance_matches_an_ac_run(small, tmp_path):
    # second simulation: the imaginary part of the gate current at 1 MHz, four fingers
    deck = "\n".join(
        [
            "gate capacitance",
            kit.deck_header().rstrip("\n"),
            "vg g 0 dc 0.6 ac 1",
            "vd d 0 0.6",
            "xm d g 0 0 sg13_lv_nmos w=4u l=0.13u ng=4",
            ".control",
            "ac lin 1 1e6 1e6",
            "let cgate = -imag(i(vg)) / (2 * pi * 1e6)",
            "print cgate",
            ".endc",
            ".end",
        ]
    )
    measured = spice.run_deck(deck, tmp_path / "ac", expect=("cgate",))["cgate"][-1]
    found = small.table(kit.NMOS, "tt", 27).at_vgs(0.13, 1.0, 0.6, 0.6, 0.0)
    assert float(found["cgg"] * 4 + found["cgg_fixed"]) == pytest.approx(measured, rel=0.01, abs=0)


# cache

def test_missing_or_damaged_cache_file_is_rebuilt(small, tmp_path):
    folder = tmp_path / "lut"
    shutil.copytree(small.folder, folder / small.key)
    name = lut.corner_name(kit.NMOS, "tt", 27.0)
    stored = folder / small.key / f"{name}.npz"
    reference = small.table(kit.NMOS, "tt", 27).dc

    for damage in ("garbage", "zeros", "missing"):
        if damage == "garbage":
            stored.write_bytes(b"not a table")
        elif damage == "zeros":
            data = dict(np.load(stored))
            data["dc"][:] = 0
            np.savez(stored, **data)
        else:
            stored.unlink()
        cache = lut.Cache(SMALL, root=folder, workers=1, progress=False)
        table = cache.table(kit.NMOS, "tt", 27)
        assert cache.built == 1, damage
        assert np.array_equal(table.dc, reference), damage


def test_table_without_positive_current_is_not_read(small, tmp_path):
    folder = tmp_path / "lut"
    shutil.copytree(small.folder, folder / small.key)
    name = lut.corner_name(kit.NMOS, "tt", 27.0)
    stored = folder / small.key / f"{name}.npz"
    data = dict(np.load(stored))
    data["dc"][..., lut.QUANTITIES.index("id")] = 0
    np.savez(stored, **data)

    # the digest is updated as well, so only the check of the values can catch it
    cache = lut.Cache(SMALL, root=folder, workers=1, progress=False)
    manifest = cache.manifest()
    manifest["files"][name] = lut.file_digest(stored)
    cache.manifest_path().write_text(lut.json.dumps(manifest))
    assert cache.read(name) is None


def test_garbled_manifest_fails_clearly(small, tmp_path):
    folder = tmp_path / "lut"
    shutil.copytree(small.folder, folder / small.key)
    (folder / small.key / "manifest.json").write_text("{ not json")
    cache = lut.Cache(SMALL, root=folder, workers=1, progress=False)
    with pytest.raises(LutError, match="manifest .* cannot be read"):
        cache.table(kit.NMOS, "tt", 27)


def test_key_changes_with_the_sweep():
    assert lut.cache_key(SMALL) != lut.cache_key(lut.Sweep(devices=(kit.NMOS,), lengths=(0.14,), processes=("tt",), temperatures=(27.0,)))


# sweep output

@pytest.fixture(scope="module")
def raw_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    sweep = lut.Sweep(devices=(kit.NMOS,), lengths=(0.13,), finger_widths=(1.0,), vsb=(0.0,), vgs=(0.0, 1.2, 0.1), vds=(0.1, 1.2, 0.1))
    deck = lut.sweep_deck(sweep, kit.NMOS, "tt", 27.0, 0.13)
    spice.run_deck(deck, folder, name="sweep")
    return sweep, folder / "sweep_0.raw"


def test_sweep_output_is_read(raw_sweep):
    sweep, raw = raw_sweep
    values = lut.read_sweep(raw, sweep, kit.NMOS)
    assert values.shape == (1, 13, 12, len(lut.QUANTITIES))


def test_truncated_sweep_output_fails(raw_sweep, tmp_path):
    sweep, raw = raw_sweep
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    with pytest.raises((SpiceError, LutError)):
        lut.read_sweep(cut, sweep, kit.NMOS)


def test_garbled_sweep_output_fails(raw_sweep, tmp_path):
    sweep, raw = raw_sweep
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(raw.read_bytes().replace(b"No. Points:", b"No. Pints:"))
    with pytest.raises((SpiceError, LutError)):
        lut.read_sweep(garbled, sweep, kit.NMOS)


def test_sweep_output_on_another_grid_fails(raw_sweep):
    sweep, raw = raw_sweep
    other = lut.Sweep(devices=(kit.NMOS,), lengths=(0.13,), finger_widths=(1.0,), vsb=(0.0,), vgs=(0.0, 1.2, 0.1), vds=(0.05, 1.15, 0.1))
    with pytest.raises(LutError, match="does not follow the VGS and VDS grid"):
        lut.read_sweep(raw, other, kit.NMOS)


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(SpiceError, match="is missing"):
        lut.read_sweep(tmp_path / "none.raw", SMALL, kit.NMOS)


def test_capacitance_printed_too_few_times_fails():
    figures = {f"{lut.instance_name(0, kit.NMOS, fingers)}[{name}]": [1e-15] for fingers in (1, 2) for name in lut.READ_CAPACITANCES}
    with pytest.raises(LutError, match="printed 1 times, not"):
        lut.read_capacitances(figures, SMALL, kit.NMOS, "sweep.log")


# the check's own logic

def rows(*errors):
    found = []
    for index, (gm_id, id_w) in enumerate(errors):
        found.append(
            dict(
                point(point=index),
                gm_id_error=gm_id,
                id_w_error=id_w,
                id_w_by_gm_id_error=0.0,
                cgg_error=0.0,
                miss=abs(gm_id) > lutcheck.TOLERANCE or abs(id_w) > lutcheck.TOLERANCE,
            )
        )
    return found


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert lutcheck.worst(rows((0.01, 0), (-0.02, 0)), "gm_id_error")["point"] == 1
    assert lutcheck.worst(rows((-0.02, 0), (0.01, 0)), "gm_id_error")["point"] == 0
    unsolved = rows((0.01, 0))
    unsolved[0]["id_w_by_gm_id_error"] = math.nan
    with pytest.raises(LutError, match="no point has a value"):
        lutcheck.worst(unsolved, "id_w_by_gm_id_error")


def test_summary_counts_a_miss_just_past_the_tolerance():
    text, misses = lutcheck.summary(rows((0.0299, 0.0), (0.0, -0.0301)))
    assert misses == 1
    assert "1 of 2 points miss 3%" in text
    assert "ID/W -3.01%" in text


def test_points_are_fixed_by_the_seed_and_off_the_grid():
    first = lutcheck.draw_points(20)
    assert first == lutcheck.draw_points(20)
    sweep = lut.Sweep()
    for drawn in first:
        assert drawn["length"] in sweep.lengths and drawn["finger_width"] in sweep.finger_widths
        assert 0 <= drawn["vgs"] <= 1.2 and 0.025 <= drawn["vds"] <= 1.2 and 0 <= drawn["vsb"] <= 0.6
    assert len({drawn["fingers"] for drawn in lutcheck.draw_points(200)}) == 8


def test_summary_names_a_point_without_lookup_by_gm_id():
    found = rows((0.0, 0.0), (0.0, 0.0))
    found[1]["id_w_by_gm_id_error"] = math.nan
    found[1]["note"] = "no lookup by gm/ID: gm/ID 28.3 /V is above the greatest"
    text, misses = lutcheck.summary(found)
    assert misses == 0
    assert "point 1: sg13_lv_nmos" in text and "no lookup by gm/ID" in text


# lookup by current

def sloped_table():
    """The synthetic table with ID/W rising as 1 + 0.5 VDS, so that a diode's VDS shows in its current."""
    table = synthetic_table()
    slope = 1 + 0.5 * table.vds
    table.dc[..., lut.QUANTITIES.index("id")] *= slope
    return table


def test_lookup_by_current_returns_to_the_same_current():
    table = synthetic_table()
    current = np.array([1e-5, 1e-4, 1e-3, 1e-2])
    found = table.at_current([0.13, 0.5, 0.13, 0.5], [1.0, 1.0, 0.5, 0.5], current, 0.6, 0.2)
    assert found["inside"].all()
    assert found["vgs"] == pytest.approx(np.log(current / 1e-6) / 10, abs=1e-4)
    back = table.at_vgs([0.13, 0.5, 0.13, 0.5], [1.0, 1.0, 0.5, 0.5], found["vgs"], 0.6, 0.2)
    assert back["id"] == pytest.approx(current, rel=1e-3)
    assert found["id"] == pytest.approx(current, rel=1e-3)


def test_diode_lookup_sets_vds_to_vgs():
    table = sloped_table()
    current = np.array([1e-5, 1e-3])
    found = table.at_current(0.13, 1.0, current, 5.0, 0.0, diode=True)
    assert found["inside"].all()
    assert table.at_vgs(0.13, 1.0, found["vgs"], found["vgs"], 0.0)["id"] == pytest.approx(current, rel=1e-3)
    assert not np.allclose(table.at_vgs(0.13, 1.0, found["vgs"], 0.6, 0.0)["id"], current, rtol=1e-2)

    # without the diode, the same VDS is clipped to the table
    assert not table.at_current(0.13, 1.0, current, 5.0, 0.0)["inside"].any()


def test_current_out_of_reach_is_marked_outside():
    table = synthetic_table()
    greatest = 1e-6 * math.exp(10 * 1.2)
    least = 1e-6 * math.exp(10 * 0.025)
    found = table.at_current(0.13, 1.0, [greatest * 1.001, greatest * 0.999, least * 1.001, least * 0.999], 0.6, 0.0)
    assert found["inside"].tolist() == [False, True, True, False]
    assert not table.at_current(0.13, 1.0, 1e-4, 0.6, 0.601)["inside"]


@pytest.mark.parametrize("current", [0.0, -1e-5, math.nan])
def test_lookup_by_current_refuses_a_current_that_is_not_positive(current):
    with pytest.raises(LutError, match="must be positive"):
        synthetic_table().at_current(0.13, 1.0, [1e-4, current], 0.6, 0.0)
