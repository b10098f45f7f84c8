from pathlib import Path

import numpy as np
import pytest

from luabias import gmid, kit, ngspice
from luabias.errors import LuabiasError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "integrator.limits.toml"

GRID = gmid.Grid(
    width_um=10.0,
    lengths_um={"nmos": (0.6, 0.8, 1.0), "pmos": (0.6, 0.8, 1.0)},
    vgs_step=0.05,
    vds_step=0.1,
    vsb_step=0.3,
    vmax=3.3,
)

# off the grid on every axis (L, vgs, vds, vsb), in moderate and in weak inversion; the 0.3 V vsb step
# limits the weak-inversion point to a few percent
BETWEEN = (0.7, 1.025, 1.55, 0.45)
WEAK = (0.9, 0.575, 0.25, 0.15)
ON_GRID = (1.0, 1.2, 2.0, 0.3)


def operating_points(device, corner, points):
    sign = 1 if device == "nmos" else -1
    lines = [f"* operating points of sg13_hv_{device}"] + corner.deck_lines(kinds=("mos",))
    for index, (length, vgs, vds, vsb) in enumerate(points, start=1):
        lines += [
            f"vg{index} g{index} 0 {sign * vgs}",
            f"vd{index} d{index} 0 {sign * vds}",
            f"vb{index} b{index} 0 {-sign * vsb}",
            f"xm{index} d{index} g{index} 0 b{index} sg13_hv_{device} w={GRID.width_um}u l={length}u ng=1",
        ]
    lines += [".control", "op"]
    for index in range(1, len(points) + 1):
        lines += [f"let {name}{index} = @n.xm{index}.nsg13_hv_{device}[{name}]" for name in ("ids", "gm")]
        lines.append(f"print ids{index} gm{index}")
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in kit.load_corners(LIMITS) if corner.name == "tt")


@pytest.fixture(scope="module")
def swept(tmp_path_factory, tt):
    build = tmp_path_factory.mktemp("build")
    return build, gmid.tables([tt], GRID, build=build)


def test_lookup_against_operating_point(swept, tt, tmp_path):
    _, found = swept
    points = (BETWEEN, WEAK, ON_GRID)
    for device in gmid.DEVICES:
        names = [f"{name}{index}" for index in range(1, 4) for name in ("ids", "gm")]
        direct = ngspice.run(operating_points(device, tt, points), tmp_path / device, names)
        table = found[(device, "tt")]

        for index, (point, tolerance) in enumerate(zip(points, (0.02, 0.05, 1e-5)), start=1):
            for name in ("ids", "gm"):
                assert direct[f"{name}{index}"] > 0
                assert table.lookup(name, *point) == pytest.approx(direct[f"{name}{index}"], rel=tolerance)


@pytest.mark.parametrize(
    "variable, value, low, high",
    [
        ("l_um", 0.599, 0.6, 1),
        ("l_um", 1.001, 0.6, 1),
        ("vgs", -0.001, 0, 3.3),
        ("vgs", 3.301, 0, 3.3),
        ("vds", -0.001, 0, 3.3),
        ("vds", 3.301, 0, 3.3),
        ("vsb", -0.001, 0, 3.3),
        ("vsb", 3.301, 0, 3.3),
    ],
)
def test_outside_the_grid(swept, variable, value, low, high):
    _, found = swept
    point = dict(zip(gmid.VARIABLES, BETWEEN))
    point[variable] = value
    message = f"pmos table at tt: {variable} = {value:g} is outside the grid's {low:g} to {high:g}"
    with pytest.raises(LuabiasError, match=message):
        found[("pmos", "tt")].lookup("ids", **point)


def test_grid_edges_are_inside(swept):
    _, found = swept
    table = found[("nmos", "tt")]
    assert table.lookup("ids", 0.6, 3.3, 3.3, 0.0) > table.lookup("ids", 1.0, 3.3, 3.3, 3.3) > 0


def test_cache_reused_without_ngspice(swept, tt, tmp_path, monkeypatch):
    build, found = swept
    monkeypatch.setenv("PATH", str(tmp_path))
    again = gmid.tables([tt], GRID, build=build)
    for device in gmid.DEVICES:
        for name in gmid.QUANTITIES:
            assert np.array_equal(again[(device, "tt")].values[name], found[(device, "tt")].values[name])


def cache_file(build, tt, device="nmos"):
    folder = Path(build) / "gmid" / gmid.cache_key(tt, GRID)
    folder.mkdir(parents=True, exist_ok=True)
    return folder / f"{device}_tt.npz"


def test_garbled_cache(swept, tt, tmp_path, monkeypatch):
    build, _ = swept
    whole = cache_file(build, tt).read_bytes()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))

    for content in (b"not a table", whole[: len(whole) // 2]):
        target = cache_file(tmp_path / "build", tt)
        target.write_bytes(content)
        with pytest.raises(LuabiasError, match=f"{target}: garbled or incomplete gm/ID table .*delete it"):
            gmid.tables([tt], GRID, build=tmp_path / "build")
        assert target.read_bytes() == content


def test_incomplete_cache(swept, tt, tmp_path, monkeypatch):
    build, _ = swept
    with np.load(cache_file(build, tt)) as stored:
        arrays = {name: stored[name] for name in stored.files if name != "value_gm"}
    target = cache_file(tmp_path / "build", tt)
    np.savez(target, **arrays)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(LuabiasError, match=f"{target}: garbled or incomplete gm/ID table \\(no value_gm\\)"):
        gmid.tables([tt], GRID, build=tmp_path / "build")


def test_missing_ngspice(tt, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(LuabiasError, match="ngspice is not on PATH"):
        gmid.tables([tt], GRID, build=tmp_path / "build")
    assert not list((tmp_path / "build").rglob("*.npz"))


def test_wrong_kit(tt, tmp_path):
    with pytest.raises(LuabiasError, match="kit nokit is not supported"):
        gmid.tables([tt], GRID, build=tmp_path / "build", kit="nokit")


def test_vgs_for_gm_id_round_trip(swept):
    _, found = swept
    length, _, vds, vsb = BETWEEN
    for device in gmid.DEVICES:
        table = found[(device, "tt")]
        previous = 0.0
        for target in (20.0, 15.0, 10.0, 5.0):
            vgs = table.vgs_for_gm_id(target, length, vds, vsb)
            assert vgs > previous
            assert table.point(length, vgs, vds, vsb)["gm_id"] == pytest.approx(target, rel=1e-5)
            previous = vgs
        with pytest.raises(LuabiasError, match=f"{device} table at tt: gm/ID 100 /V is outside"):
            table.vgs_for_gm_id(100.0, length, vds, vsb)


def test_vgs_for_current_round_trip(swept):
    _, found = swept
    length, _, vds, vsb = BETWEEN
    table = found[("nmos", "tt")]
    vgs = table.vgs_for_current(1e-6, length, vds, vsb)
    assert table.lookup("ids", length, vgs, vds, vsb) == pytest.approx(1e-6 * GRID.width_um, rel=1e-5)
    with pytest.raises(LuabiasError, match="1 A/um is outside"):
        table.vgs_for_current(1.0, length, vds, vsb)


def leaky_table():
    vgs = np.linspace(0.0, 1.5, 31)
    slope = 0.07
    channel = 1e-4 * np.log1p(np.exp((vgs - 0.6) / slope)) ** 2
    channel_gm = 2e-4 * np.log1p(np.exp((vgs - 0.6) / slope)) / slope / (1 + np.exp(-(vgs - 0.6) / slope))
    leak = 1e-9 * np.exp(-vgs / 0.1)
    shape = (2, len(vgs), 3, 2)
    values = {name: np.ones(shape) for name in gmid.QUANTITIES}
    values["ids"] = np.broadcast_to((channel + leak)[None, :, None, None], shape).copy()
    values["gm"] = np.broadcast_to((channel_gm - leak / 0.1)[None, :, None, None], shape).copy()
    axes = (np.array([1.0, 2.0]), vgs, np.array([0.0, 0.75, 1.5]), np.array([0.0, 0.5]))
    return gmid.Table("pmos", "synthetic", 10.0, axes, values), vgs, values


def test_leakage_side_is_skipped():
    table, vgs, values = leaky_table()
    ids, gm = values["ids"][0, :, 0, 0], values["gm"][0, :, 0, 0]
    peak = vgs[np.argmax(gm / ids)]
    least = vgs[np.argmin(ids)]
    assert 0 < least < peak < 1.5

    # gm/ID of 5 /V and the current at vgs = 0 occur on both sides of the peak and of the least current
    assert np.any((vgs < peak) & (gm / ids > 5))
    found = table.vgs_for_gm_id(5.0, 1.5, 1.0, 0.2)
    assert found > peak and table.gm_id(1.5, found, 1.0, 0.2) == pytest.approx(5.0, rel=1e-5)
    found = table.vgs_for_current(ids[0] / 10.0, 1.5, 1.0, 0.2)
    assert found > least and table.lookup("ids", 1.5, found, 1.0, 0.2) == pytest.approx(ids[0], rel=1e-5)


def sweep_output(path, rows):
    np.savetxt(path, rows, fmt="%.7e")
    return path


def test_sweep_rows_checked(tmp_path):
    grid = gmid.Grid(10.0, {"nmos": (1.0, 2.0), "pmos": (1.0, 2.0)}, 0.05, 0.1, 0.1, 0.1)
    gate = np.tile([0.0, 0.05, 0.1], 2)
    drain = np.repeat([0.0, 0.1], 3)
    rows = np.column_stack([gate, gate, drain, np.ones((6, 2 * len(gmid.READ)))])

    assert gmid.read_sweep(sweep_output(tmp_path / "good.txt", rows), "nmos", grid).shape == (2, 3, 2, 11)
    with pytest.raises(LuabiasError, match="row 2 has v\\(g\\) = 0.05 V, expected -0.05 V"):
        gmid.read_sweep(tmp_path / "good.txt", "pmos", grid)
    with pytest.raises(LuabiasError, match="row 1 has v\\(g\\) = 0.05 V, expected 0 V"):
        gmid.read_sweep(sweep_output(tmp_path / "swapped.txt", rows[[1, 0, 2, 3, 4, 5]]), "nmos", grid)
    with pytest.raises(LuabiasError, match="5 rows of 25 columns, expected 6 of 25"):
        gmid.read_sweep(sweep_output(tmp_path / "short.txt", rows[:5]), "nmos", grid)
    with pytest.raises(LuabiasError, match="6 rows of 24 columns, expected 6 of 25"):
        gmid.read_sweep(sweep_output(tmp_path / "narrow.txt", rows[:, :-1]), "nmos", grid)


def test_grid_from_spec():
    from luabias import spec

    grid = gmid.Grid.from_spec(spec.load(ROOT / "spec" / "bias_dac.toml"))
    assert grid.lengths_um["nmos"][0] == 0.45 and grid.lengths_um["pmos"][0] == 0.4
    assert len(grid.axis("vgs_step")) == 67
    with pytest.raises(LuabiasError, match="vsb_step 0.4 does not divide vmax 3.3"):
        gmid.Grid(10.0, grid.lengths_um, 0.05, 0.1, 0.4, 3.3)
