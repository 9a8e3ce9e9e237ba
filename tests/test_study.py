"""Tests of tilemint.study on hand-written tables and on the tt, 27 C subset."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tilemint import spice, study

ROOT = Path(__file__).resolve().parents[1]
SUBSET = ROOT / "build" / "study" / "subset"
CASES = Path(__file__).resolve().parent / "cases"
NFET = "nfet_01v8_lvt"


@pytest.fixture(scope="module")
def subset():
    """The subset tables that `make test` builds first; about 10 s on two cores when absent."""
    if not any(SUBSET.glob("*.csv")):
        study.run_study(SUBSET, subset=True, jobs=2)
    return study.load(SUBSET)


def subset_rows(model):
    path = SUBSET / f"{study.corner_name(model, 'tt', 27)}.csv"
    return np.loadtxt(path, delimiter=",", skiprows=2, ndmin=2)


def case_folder(tmp_path, *names):
    for name in names:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


@pytest.fixture
def hand(tmp_path):
    return study.load(case_folder(tmp_path, "study_good.csv"))


# Hand-written table

def test_hand_table_interpolates_in_log_density_and_vds(hand):
    assert hand.corners() == {(NFET, "tt", 27)}
    # gm/ID is 15 and 5 at 1e-6 and 1e-5 A/um for 0.3 V, 17 and 7 for 0.9 V
    point = hand.point(NFET, "tt", 27, 1, 10 ** -5.5, 0.6)
    assert point.gm_id == pytest.approx(11.0, rel=1e-12)
    assert point.vgs_v == pytest.approx((0.5 + 0.48) / 2, rel=1e-12)
    assert point.density_a_per_um == 10 ** -5.5


def test_hand_table_rows_in_any_order(tmp_path, hand):
    lines = (CASES / "study_good.csv").read_text().splitlines()
    folder = tmp_path / "reversed"
    folder.mkdir()
    (folder / "reversed.csv").write_text("\n".join(lines[:2] + lines[:1:-1]) + "\n")
    for vds in (0.3, 0.45, 0.9):
        assert study.load(folder).point(NFET, "tt", 27, 2, 3e-6, vds) == hand.point(NFET, "tt", 27, 2, 3e-6, vds)


def test_hand_table_density_for(hand):
    assert hand.density_for(NFET, "tt", 27, 1, 0.3, gm_id=10) == pytest.approx(10 ** -5.5, rel=1e-12)
    assert hand.density_for(NFET, "tt", 27, 1, 0.3, vgs_v=0.5) == pytest.approx(10 ** -5.5, rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda t: t.point(NFET, "tt", 27, 1, 0.999e-7, 0.3),
    lambda t: t.point(NFET, "tt", 27, 1, 1.001e-5, 0.3),
    lambda t: t.point(NFET, "tt", 27, 1, 1e-6, 0.299),
    lambda t: t.point(NFET, "tt", 27, 1, 1e-6, 0.901),
    lambda t: t.point(NFET, "tt", 27, 1, 1e-6, 0.3, vsb_v=0.01),
    lambda t: t.point(NFET, "tt", 27, 1.5, 1e-6, 0.3),
    lambda t: t.point(NFET, "ss", 27, 1, 1e-6, 0.3),
    lambda t: t.point(NFET, "tt", 85, 1, 1e-6, 0.3),
    lambda t: t.point("pfet_01v8_lvt", "tt", 27, 1, 1e-6, 0.3),
    lambda t: t.density_for(NFET, "tt", 27, 1, 0.3, gm_id=25.01),
    lambda t: t.density_for(NFET, "tt", 27, 1, 0.3, gm_id=4.99),
    lambda t: t.density_for(NFET, "tt", 27, 1, 0.3, vgs_v=0.61),
    lambda t: t.density_for(NFET, "tt", 27, 1, 0.3),
    lambda t: t.density_for(NFET, "tt", 27, 1, 0.3, gm_id=10, vgs_v=0.5),
], ids=["density_low", "density_high", "vds_low", "vds_high", "vsb", "length", "process",
        "temperature", "model", "gm_id_high", "gm_id_low", "vgs_high", "no_keyword", "two_keywords"])
def test_outside_the_hand_table_raises(hand, call):
    with pytest.raises(study.StudyError):
        call(hand)


# Missing and garbled tables

def test_missing_folder_raises(tmp_path):
    with pytest.raises(study.StudyError, match="does not exist"):
        study.load(tmp_path / "absent")


def test_empty_folder_raises(tmp_path):
    with pytest.raises(study.StudyError, match="no study table"):
        study.load(tmp_path)


@pytest.mark.parametrize("name, message", [
    ("study_bad_header.csv", "header"),
    ("study_non_number.csv", "not a number"),
    ("study_short_row.csv", "fields"),
    ("study_nan.csv", "not finite"),
    ("study_missing_point.csv", "missing"),
])
def test_garbled_table_raises(tmp_path, name, message):
    with pytest.raises(study.StudyError, match=message):
        study.load(case_folder(tmp_path, name))


def test_garbled_table_beside_a_good_one_raises(tmp_path):
    with pytest.raises(study.StudyError):
        study.load(case_folder(tmp_path, "study_good.csv", "study_nan.csv"))


def test_two_tables_of_one_corner_raise(tmp_path):
    shutil.copy(CASES / "study_good.csv", tmp_path / "copy.csv")
    with pytest.raises(study.StudyError, match="second table"):
        study.load(case_folder(tmp_path, "study_good.csv"))


def test_missing_ngspice_raises_and_writes_nothing(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SpiceError):
        study.run_study(tmp_path / "out", subset=True, jobs=1)
    assert not list(tmp_path.rglob("*.csv"))


# Subset tables from ngspice

def test_subset_holds_both_models_at_tt_27(subset):
    assert subset.corners() == {(NFET, "tt", 27), ("pfet_01v8_lvt", "tt", 27)}


def test_subset_grid_point_is_exact(subset):
    rows = subset_rows(NFET)
    for row in rows[[0, len(rows) // 3, -1]]:
        point = subset.point(NFET, "tt", 27, row[0], row[3], row[1], row[2])
        assert [getattr(point, name) for name in study.COLUMNS] == list(row)


@pytest.mark.parametrize("model", [NFET, "pfet_01v8_lvt"])
def test_subset_gm_id_falls_with_density(model):
    rows = subset_rows(model)
    for bias in {tuple(row[:3]) for row in rows}:
        run = rows[np.all(rows[:, :3] == bias, axis=1)]
        run = run[np.argsort(run[:, 3])]
        assert len(run) >= 2
        assert np.all(np.diff(run[:, study.COLUMNS.index("gm_id")]) < 0), f"{model} at {bias}"


@pytest.mark.parametrize("vds, vsb", [(0.81, 0.0), (0.5, 0.1), (0.99, 1.5)])
def test_subset_density_for_round_trip(subset, vds, vsb):
    for gm_id in (6.0, 12.0, 20.0):
        density = subset.density_for(NFET, "tt", 27, 2, vds, vsb, gm_id=gm_id)
        assert subset.point(NFET, "tt", 27, 2, density, vds, vsb).gm_id == pytest.approx(gm_id, rel=1e-9)
    # The table keeps the densities that every VDS of the study reaches, and at
    # 0.1 V the densities above about VGS = 0.87 V are out of reach
    for vgs in (0.55, 0.7, 0.85):
        density = subset.density_for(NFET, "tt", 27, 2, vds, vsb, vgs_v=vgs)
        assert subset.point(NFET, "tt", 27, 2, density, vds, vsb).vgs_v == pytest.approx(vgs, rel=1e-9)


def test_subset_length_and_density_outside_raise(subset):
    with pytest.raises(study.StudyError, match="not a tabulated length"):
        subset.point(NFET, "tt", 27, 3, 1e-6, 0.81)
    low, high = study.read_settings()["density_a_per_um"]
    for density in (low * 0.999, high * 1.001):
        with pytest.raises(study.StudyError, match="outside the table"):
            subset.point(NFET, "tt", 27, 0.5, density, 0.81)


# Hand check against separate ngspice runs

HAND_CHECK = """* study hand check: gm/ID with the drain current forced, noise at W and 2W
.lib {library} tt
.temp 27
Vref dref 0 {vds}
Ia 0 da {current_a}
Ea ga 0 da dref 1000
Xa da ga 0 0 sky130_fd_pr__nfet_01v8_lvt w={width:g} l={length:g} nf={fingers}
Vg g 0 dc {vgs} ac 1
Vd d 0 {vds}
Vsenseb d db 0
Vsensec d dc 0
Xb db g 0 0 sky130_fd_pr__nfet_01v8_lvt w={width:g} l={length:g} nf={fingers}
Xc dc g 0 0 sky130_fd_pr__nfet_01v8_lvt w={double:g} l={length:g} nf={double_fingers}
Hb nb 0 Vsenseb 1
Hc nc 0 Vsensec 1
.control
op
let gm_a = @m.xa.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_a = @m.xa.msky130_fd_pr__nfet_01v8_lvt[id]
let id_b = @m.xb.msky130_fd_pr__nfet_01v8_lvt[id]
let id_c = @m.xc.msky130_fd_pr__nfet_01v8_lvt[id]
print gm_a id_a id_b id_c
noise v(nb) Vg lin 2 1e4 1e7
setplot noise1
let noise_b = inoise_spectrum[0]
print noise_b
destroy all
noise v(nc) Vg lin 2 1e4 1e7
setplot noise1
let noise_c = inoise_spectrum[0]
print noise_c
.endc
.end
"""


def test_subset_against_separate_runs(subset, tmp_path):
    """gm/ID at 3e-6 A/um, between grid points, with the drain current forced by a
    loop on the gate, within 2 %. The 10 kHz noise times W at 1e-6 A/um, a grid
    point, at W and at 2W on the table's VGS, within 5 % of the table."""
    settings = study.read_settings()
    length, vds = 1, 0.81
    width = settings["finger_width_um"] * study.FINGERS
    forced, density = 3e-6, 1e-6
    noise_point = subset.point(NFET, "tt", 27, length, density, vds)
    deck = HAND_CHECK.format(
        library=spice.model_library("tt"), vds=vds, current_a=forced * width, width=width,
        length=length, fingers=study.FINGERS, vgs=noise_point.vgs_v, double=2 * width,
        double_fingers=2 * study.FINGERS)
    figures = spice.read_figures(spice.run(deck, tmp_path), ["gm_a", "id_a", "id_b", "id_c", "noise_b", "noise_c"])

    assert figures["id_a"] == pytest.approx(forced * width, rel=1e-3)
    gm_id = figures["gm_a"] / figures["id_a"]
    assert subset.point(NFET, "tt", 27, length, forced, vds).gm_id == pytest.approx(gm_id, rel=0.02)

    assert figures["id_b"] / width == pytest.approx(density, rel=0.01)
    assert figures["id_c"] / (2 * width) == pytest.approx(density, rel=0.01)
    at_w = figures["noise_b"] ** 2 * width
    at_2w = figures["noise_c"] ** 2 * 2 * width
    assert at_2w == pytest.approx(at_w, rel=0.05)
    for measured in (at_w, at_2w):
        assert noise_point.noise_10k_v2_um == pytest.approx(measured, rel=0.05)
        assert math.isfinite(measured)
