"""The input stage's study benches at tt, and their sizing reader and parsers."""

import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from tilemint import input_stage, spice
from tilemint.input_stage import MID, VCM_STEPS, InputStageError

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "opamp" / "sizing.toml"
PROCESS, TEMP_C = "tt", 27.0

GM_TOLERANCE = 0.05
MID_TAIL_TOLERANCE = 0.03
RAIL_TAIL_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def sizes():
    return input_stage.load_sizes(SIZING)


def device_gm_deck(sizes):
    """One mn_in and one mp_in at id_ua each, gates at VDD/2 and drains at the
    folding-node voltages, as one device of each pair sits in the stage."""
    vdd = sizes.vdd_v
    nfet, pfet = sizes.devices["mn_in"], sizes.devices["mp_in"]
    return "\n".join([
        "* single input devices for the input-stage Gm check",
        f".lib {spice.model_library(PROCESS)} {PROCESS}",
        f".temp {TEMP_C}",
        f"Vdd vdd 0 {vdd}",
        f"Vg g 0 {vdd / 2}",
        f"Vdn dn 0 {vdd - sizes.fold_top_v}",
        f"Vdp dp 0 {sizes.fold_bottom_v}",
        f"Xn dn g sn 0 sky130_fd_pr__nfet_01v8_lvt w={nfet.w} l={nfet.l} nf={nfet.nf}",
        f"In sn 0 {nfet.id_ua}u",
        f"Xp dp g sp sp sky130_fd_pr__pfet_01v8_lvt w={pfet.w} l={pfet.l} nf={pfet.nf}",
        f"Ip vdd sp {pfet.id_ua}u",
        ".control",
        "op",
        "let gm_n = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6",
        "let gm_p = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6",
        'echo "gm_n_us = $&gm_n"',
        'echo "gm_p_us = $&gm_p"',
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def runs(sizes, tmp_path_factory):
    """The three variants' sweeps, the quasi-static ramp and the single-device
    run at tt, three at a time."""
    base = tmp_path_factory.mktemp("input_stage")
    jobs = {variant: (input_stage.sweep, sizes, PROCESS, TEMP_C, sizes.vdd_v, variant, base / variant)
            for variant in input_stage.VARIANTS}
    jobs["ramp"] = (input_stage.ramp_dc, sizes, PROCESS, TEMP_C, sizes.vdd_v, base / "ramp")
    jobs["devices"] = (lambda: spice.read_figures(spice.run(device_gm_deck(sizes), base / "devices"),
                                                  ["gm_n_us", "gm_p_us"]),)
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# Simulated stage

def test_plain_gm_is_the_sum_of_one_device_of_each_pair(runs):
    single = runs["devices"]["gm_n_us"] + runs["devices"]["gm_p_us"]
    stage = runs["plain"].gm_us[MID]
    assert abs(stage / single - 1) <= GM_TOLERANCE, f"Gm at VDD/2 {stage:.1f} uS, single devices {single:.1f} uS"


@pytest.mark.parametrize("tail", ["tail_n_ua", "tail_p_ua"])
def test_flat_tails_at_mid_supply_are_i0(runs, sizes, tail):
    value = getattr(runs["flat"], tail)[MID]
    assert abs(value / sizes.i0_ua - 1) <= MID_TAIL_TOLERANCE, f"{tail} at VDD/2 is {value:.2f} uA, I0 {sizes.i0_ua:g} uA"


@pytest.mark.parametrize("tail, index, ccda", [("tail_n_ua", -1, 1), ("tail_p_ua", 0, 2)], ids=["nmos_at_vdd", "pmos_at_0v"])
def test_flat_rail_end_tail_is_one_plus_k_i0(runs, sizes, tail, index, ccda):
    value = getattr(runs["flat"], tail)[index]
    full = (1 + sizes.drawn_gain(ccda)) * sizes.i0_ua
    assert sizes.i0_ua <= value <= full, f"{tail} at the rail is {value:.2f} uA, outside I0 to (1 + K) I0 = {full:.2f} uA"
    assert abs(value / full - 1) <= RAIL_TAIL_TOLERANCE, f"{tail} at the rail is {value:.2f} uA, (1 + K) I0 = {full:.2f} uA"


@pytest.mark.parametrize("tail, index", [("tail_n_ua", -1), ("tail_p_ua", 0)], ids=["nmos_at_vdd", "pmos_at_0v"])
def test_ratio1_rail_end_tail_is_one_plus_f_i0(runs, sizes, tail, index):
    value = getattr(runs["ratio1"], tail)[index]
    expected = (1 + sizes.replica_fraction) * sizes.i0_ua
    assert abs(value / expected - 1) <= RAIL_TAIL_TOLERANCE, f"{tail} at the rail is {value:.2f} uA, (1 + f) I0 = {expected:.2f} uA"


def test_quasi_static_ramp_ends_on_the_sweep_operating_point(runs, sizes):
    ramp = runs["ramp"]
    assert len(ramp.vdd_v) == 101
    assert ramp.vdd_v[0] == pytest.approx(0.8, abs=1e-6)
    assert ramp.vdd_v[-1] == pytest.approx(sizes.vdd_v, abs=1e-6)
    assert ramp.tail_n_ua[-1] == pytest.approx(runs["flat"].tail_n_ua[MID], rel=0.005)
    assert ramp.tail_p_ua[-1] == pytest.approx(runs["flat"].tail_p_ua[MID], rel=0.005)


# Sizing file

def _write(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def _drop_table(text, name):
    start = text.index(f"[device.{name}]")
    end = text.find("\n[", start + 1)
    return text[:start] + (text[end + 1:] if end >= 0 else "")


def _set_field(text, name, field, value):
    start = text.index(f"[device.{name}]")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    table = "\n".join(f"{field} = {value}" if line.startswith(f"{field} =") else line
                      for line in text[start:end].split("\n"))
    return text[:start] + table + text[end:]


def _drop_field(text, name, field):
    start = text.index(f"[device.{name}]")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    table = "\n".join(line for line in text[start:end].split("\n") if not line.startswith(f"{field} ="))
    return text[:start] + table + text[end:]


def _drop_design_key(text, key):
    changed, count = re.subn(rf"^{key} = .*\n", "", text, count=1, flags=re.M)
    assert count == 1, f"no {key} line in {SIZING}"
    return changed


def _units_total(text, ccda):
    return sum(tomllib.loads(text)["design"][f"ccda{ccda}_units"])


def test_sizing_reads_the_design(sizes):
    design = tomllib.loads(SIZING.read_text())["design"]
    diode, output = design["ccda1_units"]
    assert sizes.devices["ccda1_unit"].count == diode + output
    assert sizes.drawn_gain(1) == pytest.approx(design["k1"], abs=1e-4)
    assert sizes.drawn_gain(2) == pytest.approx(design["k2"], abs=1e-4)
    assert sizes.drawn_gain(2, "ratio1") == pytest.approx(sizes.devices["ccda2_ref"].id_ua / design["i0_ua"])
    assert sizes.devices["ccda1_ref_cascode"].id_ua == sizes.devices["ccda1_ref"].id_ua


@pytest.mark.parametrize("change, message", [
    (lambda text: _drop_table(text, "ccda2_unit"), "device.ccda2_unit"),
    (lambda text: _drop_table(text, "mn_in"), "device.mn_in"),
    (lambda text: _drop_table(text, "ccda1_ref_cascode"), "device.ccda1_ref_cascode"),
    (lambda text: _drop_design_key(text, "k2"), "k2"),
    (lambda text: _drop_design_key(text, "ccda_cascode_vds_v"), "ccda_cascode_vds_v"),
    (lambda text: re.sub(r"^ccda1_units = \[(\d+), \d+\]", r"ccda1_units = [\1]", text, flags=re.M), "ccda1_units"),
    (lambda text: _set_field(text, "mp_tail", "id_ua", '"20"'), "id_ua"),
    (lambda text: _drop_field(text, "ccda1_unit", "id_ua"), "id_ua"),
    (lambda text: _set_field(text, "ccda1_unit", "count", _units_total(text, 1) - 1), "count"),
    (lambda text: _set_field(text, "ccda2_unit", "count", _units_total(text, 2) + 1), "count"),
    (lambda text: _set_field(text, "mn_tail", "model", '"pfet_01v8_lvt"'), "nfet_01v8_lvt"),
    (lambda text: _set_field(text, "ccda2_cascode", "l", 0.345), "0.35"),
    (lambda text: text.replace("[design]", "[design"), "TOML"),
], ids=["no_device_unit", "no_device_pair", "no_reference_cascode", "no_key", "no_cascode_vds", "units_short",
        "id_text", "no_field", "count_one_short", "count_one_over", "wrong_model", "pfet_l_0_345", "bad_toml"])
def test_sizing_faults_are_refused(tmp_path, change, message):
    text = SIZING.read_text()
    changed = change(text)
    assert changed != text, "the fault left the sizing file as it was"
    path = _write(tmp_path, changed)
    with pytest.raises(InputStageError, match=message):
        input_stage.load_sizes(path)


def test_pfet_length_at_its_limit_loads(tmp_path):
    path = _write(tmp_path, _set_field(SIZING.read_text(), "ccda2_cascode", "l", 0.35))
    assert input_stage.load_sizes(path).devices["ccda2_cascode"].l == 0.35


def test_missing_sizing_file_is_refused(tmp_path):
    with pytest.raises(InputStageError):
        input_stage.load_sizes(tmp_path / "absent.toml")


# Parsers, on written-out text

def _sweep_text(vdd_v=1.8, points=VCM_STEPS + 1):
    lines = ["Note: Simulation executed from .control section", f"points = {points}"]
    for index in range(points):
        lines += [f"vcm_v_{index} = {vdd_v * index / VCM_STEPS:.6g}", f"tail_n_ua_{index} = 20.1",
                  f"tail_p_ua_{index} = 1.9871E+01", f"replica_n_ua_{index} = 5", f"replica_p_ua_{index} = 4.9"]
    lines += [f"gm_us_{index} = {300 + index}" for index in range(VCM_STEPS + 1)]
    return "\n".join(lines) + "\n"


def test_sweep_parser_reads_ngspice_numbers():
    result = input_stage.parse_sweep(_sweep_text(), PROCESS, TEMP_C, 1.8, "flat")
    assert result.vcm_v[-1] == pytest.approx(1.8)
    assert result.tail_p_ua[3] == pytest.approx(19.871)
    assert result.gm_us[MID] == 300 + MID
    assert len(result.replica_n_ua) == VCM_STEPS + 1


@pytest.mark.parametrize("text", [
    _sweep_text().replace("tail_n_ua_7 = 20.1\n", ""),
    _sweep_text().replace("tail_n_ua_7 = 20.1\n", "tail_n_ua_7 = \n"),
    _sweep_text().replace("tail_n_ua_7 = 20.1\n", "tail_n_ua_7 = abc\n"),
    _sweep_text().replace("tail_n_ua_7 = 20.1\n", "tail_n_ua_7 = nan\n"),
    _sweep_text().replace("tail_n_ua_7 = 20.1\n", "tail_n_ua_7 = $&value\n"),
    _sweep_text().replace("gm_us_36 = 336\n", ""),
    _sweep_text().replace("gm_us_36 = 336\n", "gm_us_36 = 336 uS\n"),
    _sweep_text() + "gm_us_3 = 303\n",
    _sweep_text().replace(f"points = {VCM_STEPS + 1}", f"points = {VCM_STEPS}"),
    _sweep_text().replace("points = 37\n", ""),
    _sweep_text(vdd_v=1.62),
    "",
], ids=["missing", "empty", "text", "nan", "unexpanded", "no_gm", "gm_unit", "repeated", "count",
        "no_count", "wrong_vcm", "nothing"])
def test_sweep_parser_rejects_garbled_output(text):
    with pytest.raises(InputStageError):
        input_stage.parse_sweep(text, PROCESS, TEMP_C, 1.8, "flat")


def _transient_text(count):
    lines = [f"points = {count}"]
    for index in range(count):
        lines += [f"time_us_{index} = {index * 0.01:.6g}", f"vdd_v_{index} = 1.8",
                  f"tail_n_ua_{index} = 20", f"tail_p_ua_{index} = 21"]
    return "\n".join(lines + ["op_tail_n_ua = 20", "op_tail_p_ua = 21"]) + "\n"


def test_transient_parser_needs_every_point_and_the_operating_point():
    _, stop_us, count = input_stage.transient_times(10.0)
    assert (stop_us, count) == (15.0, 1501)
    run = input_stage.parse_ramp_transient(_transient_text(count), PROCESS, TEMP_C, 10.0)
    assert run.end_tail_p_ua == 21 and run.op_tail_n_ua == 20
    with pytest.raises(InputStageError):
        input_stage.parse_ramp_transient(_transient_text(count - 1), PROCESS, TEMP_C, 10.0)
    with pytest.raises(InputStageError):
        input_stage.parse_ramp_transient(_transient_text(count).replace("op_tail_p_ua = 21\n", ""), PROCESS, TEMP_C, 10.0)


# Figures

@pytest.mark.parametrize("vdd_v, count", [(1.8, 101), (1.62, 83), (1.98, 119), (1.985, 120), (0.8, 1)])
def test_ramp_points_end_on_the_supply(vdd_v, count):
    assert input_stage.ramp_points(vdd_v) == count


def test_ramp_below_its_start_is_refused():
    with pytest.raises(InputStageError):
        input_stage.ramp_points(0.79)


def _gm(high, low):
    gm = np.full(VCM_STEPS + 1, 400.0)
    gm[2], gm[30] = 400.0 * (1 + high), 400.0 * (1 - low)
    return gm


@pytest.mark.parametrize("high, low", [(0.2, 0.3), (0.3, 0.2)])
def test_spread_takes_the_larger_deviation_either_way(high, low):
    assert input_stage.spread_pct(_gm(high, low)) == pytest.approx(30.0)
    assert input_stage.swing(_gm(high, low)) == pytest.approx((1 + high) / (1 - low))


@pytest.mark.parametrize("gm", [np.full(VCM_STEPS, 400.0), np.append(np.full(VCM_STEPS, 400.0), np.nan),
                                np.zeros(VCM_STEPS + 1)], ids=["short", "nan", "zero"])
def test_spread_refuses_bad_input(gm):
    with pytest.raises(InputStageError):
        input_stage.spread_pct(gm)


def test_tail_on_the_rising_supply_or_none_where_not_reached():
    run = input_stage.RampRun(
        process=PROCESS, temp_c=TEMP_C, ramp_us=10.0, time_us=np.array([0.0, 5.0, 10.0, 15.0]),
        vdd_v=np.array([0.0, 0.9, 1.8, 1.8]), tail_n_ua=np.array([0.0, 9.0, 20.0, 30.0]),
        tail_p_ua=np.zeros(4), end_tail_n_ua=30.0, end_tail_p_ua=0.0, op_tail_n_ua=20.0, op_tail_p_ua=0.0)
    assert input_stage.rising_value(run, run.tail_n_ua, 1.35) == pytest.approx(14.5)
    assert input_stage.rising_value(run, run.tail_n_ua, 1.8) == pytest.approx(20.0)
    assert input_stage.rising_value(run, run.tail_n_ua, 1.81) is None


# Tail ceilings on the supply ramp

def _ramp_run(tail_n, tail_p, ramp_us=10.0):
    """A ramp run of len(tail_n) points, VDD rising to 1.8 V at the midpoint and held."""
    count = len(tail_n)
    time_us = np.linspace(0.0, 2 * ramp_us, count)
    return input_stage.RampRun(
        process=PROCESS, temp_c=TEMP_C, ramp_us=ramp_us, time_us=time_us, vdd_v=np.minimum(1.8, 1.8 * time_us / ramp_us),
        tail_n_ua=np.asarray(tail_n, dtype=float), tail_p_ua=np.asarray(tail_p, dtype=float),
        end_tail_n_ua=float(tail_n[-1]), end_tail_p_ua=float(tail_p[-1]), op_tail_n_ua=20.0, op_tail_p_ua=20.0)


def _hump(peak, at=3, count=9, level=20.0):
    values = np.full(count, level)
    values[at] = peak
    return values


@pytest.mark.parametrize("k1, k2", [(0.5, 2.0), (2.0, 0.5)], ids=["pmos_higher", "nmos_higher"])
def test_ceilings_take_k1_for_the_nmos_tail_and_k2_for_the_pmos_tail(sizes, k1, k2):
    here = replace(sizes, k1=k1, k2=k2)
    peaks = {peak.tail: peak for peak in input_stage.ramp_peaks(_ramp_run(_hump(25.0), _hump(21.0)), here)}
    assert peaks["NMOS"].ceiling_ua == pytest.approx((1 + k1) * sizes.i0_ua)
    assert peaks["PMOS"].ceiling_ua == pytest.approx((1 + k2) * sizes.i0_ua)
    assert (peaks["NMOS"].peak_ua, peaks["PMOS"].peak_ua) == (25.0, 21.0)


@pytest.mark.parametrize("k1, k2", [(0.5, 2.0), (2.0, 0.5)], ids=["pmos_higher", "nmos_higher"])
@pytest.mark.parametrize("tail", ["NMOS", "PMOS"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_tail_just_past_its_ceiling_fails(sizes, k1, k2, tail, past):
    """The tail under test sits 0.1 % inside or past its ceiling, the other at I0,
    with either ceiling the higher."""
    here = replace(sizes, k1=k1, k2=k2)
    ceiling = (1 + (k1 if tail == "NMOS" else k2)) * sizes.i0_ua
    tested, other = _hump(ceiling * (1.001 if past else 0.999)), _hump(sizes.i0_ua)
    run = _ramp_run(tested, other) if tail == "NMOS" else _ramp_run(other, tested)
    peaks = input_stage.ramp_peaks(run, here)
    if not past:
        input_stage.check_peaks(peaks, "ss_hot", 10.0)
        return
    with pytest.raises(InputStageError, match=rf"^{tail} tail at ss_hot on the 10 us ramp reaches [\d.]+ uA at [\d.]+ us, above"):
        input_stage.check_peaks(peaks, "ss_hot", 10.0)


def test_both_tails_past_are_both_named(sizes):
    run = _ramp_run(_hump(2 * (1 + sizes.k1) * sizes.i0_ua), _hump(2 * (1 + sizes.k2) * sizes.i0_ua))
    with pytest.raises(InputStageError, match="NMOS tail at ff_cold on the 10 ms ramp .*; PMOS tail at ff_cold on the 10 ms ramp"):
        input_stage.check_peaks(input_stage.ramp_peaks(run, sizes), "ff_cold", 10000.0)


@pytest.mark.parametrize("first, second", [(30.0, 25.0), (25.0, 30.0)], ids=["first_larger", "second_larger"])
def test_peak_is_the_largest_point_and_where_it_falls(sizes, first, second):
    values = _hump(first, at=2)
    values[6] = second
    run = _ramp_run(values, values[::-1].copy())
    peaks = {peak.tail: peak for peak in input_stage.ramp_peaks(run, sizes)}
    at = 2 if first > second else 6
    assert peaks["NMOS"].peak_ua == 30.0
    assert (peaks["NMOS"].time_us, peaks["NMOS"].vdd_v) == (run.time_us[at], run.vdd_v[at])
    assert peaks["PMOS"].peak_ua == 30.0 and peaks["PMOS"].time_us == run.time_us[8 - at]


@pytest.mark.parametrize("change", [
    {"tail_p_ua": None}, {"tail_n_ua": np.array([])}, {"tail_n_ua": _hump(np.nan)}, {"tail_p_ua": np.full(8, 20.0)},
    {"vdd_v": None}, {"time_us": np.full(10, 1.0)},
], ids=["no_pmos_series", "empty_nmos_series", "nan", "short", "no_vdd", "long_time"])
def test_missing_or_garbled_ramp_series_fails(sizes, change):
    run = replace(_ramp_run(_hump(20.0), _hump(20.0)), **change)
    with pytest.raises(InputStageError):
        input_stage.ramp_peaks(run, sizes)


def _fake_sweep(sizes, process, temp_c, vdd_v, variant, folder):
    flat = np.full(VCM_STEPS + 1, 20.0)
    return input_stage.Sweep(process=process, temp_c=temp_c, vdd_v=vdd_v, variant=variant,
                             vcm_v=vdd_v * np.arange(VCM_STEPS + 1) / VCM_STEPS, gm_us=np.full(VCM_STEPS + 1, 300.0),
                             tail_n_ua=flat, tail_p_ua=flat, replica_n_ua=flat / 4, replica_p_ua=flat / 4)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_command_fails_on_a_tail_past_its_ceiling(sizes, tmp_path, monkeypatch, capsys, past):
    """The whole command with stand-in runs: one PMOS tail at ss_hot on the 10 us
    ramp sits 0.1 % inside or past its ceiling."""
    ceiling = (1 + sizes.k2) * sizes.i0_ua

    def fake_ramp(sizes, process, temp_c, vdd_v, ramp_us, folder):
        peak = ceiling * (1.001 if past else 0.999) if (process, ramp_us) == ("ss", 10.0) else 25.0
        return _ramp_run(_hump(22.0), _hump(peak), ramp_us)

    monkeypatch.setattr(input_stage, "sweep", _fake_sweep)
    monkeypatch.setattr(input_stage, "ramp_transient", fake_ramp)
    monkeypatch.setattr(input_stage, "_plot_gm", lambda *arguments: None)
    monkeypatch.setattr(input_stage, "_plot_ramps", lambda *arguments: None)
    code = input_stage.main([str(SIZING), "--out", str(tmp_path / "doc"), "--build", str(tmp_path / "build")])
    output = capsys.readouterr()
    assert f"| ss_hot | 10 us | PMOS | {ceiling * (1.001 if past else 0.999):.2f} |" in output.out
    if past:
        assert code == 1
        assert output.err.startswith("input stage: PMOS tail at ss_hot on the 10 us ramp reaches")
    else:
        assert code == 0 and output.err == ""
