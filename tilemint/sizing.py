"""Hand sizing of the op-amp: design equations over the device study, and the budgets that refuse a sizing."""

import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from scipy.optimize import brentq

from tilemint import study
from tilemint.tech import kit_root

BOLTZMANN = 1.380649e-23
TRIM_CENTRE = 32  # code that injects nothing; the array spans 0 to 63 LSB against 32


class SizingRefused(ValueError):
    """A budget is broken. `budget` names it."""

    def __init__(self, budget, message):
        self.budget = budget
        super().__init__(f"{budget}: {message}")


class SizingError(ValueError):
    """The targets or the kit data cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd_v: float
    passives: str = "typical"  # the kit's resistors and capacitors, both low, typical or high


# The five corners of the lock and the project's two, as signoff/opamp.toml runs them
CI_CORNERS = (
    Corner("tt", "tt", 27, 1.8),
    Corner("ss_hot", "ss", 85, 1.62),
    Corner("ff_cold", "ff", -40, 1.98),
    Corner("ss_cold_rc_high", "ss", -40, 1.62, "high"),
    Corner("ff_hot_rc_low", "ff", 85, 1.98, "low"),
    Corner("ss_hot_rc_low", "ss", 85, 1.62, "low"),
    Corner("ff_hot_low_rc_high", "ff", 85, 1.62, "high"),
)
CROSSINGS = (
    Corner("ss_cold_low", "ss", -40, 1.62),
    Corner("ff_hot_low", "ff", 85, 1.62),
    Corner("ss_hot_rc_high", "ss", 85, 1.62, "high"),
    Corner("ff_cold_rc_low", "ff", -40, 1.98, "low"),
    Corner("ff_cold_rc_high", "ff", -40, 1.98, "high"),
)
PASSIVES = ("typical", "low", "high")


def corner_grid(processes=("tt", "ss", "ff"), temps=(-40, 27, 85), supplies=(1.62, 1.8, 1.98), passives=("typical",)):
    """Every process, temperature, supply and passive setting, the named corners keeping
    their names. A corner with low or high passives is called after its typical one
    with `_rc_low` or `_rc_high` added, unless it is named."""
    named = {(c.process, c.temp_c, c.vdd_v, c.passives): c for c in CI_CORNERS + CROSSINGS}
    grid = []
    for setting in passives:
        for process in processes:
            for temp in temps:
                for vdd in supplies:
                    key = (process, temp, vdd, setting)
                    label = named[key[:3] + ("typical",)].name if key[:3] + ("typical",) in named else (
                        f"{process}_{'m' if temp < 0 else ''}{abs(temp)}_{vdd:.2f}".replace(".", "v"))
                    if setting != "typical":
                        label += f"_rc_{setting}"
                    grid.append(named.get(key, Corner(label, process, temp, vdd, setting)))
    return grid


def box_extremes(corners):
    """The operating box's extreme corners among `corners`: both supplies, both
    temperature ends, every process and passive setting."""
    return [c for c in corners if c.vdd_v in (1.62, 1.98) and c.temp_c in (-40, 85)]


def mos_key(corner):
    """What the device study and the input-stage runs see of a corner: the passives
    move only the bias current and the Miller capacitance."""
    return (corner.process, corner.temp_c, corner.vdd_v)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int
    count: int
    id_ua: float
    vds: str = "rail"
    about: str = ""

    @property
    def density(self):
        return self.id_ua * 1e-6 / self.w


# Reading the kit and the targets

def mismatch_coefficients(path=None):
    """A_VT per device (V um) of the two lvt models, from the kit's sw_mm_vth0 parameters."""
    path = Path(path) if path else kit_root() / "libs.tech/combined/continuous/models_global.spice"
    if not path.is_file():
        raise SizingError(f"the kit's global model parameters are missing: {path}")
    text = path.read_text()
    found = {}
    for model in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        key = f"sw_mm_vth0_sky130_fd_pr__{model}"
        for line in text.splitlines():
            fields = line.replace("+", " ").split("=")
            if len(fields) >= 2 and fields[0].strip() == key:
                try:
                    found[model] = float(fields[1].split(";")[0])
                except ValueError as error:
                    raise SizingError(f"unreadable {key} in {path}: {line!r}") from error
        if model not in found:
            raise SizingError(f"{key} not found in {path}")
    return found


def load_targets(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"targets file is missing: {path}")
    try:
        targets = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"targets file {path} is not TOML: {error}") from error
    for section in ("budget", "design", "group"):
        if section not in targets:
            raise SizingError(f"targets file {path} has no [{section}] table")
    return targets


# Device figures at a corner

def vds_of(device, corner):
    return 0.3 if device.vds == "rail" else corner.vdd_v / 2


def operating(table, device, corner, id_ua=None, vsb_v=0.0, vds_v=None):
    """The study point of `device` at `corner`, at its own current or at `id_ua`, and at
    its group's VDS or at `vds_v`."""
    current = device.id_ua if id_ua is None else id_ua
    density = current * 1e-6 / device.w
    vds = vds_of(device, corner) if vds_v is None else vds_v
    return table.point(device.model, corner.process, corner.temp_c, device.l, density, vds, vsb_v)


def gm_us(table, device, corner, id_ua=None, vsb_v=0.0):
    current = device.id_ua if id_ua is None else id_ua
    return operating(table, device, corner, current, vsb_v).gm_id * current


def width_for(table, model, l, gm_id, id_ua, vds_v, vsb_v=0.0, corner=CI_CORNERS[0]):
    """Width (um) that puts `id_ua` at `gm_id` at tt."""
    density = table.density_for(model, corner.process, corner.temp_c, l, vds_v, vsb_v, gm_id=gm_id)
    return id_ua * 1e-6 / density


def fingers(w, finger_um=2.0, multiple=1):
    """Finger count near `finger_um` a finger, rounded up to `multiple`, and the width
    rounded so that each finger is on the 5 nm grid."""
    nf = max(multiple, multiple * math.ceil(w / finger_um / multiple - 1e-9))
    per_finger = max(0.42, round(w / nf / 0.005) * 0.005)
    return nf, round(per_finger * nf, 3)


# Constant gm

def constant_gm_k(gm_side, gm_mid, i0_ua, k_max=8.0):
    """K with gm_side((1 + K) I0) = gm_mid. `gm_side` takes a tail current in uA and
    returns the pair's gm (each device at half the tail). A gm that is NaN, infinite
    or not positive, from either side, raises SizingError, because the study has no
    point there and any K found past it would be wrong."""
    if not (math.isfinite(gm_mid) and gm_mid > 0):
        raise SizingError(f"the gm of both pairs is {_figure(gm_mid)} uS, not a positive number")

    def error(k):
        tail = (1 + k) * i0_ua
        gm = gm_side(tail)
        if not (math.isfinite(gm) and gm > 0):
            raise SizingError(f"one pair's gm is {_figure(gm)} uS at a tail of {tail:.4g} uA, not a positive number")
        return gm - gm_mid

    if error(0.0) >= 0:
        raise SizingRefused("constant gm", f"one pair alone already gives {gm_side(i0_ua):.1f} uS against {gm_mid:.1f} uS for both")
    if error(k_max) < 0:
        raise SizingRefused("constant gm", f"no K up to {k_max} brings one pair to {gm_mid:.1f} uS")
    return brentq(error, 0.0, k_max, xtol=1e-6)


def _figure(value):
    return "NaN" if isinstance(value, float) and math.isnan(value) else repr(value)


def worst_deviation(k, sides, i0_ua):
    """Largest |gm_side((1 + k) I0) / gm_mid - 1| over (gm_side, gm_mid) pairs, one a corner."""
    return max(abs(gm_side((1 + k) * i0_ua) / gm_mid - 1) for gm_side, gm_mid in sides)


def minimax_k(sides, i0_ua, k_low=0.5, k_high=4.0, steps=351):
    """The K on a fine grid that minimises the worst deviation over corners."""
    best = None
    for index in range(steps):
        k = k_low + (k_high - k_low) * index / (steps - 1)
        deviation = worst_deviation(k, sides, i0_ua)
        if best is None or deviation < best[1]:
            best = (k, deviation)
    return best


def ccda_units(k, fraction, max_units=32):
    """M:N unit counts with fraction x N / M nearest to k. Both counts odd is
    refused, because then the two groups cannot share one centroid in a row."""
    best = None
    for m in range(1, 9):
        for n in range(1, max_units + 1):
            if m % 2 and n % 2:
                continue
            error = abs(fraction * n / m - k)
            key = (round(error, 4), m + n)
            if best is None or key < best[0]:
                best = (key, m, n)
    _, m, n = best
    return m, n, fraction * n / m


# Compensation, output pole, slew

def miller_cc_pf(gm_us_value, gbw_mhz):
    return gm_us_value * 1e-6 / (2 * math.pi * gbw_mhz * 1e6) * 1e12


def gbw_mhz(gm_us_value, cc_pf):
    return gm_us_value * 1e-6 / (2 * math.pi * cc_pf * 1e-12) / 1e6


def output_pole_mhz(gm_out_us, load_pf, gate_pf):
    """gm_out / (2 pi (CL + gate load)), the second pole of the Miller loop."""
    return gm_out_us * 1e-6 / (2 * math.pi * (load_pf + gate_pf) * 1e-12) / 1e6


def check_output_pole(pole_mhz, gbw, ratio, where):
    if pole_mhz < ratio * gbw:
        raise SizingRefused("output pole", f"{pole_mhz:.2f} MHz is below {ratio} x GBW ({ratio * gbw:.2f} MHz) at {where}")


def slew_vus(i0_ua, cc_pf):
    return 2 * i0_ua * 1e-6 / (cc_pf * 1e-12) / 1e6


# Input overlap

def overlap_v(vgs_n, vdsat_tail_n, vsg_p, vdsat_tail_p, vdd):
    """Width of the common-mode range where both pairs run: the PMOS pair's top
    (VDD - VSGp - VDSAT) minus the NMOS pair's bottom (VGSn + VDSAT)."""
    return (vdd - vsg_p - vdsat_tail_p) - (vgs_n + vdsat_tail_n)


def check_overlap(overlap, where):
    if overlap <= 0:
        raise SizingRefused("input overlap", f"the pairs leave a gap of {-overlap * 1e3:.1f} mV at {where}")


# Tail currents

def tail_max_ratio(i0_ua, *currents):
    return max(max(values) for values in currents) / i0_ua


def check_tails(i0_ua, k, tail_ua, running, mid_ua, tolerance, where):
    """`tail_ua`: a pair's tail over common mode (or supply). The tail may never pass
    (1 + K) I0. Wherever the pair runs (`running` true) it must carry I0, less the
    `tolerance` that the mid-supply rule gives the tail mirror's own error, and at
    VDD/2 (`mid_ua`, None where not applicable) it must be within `tolerance` of I0."""
    ceiling = (1 + k) * i0_ua
    floor = (1 - tolerance) * i0_ua
    for value, on in zip(tail_ua, running):
        if value > ceiling:
            raise SizingRefused("tail current", f"{value:.2f} uA passes (1 + K) I0 = {ceiling:.2f} uA at {where}")
        if on and value < floor:
            raise SizingRefused("tail current", f"{value:.2f} uA is below I0 less {tolerance:.0%} ({floor:.2f} uA) where the pair runs, at {where}")
    if mid_ua is not None and abs(mid_ua / i0_ua - 1) > tolerance:
        raise SizingRefused("tail current", f"{mid_ua:.2f} uA at VDD/2 is more than {tolerance:.0%} from I0 at {where}")


# Class-AB stack and output headroom

def class_ab_stack_v(vgs_out, vgs_float, vdsat_source):
    return vgs_out + vgs_float + vdsat_source


def check_stack(stack_v, vdd_v, margin_v, where):
    if stack_v > vdd_v - margin_v + 1e-12:
        raise SizingRefused("class-AB stack", f"{stack_v:.3f} V passes VDD - {margin_v} V = {vdd_v - margin_v:.3f} V at {where}")


def output_headroom_mv(vgs_out, vdsat_source, vdsat_cascode):
    """What the output device's VGS leaves after the folding source and its cascode."""
    return (vgs_out - vdsat_source - vdsat_cascode) * 1e3


def check_headroom(headroom_mv, margin_mv, where):
    if headroom_mv < margin_mv:
        raise SizingRefused("output headroom", f"{headroom_mv:.1f} mV is below {margin_mv} mV at {where}")


# Class-AB loop

LOOP_RANGE = 8.0  # the loop is solved within this factor of each drawn current
LOOP_STEPS = 40


@dataclass(frozen=True)
class ClassAB:
    """Currents (uA) that the class-AB loop sets at one corner."""

    output_ua: float
    floating_p_ua: float
    floating_n_ua: float


def bisect_log(rising, target, low, high, steps=LOOP_STEPS):
    """The x between `low` and `high` where the rising function `rising(x)` meets
    `target`, halving the range on a log scale. A target outside the range gives
    the nearer end."""
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if rising(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def held_vds(vds_v, grid):
    """`vds_v` held inside the study's VDS grid. mp_stack_ab at ff and 85 C, whose VGS
    is near 0.1 V, and the floating devices at ss, -40 C and 1.62 V sit below the
    grid's least VDS and are read there, which puts their VGS up to a few tens of
    millivolts off."""
    return min(max(vds_v, min(grid)), max(grid))


def diode_vgs(table, device, corner, grid, vsb_v=0.0):
    """VGS of a diode-connected device at its own current, read at VDS = VGS. Each
    fixed-point step shrinks the error by the DIBL factor, near 0.05 in the kit at
    L = 0.5 um, so eight steps leave far less than a microvolt."""
    vgs = corner.vdd_v / 2
    for _ in range(8):
        vgs = operating(table, device, corner, vsb_v=vsb_v, vds_v=held_vds(vgs, grid)).vgs_v
    return vgs


def class_ab_loop(result, table, corner, grid):
    """Output quiescent current from the two translinear loops of the class-AB control.

    Around the PMOS loop VSG(mp_out) + VSG(mp_ab) = VSG(mp_stack_out) + VSG(mp_stack_ab),
    and around the NMOS loop VGS(mn_out) + VGS(mn_ab) = VGS(mn_stack_out) + VGS(mn_stack_ab),
    each floating NMOS with its source one output VGS above its body. mp_ab and mn_ab
    share the branch current, their two drawn currents together. Each device is read at
    its own VDS from `grid`, the study's VDS values: the outputs at VDD/2, where the
    follower holds the output, the stack diodes at their VGS, and the floating devices
    at the voltage between the two output gates.

    A trial output current leaves each floating device the rest of its stack, which
    sets its current. Their sum falls as the output current rises, and the bisection
    finds where it equals the branch current."""
    d = result.devices
    names = ("mp_out", "mn_out", "mp_ab", "mn_ab", "mp_stack_out", "mp_stack_ab", "mn_stack_out", "mn_stack_ab")
    missing = [name for name in names if name not in d]
    if missing:
        raise SizingError(f"the class-AB loop needs {', '.join(missing)}")
    for name in names:
        if not (math.isfinite(d[name].id_ua) and d[name].id_ua > 0):
            raise SizingError(f"the class-AB loop needs a positive current in {name}, not {d[name].id_ua!r}")

    stack_p = diode_vgs(table, d["mp_stack_out"], corner, grid) + diode_vgs(table, d["mp_stack_ab"], corner, grid)
    stack_out_n = diode_vgs(table, d["mn_stack_out"], corner, grid)
    stack_n = stack_out_n + diode_vgs(table, d["mn_stack_ab"], corner, grid, vsb_v=stack_out_n)
    branch = d["mp_ab"].id_ua + d["mn_ab"].id_ua
    mid = corner.vdd_v / 2

    def span(device):
        return device.id_ua / LOOP_RANGE, device.id_ua * LOOP_RANGE

    def floating(output_ua):
        vsg_out = operating(table, d["mp_out"], corner, output_ua, vds_v=mid).vgs_v
        vgs_out = operating(table, d["mn_out"], corner, output_ua, vds_v=mid).vgs_v
        vds = held_vds(corner.vdd_v - vsg_out - vgs_out, grid)
        p = bisect_log(lambda i: operating(table, d["mp_ab"], corner, i, vds_v=vds).vgs_v, stack_p - vsg_out, *span(d["mp_ab"]))
        n = bisect_log(lambda i: operating(table, d["mn_ab"], corner, i, vgs_out, vds).vgs_v, stack_n - vgs_out, *span(d["mn_ab"]))
        return p, n

    output = bisect_log(lambda i: -sum(floating(i)), -branch, *span(d["mp_out"]))
    p, n = floating(output)

    # An answer at the end of a range means the loop has no solution inside it
    for name, value in (("mp_out", output), ("mp_ab", p), ("mn_ab", n)):
        low, high = span(d[name])
        if not low * 1.001 < value < high / 1.001:
            raise SizingError(f"the class-AB loop puts {name} at {value:.3g} uA at {corner.name}, "
                              f"outside {LOOP_RANGE:g} times its drawn {d[name].id_ua:.3g} uA either way")
    return ClassAB(output, p, n)


# Noise

def input_noise_nv(terms, gm_total_us):
    """sqrt(sum(gm_i^2 S_i)) / Gm in nV/rtHz. `terms`: (gm in uS, gate-referred PSD in
    V^2/Hz), one a device in the signal path."""
    current = sum((gm * 1e-6) ** 2 * psd for gm, psd in terms)
    return math.sqrt(current) / (gm_total_us * 1e-6) * 1e9


def check_noise(noise_nv, limit_nv, where):
    if noise_nv > limit_nv:
        raise SizingRefused("noise", f"{noise_nv:.2f} nV/rtHz at 10 kHz passes {limit_nv} at {where}")


# Offset and trim

def offset_sigma_mv(terms, gm_total_us):
    """sigma(Vos) from threshold mismatch. `terms`: (gm in uS, A_VT in V um, W, L) for
    each matched pair, whose two devices each have sigma A_VT / sqrt(W L)."""
    total = sum((gm / gm_total_us) ** 2 * 2 * (a_vt / math.sqrt(w * l)) ** 2 for gm, a_vt, w, l in terms)
    return math.sqrt(total) * 1e3


def trim_reach_mv(lsb_ua, gm_total_us, bits=6):
    """The shorter side of the trim range: the array spans 0 to 2^bits - 1 LSB against a
    fixed 2^(bits-1) LSB, so one side reaches 2^(bits-1) - 1 LSB."""
    return (2 ** (bits - 1) - 1) * lsb_ua / gm_total_us * 1e3


def trim_lsb_mv(lsb_ua, gm_total_us):
    return lsb_ua / gm_total_us * 1e3


def mirror_share(table, diode, output, corner, vds_v, grid):
    """The output device's current over the diode's, per unit of width, when the diode
    carries its own current at VDS = VGS and the output shares its VGS at `vds_v`."""
    vgs = diode_vgs(table, diode, corner, grid)
    density = table.density_for(output.model, corner.process, corner.temp_c, output.l, vds_v, vgs_v=vgs)
    return density / (diode.id_ua * 1e-6 / diode.w)


def dac_share(result, table, corner, grid):
    """A trim DAC unit's current over the drawn LSB at a corner. The DAC's line sink
    sits under a cascode at ccda_cascode_vds_v while the beta multiplier's diode sits
    at its VGS, and each unit sits at the top folding node's VSD, fold_top_v, while
    the DAC's reference diode sits at its VSG. In weak inversion both lose a few
    percent of their current, about 3 % each at tt."""
    d = result.devices
    v = result.values
    line = mirror_share(table, d["mn_beta_unit"], d["mn_line"], corner, v["ccda_cascode_vds_v"], grid)
    unit = mirror_share(table, d["dac_unit"], d["dac_unit"], corner, v["fold_top_v"], grid)
    return line * unit


def check_trim(reach_mv, lsb_mv, sigma_mv, sigmas, extra_mv, lsb_max_mv, where):
    if reach_mv < sigmas * sigma_mv + extra_mv:
        raise SizingRefused("trim reach", f"{reach_mv:.2f} mV is short of {sigmas} sigma + {extra_mv} mV = {sigmas * sigma_mv + extra_mv:.2f} mV at {where}")
    if lsb_mv > lsb_max_mv:
        raise SizingRefused("trim LSB", f"{lsb_mv:.3f} mV passes {lsb_max_mv} mV at {where}")


# Quiescent current and the box's budgets

def corner_label(corner):
    passives = "" if corner.passives == "typical" else f", resistors and capacitors {corner.passives}"
    return f"{corner.name} ({corner.process}, {corner.temp_c} C, {corner.vdd_v} V{passives})"


def check_quiescent(total_ua, limit_ua, where="tt"):
    if total_ua > limit_ua:
        raise SizingRefused("quiescent current", f"{total_ua:.1f} uA passes {limit_ua} uA at {where}")


def least_gbw_mhz(gbw_mid_mhz, share):
    """The loop's least unity-gain frequency over the input range, predicted from
    Gm / (2 pi Cc) at VDD/2 and the crossing's measured share of it."""
    if not (isinstance(share, (int, float)) and not isinstance(share, bool) and 0 < share <= 1):
        raise SizingError(f"the crossing's share of Gm / (2 pi Cc) must lie in (0, 1], not {share!r}")
    return gbw_mid_mhz * share


def check_least_gbw(gbw_mhz_value, limit_mhz, where):
    if gbw_mhz_value < limit_mhz:
        raise SizingRefused("least GBW", f"{gbw_mhz_value:.2f} MHz is below {limit_mhz} MHz at {where}")


def gbw_per_current(figures):
    """Least predicted GBW over largest supply current across the corners of
    `figures` (name -> figures with least_gbw_mhz and iq_ua): the figure, and the two
    corners where the least GBW and the largest current fall."""
    if not figures:
        raise SizingError("no corners to take the GBW per supply current over")
    slowest = worst(figures, key=lambda name: figures[name]["least_gbw_mhz"])
    largest = worst(figures, key=lambda name: figures[name]["iq_ua"], lowest=False)
    return figures[slowest]["least_gbw_mhz"] / figures[largest]["iq_ua"], slowest, largest


def check_gbw_per_current(ratio, limit, slowest, largest):
    if ratio < limit:
        raise SizingRefused("GBW per current", f"{ratio:.4f} MHz/uA (least GBW at {slowest} over largest iq at {largest}) is below {limit}")


# Worst picks

def worst(values, key=lambda item: item, lowest=True):
    """The item with the least key (or the greatest); ties keep the first."""
    items = list(values)
    if not items:
        raise SizingError("no values to pick a worst from")
    chosen = items[0]
    for item in items[1:]:
        if (key(item) < key(chosen)) if lowest else (key(item) > key(chosen)):
            chosen = item
    return chosen


def spread_pct(values, reference):
    """Largest |value / reference - 1| in percent."""
    return max(abs(value / reference - 1) for value in values) * 100


def stack_finger(device, name, about):
    """One finger of `device` at its share of the current: a class-AB stack diode in
    the output device's own model bin."""
    return replace(device, name=name, w=round(device.w / device.nf, 3), nf=1, count=1, id_ua=device.id_ua / device.nf, about=about)


def scaled(device, name, factor, about, nf=None):
    """A copy of `device` at `factor` of its width and current (replicas, mirror units),
    each finger kept on the 5 nm grid and at least 0.42 um."""
    new_nf = nf if nf is not None else max(1, round(device.nf * factor))
    per_finger = max(0.42, round(device.w * factor / new_nf / 0.005) * 0.005)
    return replace(device, name=name, w=round(per_finger * new_nf, 3), nf=new_nf, id_ua=device.id_ua * factor, about=about, count=1)


# The design procedure

@dataclass
class Design:
    """Every size and current of the op-amp, as sizing.toml holds them."""

    values: dict
    devices: dict
    capacitors: dict
    resistors: dict


def pair_vsb(table, device, corner, vcm_v, id_ua=None):
    """Source-to-body voltage of an NMOS pair device at `vcm_v`: its source sits a VGS
    below the gate, and its body is vss. Three fixed-point steps settle it to well
    under a millivolt."""
    vsb = 0.0
    for _ in range(3):
        vgs = operating(table, device, corner, id_ua, min(max(vsb, 0.0), 1.5)).vgs_v
        vsb = vcm_v - vgs
    return min(max(vsb, 0.0), 1.5)


def pair_gm_us(table, device, corner, tail_ua, vcm_v):
    """gm of a pair (one device at half the tail) at input common mode `vcm_v`."""
    vsb = pair_vsb(table, device, corner, vcm_v, tail_ua / 2) if device.model.startswith("nfet") else 0.0
    return gm_us(table, device, corner, tail_ua / 2, vsb)


def size(targets, table, units=None, folder="build/sizing/resistor"):
    """Sizes from targets.toml and the study: widths at tt, K by minimax over the
    corner grid, folding and output currents, trim LSB. Returns a Design. `units`
    ((M1, N1), (M2, N2)) replaces the CCDA unit counts that the minimax rounds to."""
    design = targets["design"]
    groups = targets["group"]
    budget = targets["budget"]
    tt = CI_CORNERS[0]
    i0 = design["i0_ua"]
    fraction = design["replica_fraction"]

    def make(name, group, id_ua, about, count=1, multiple=1, vsb=0.0):
        if group not in groups:
            raise SizingError(f"targets have no [group.{group}] for {name}")
        spec = groups[group]
        vds = 0.3 if spec["vds"] == "rail" else tt.vdd_v / 2
        if "w" in spec:
            w, nf = spec["w"], spec.get("nf", 1)
        else:
            w = width_for(table, spec["model"], spec["l"], spec["gm_id"], id_ua, vds, vsb)
            nf, w = fingers(w, multiple=multiple)
        return Device(name, spec["model"], w, spec["l"], nf, count, id_ua, spec["vds"], about)

    devices = {}

    def add(device):
        devices[device.name] = device
        return device

    # Input pairs and tails
    quarter = round(1 / fraction)
    mn_in = add(make("mn_in", "mn_in", i0 / 2, "NMOS input pair, body at vss", count=2, multiple=2 * quarter, vsb=0.45))
    mp_in = add(make("mp_in", "mp_in", i0 / 2, "PMOS input pair, n-well tied to its common source", count=2, multiple=2 * quarter))
    mn_tail = add(make("mn_tail", "mn_tail", i0, "NMOS pair tail source, under its cascode"))
    mn_tail_cascode = add(make("mn_tail_cascode", "mn_tail_cascode", i0, "cascode of the NMOS pair's tail"))
    mp_tail = add(make("mp_tail", "mp_tail", i0, "PMOS pair tail source"))

    # Replica switches on tails of their own
    add(scaled(mn_in, "mn_rep", fraction, "replica of the NMOS pair (MS3, MS4), drains joined into CCDA2's sense diode"))
    add(scaled(mp_in, "mp_rep", fraction, "replica of the PMOS pair (MS1, MS2), drains joined into CCDA1's sense diode"))
    devices["mn_rep"] = replace(devices["mn_rep"], count=2)
    devices["mp_rep"] = replace(devices["mp_rep"], count=2)
    add(scaled(mn_tail, "mn_rep_tail", fraction, "tail of the NMOS replica", nf=max(1, round(mn_tail.nf * fraction))))
    add(scaled(mn_tail_cascode, "mn_rep_tail_cascode", fraction, "cascode of the NMOS replica's tail", nf=max(1, round(mn_tail_cascode.nf * fraction))))
    add(scaled(mp_tail, "mp_rep_tail", fraction, "tail of the PMOS replica", nf=max(1, round(mp_tail.nf * fraction))))

    # Constant gm: K per side by minimax over the corner grid
    grid = corner_grid(supplies=tuple(budget["vdd_v"]))

    def gm_mid(corner):
        return pair_gm_us(table, mn_in, corner, i0, corner.vdd_v / 2) + pair_gm_us(table, mp_in, corner, i0, corner.vdd_v / 2)

    mids = {corner.name: gm_mid(corner) for corner in grid}
    sides_n = [((lambda tail, c=corner: pair_gm_us(table, mn_in, c, tail, c.vdd_v)), mids[corner.name]) for corner in grid]
    sides_p = [((lambda tail, c=corner: pair_gm_us(table, mp_in, c, tail, 0.0)), mids[corner.name]) for corner in grid]
    k1_per_corner = {corner.name: constant_gm_k(side, mid, i0) for corner, (side, mid) in zip(grid, sides_n)}
    k2_per_corner = {corner.name: constant_gm_k(side, mid, i0) for corner, (side, mid) in zip(grid, sides_p)}
    k1_best, _ = minimax_k(sides_n, i0)
    k2_best, _ = minimax_k(sides_p, i0)
    # The reference sits a dead band below the replica's current, so that the
    # subtractor's own mirror errors, multiplied by N / M, cannot reach the tails
    # while both pairs run.
    dead_band = design["ccda_dead_band"]
    reference = (1 - dead_band) * fraction
    m1, n1, k1 = ccda_units(k1_best, reference)
    m2, n2, k2 = ccda_units(k2_best, reference)
    if units is not None:
        (m1, n1), (m2, n2) = units
        k1, k2 = reference * n1 / m1, reference * n2 / m2

    # CCDAs: sense and copy at f I0, reference a dead band lower, M + N units
    f_i0 = fraction * i0
    add(make("ccda1_sense", "ccda_n_sense", f_i0, "CCDA1 diode taking the PMOS replica's drain current"))
    add(replace(devices["ccda1_sense"], name="ccda1_copy", about="CCDA1 copy of the sensed current, sunk from node X1"))
    add(make("ccda1_ref", "mp_source", reference * i0, "CCDA1 reference into node X1, a dead band below f I0"))
    add(make("ccda1_unit", "ccda_n_unit", reference * i0 / m1, f"CCDA1 unit: {m1} form the diode at X1, {n1} the output", count=m1 + n1))
    add(make("ccda1_cascode", "mn_fold_cascode", k1 * i0, "cascode on the CCDA1 output"))
    add(make("ccda1_ref_cascode", "mp_cascode", reference * i0, "cascode on the CCDA1 reference"))
    add(make("ccda2_sense", "ccda_p_sense", f_i0, "CCDA2 diode taking the NMOS replica's drain current"))
    add(replace(devices["ccda2_sense"], name="ccda2_copy", about="CCDA2 copy of the sensed current, sourced into node X2"))
    add(make("ccda2_ref", "mn_source", reference * i0, "CCDA2 reference from node X2, a dead band below f I0"))
    add(make("ccda2_unit", "ccda_p_unit", reference * i0 / m2, f"CCDA2 unit: {m2} form the diode at X2, {n2} the output", count=m2 + n2))
    add(make("ccda2_cascode", "mp_cascode", k2 * i0, "cascode on the CCDA2 output"))
    add(make("ccda2_ref_cascode", "mn_fold_cascode", reference * i0, "cascode on the CCDA2 reference"))

    # Folded cascode: the branch keeps fold_extra_ua when the NMOS pair takes its most
    fold = (1 + k1) * i0 / 2 + design["fold_extra_ua"]
    branch = fold - i0 / 2
    add(make("mp_fold", "mp_fold", fold, "top folding source, one a side", count=2))
    add(make("mp_fold_cascode", "mp_fold_cascode", branch, "top folding cascode", count=2))
    # The bottom devices also take the PMOS pair's whole tail at VCM = 0 V, so they
    # are sized at that current and run lighter at mid-supply.
    largest = fold + (1 + k2) * i0 / 2
    mn_fold = make("mn_fold", "mn_fold", largest, "bottom folding mirror, one a side, sized at its VCM = 0 V current", count=2)
    add(replace(mn_fold, id_ua=fold))
    add(make("mn_fold_cascode", "mn_fold_cascode", branch, "bottom folding cascode", count=2))

    # Output and class-AB control: floating devices share the branch current
    quiescent = design["output_quiescent_ua"]
    mp_out = add(make("mp_out", "mp_out", quiescent, "output PMOS"))
    mn_out = add(make("mn_out", "mn_out", quiescent, "output NMOS"))
    vgs_out_n = operating(table, mn_out, tt).vgs_v
    mp_ab = add(make("mp_ab", "mp_ab", branch / 2, "floating PMOS of the class-AB control, n-well at its source"))
    mn_ab = add(make("mn_ab", "mn_ab", branch / 2, "floating NMOS of the class-AB control", vsb=vgs_out_n))
    # Each stack's output diode is one finger of its output device at that finger's
    # current, so that both sit in the same model bin (R4-9). The stack's current is
    # therefore the output current over the output's finger count.
    bias_p = quiescent / mp_out.nf
    bias_n = quiescent / mn_out.nf
    add(stack_finger(mp_out, "mp_stack_out", "class-AB stack diode, one finger of mp_out, n-well at its source"))
    add(scaled(mp_ab, "mp_stack_ab", bias_p / mp_ab.id_ua, "class-AB stack diode matching mp_ab, n-well at its source"))
    add(stack_finger(mn_out, "mn_stack_out", "class-AB stack diode, one finger of mn_out"))
    add(scaled(mn_ab, "mn_stack_ab", bias_n / mn_ab.id_ua, "class-AB stack diode matching mn_ab"))
    add(make("mn_stack_source", "mn_source", bias_p, "current source under the PMOS class-AB stack"))
    add(make("mp_stack_source", "mp_source", bias_n, "current source over the NMOS class-AB stack"))

    # Compensation at tt
    cc = round(miller_cc_pf(mids["tt"], budget["gbw_mhz"]), 1)

    values = {
        "vdd_v": tt.vdd_v,
        "i0_ua": i0,
        "replica_fraction": fraction,
        "ccda_dead_band": dead_band,
        "k1": round(k1, 4),
        "k2": round(k2, 4),
        "k1_minimax": round(k1_best, 4),
        "k2_minimax": round(k2_best, 4),
        "ccda1_units": [m1, n1],
        "ccda2_units": [m2, n2],
        "fold_ua": round(fold, 3),
        "fold_bottom_largest_ua": round(largest, 3),
        "branch_ua": round(branch, 3),
        "output_quiescent_ua": quiescent,
        "classab_bias_p_ua": round(bias_p, 4),
        "classab_bias_n_ua": round(bias_n, 4),
        "cascode_bias_ua": design["cascode_bias_ua"],
        "reference_ua": design["reference_ua"],
        "line_ua": design["line_ua"],
        "dac_bits": design["dac_bits"],
        "cc_pf": cc,
        "k1_per_corner": {name: round(value, 4) for name, value in k1_per_corner.items()},
        "k2_per_corner": {name: round(value, 4) for name, value in k2_per_corner.items()},
    }
    side = mim_side_um(cc / 2)
    result = Design(values, devices, {"cc": {"model": "cap_mim_m3_1", "pf": cc / 2, "w": side, "l": side, "count": 2,
                                             "about": "Miller capacitor, half on each cascode node of the output branch"}}, {})
    _size_bias_points(result, table, targets)
    _size_trim(result, table, targets, grid)
    _size_reference(result, table, targets)
    _size_bias(result, table, targets, folder)
    return result


def bottom_fold_vdsat(result, table, corner):
    """VDSAT of the bottom folding mirror at its largest current, at VCM = 0 V. The
    bottom node is held by its cascode at one voltage over the whole input range, so
    it must keep the mirror saturated where the PMOS pair's whole tail joins it."""
    return operating(table, result.devices["mn_fold"], corner, id_ua=result.values["fold_bottom_largest_ua"]).vdsat_v


def _size_bias_points(result, table, targets):
    """Folding-node and cascode gate voltages at tt, for the study benches and step 2."""
    tt = CI_CORNERS[0]
    margin = targets["design"]["cascode_margin_v"]
    devices = result.devices
    v = result.values
    vdsat = {name: operating(table, devices[name], tt).vdsat_v for name in devices}
    vgs = {name: operating(table, devices[name], tt).vgs_v for name in devices}
    v["fold_top_v"] = round(vdsat["mp_fold"] + margin, 3)
    v["fold_bottom_v"] = round(bottom_fold_vdsat(result, table, tt) + margin, 3)
    v["ccda_cascode_vds_v"] = targets["design"]["ccda_cascode_vds_v"]
    v["tail_vds_v"] = targets["design"]["tail_vds_v"]
    v["fold_pcascode_bias_v"] = round(vgs["mp_fold_cascode"] + v["fold_top_v"], 3)
    v["fold_ncascode_bias_v"] = round(vgs["mn_fold_cascode"] + v["fold_bottom_v"], 3)


def _size_trim(result, table, targets, grid):
    """LSB current so that the short side reaches 4 sigma + 0.5 mV at the corner of
    largest Gm, with a tenth to spare for the units' own mismatch."""
    budget = targets["budget"]
    bits = targets["design"]["dac_bits"]
    worst_need = 0.0
    for corner in grid:
        # dac_unit is added below, so this sigma leaves out the DAC's own groups. The
        # tenth to spare covers them, and evaluate checks the reach with them counted.
        figures = signal_path(result, table, corner)
        need = (budget["trim_sigmas"] * figures["offset_sigma_mv"] + budget["trim_extra_mv"]) * figures["gm_us"] / (2 ** (bits - 1) - 1) / 1e3
        worst_need = max(worst_need, need)
    lsb = round(worst_need * 1.1, 4)
    result.values["dac_lsb_ua"] = lsb
    groups = targets["group"]
    spec = groups["dac_unit"]
    result.devices["dac_unit"] = Device("dac_unit", spec["model"], spec["w"], spec["l"], spec.get("nf", 1), 2 ** bits - 1 + 2 ** (bits - 1), lsb, "rail",
                                        f"trim DAC unit of one LSB: {2 ** bits - 1} in the binary array, {2 ** (bits - 1)} in the fixed source")


def _size_reference(result, table, targets):
    """Beta multiplier at the reference current, 1:4 in width, from the study's VGS at tt."""
    tt = CI_CORNERS[0]
    design = targets["design"]
    groups = targets["group"]
    reference = design["reference_ua"]
    spec = groups["mn_source"]
    w = width_for(table, spec["model"], spec["l"], spec["gm_id"] * 1.5, reference, 0.3)
    nf, w = fingers(w)
    small = Device("mn_beta_unit", spec["model"], w, spec["l"], nf, 5, reference, "rail", "beta multiplier: one unit as the diode, four in the resistor leg")
    vgs_one = table.point(small.model, tt.process, tt.temp_c, small.l, reference * 1e-6 / w, 0.3).vgs_v
    vgs_four = table.point(small.model, tt.process, tt.temp_c, small.l, reference * 1e-6 / (4 * w), 0.3).vgs_v
    result.devices["mn_beta_unit"] = small
    result.resistors["beta"] = {"model": beta_resistor(targets)["model"], "ohms": round((vgs_one - vgs_four) / (reference * 1e-6), -1),
                                "about": "beta multiplier resistor, VGS(1 unit) - VGS(4 units) over the reference current at tt"}


CAP_FILES = {"typical": "nom", "low": "low", "high": "high"}
_PARAMETER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


def mim_parameters(setting="typical", path=None):
    """The kit's cap_mim_m3_1 area capacitance (F/um2) and drawn-to-effective width
    offset (um) at a capacitor corner. The corner files give each as
    {nominal + corner_factor * shift}, and the kit runs corners with corner_factor = 1."""
    if setting not in CAP_FILES:
        raise SizingError(f"unknown capacitor corner {setting!r}; expected one of {tuple(CAP_FILES)}")
    path = Path(path) if path else kit_root() / f"libs.tech/combined/continuous/parameters_cap_{CAP_FILES[setting]}.spice"
    if not path.is_file():
        raise SizingError(f"the kit's capacitor parameters are missing: {path}")
    text = path.read_text()
    found = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\b{key}\s*=\s*\{{\s*{_PARAMETER}\s*(?:\+\s*corner_factor\s*\*\s*{_PARAMETER}\s*)?\}}", text)
        if match is None:
            raise SizingError(f"{key} not found in {path}")
        found[key] = float(match.group(1)) + (float(match.group(2)) if match.group(2) else 0.0)
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim_side_um(pf, path=None):
    """Side of a square cap_mim_m3_1 of `pf`, from the kit's nominal area capacitance
    and its drawn-to-effective width offset (C = ca (w + dw) (l + dw))."""
    area_per_um2, offset_um = mim_parameters("typical", path)
    side = math.sqrt(pf * 1e-12 / area_per_um2) - offset_um
    return round(side / 0.005) * 0.005


def mim_scale(side_um, setting):
    """Capacitance of a square cap_mim_m3_1 of `side_um` at a capacitor corner over its
    typical value."""
    ca, dw = mim_parameters(setting)
    ca_typical, dw_typical = mim_parameters("typical")
    return ca * (side_um + dw) ** 2 / (ca_typical * (side_um + dw_typical) ** 2)


RESISTOR_WIDTH_UM = 0.69
LINE_RESISTOR = {"model": "res_xhigh_po_0p69", "w": RESISTOR_WIDTH_UM}
# Resistor models that the sizing draws, and whether the netlist gives their width
RESISTOR_MODELS = {"res_xhigh_po_0p69": False, "res_generic_nd": True}


def resistor_call(model, w, l):
    """The kit call of a resistor segment, less its instance name and nets."""
    if model not in RESISTOR_MODELS:
        raise SizingError(f"no resistor model {model!r}; the sizing draws {', '.join(RESISTOR_MODELS)}")
    return f"sky130_fd_pr__{model}" + (f" w={w:g}" if RESISTOR_MODELS[model] else "") + f" l={l:g}"


def resistor_fit(folder="build/sizing/resistor", kind=LINE_RESISTOR):
    """Ohms = ends + per_um x L of a resistor segment of the kit at its width, at tt and
    27 C, from one ngspice run at two lengths."""
    from tilemint import spice

    deck = "\n".join([
        f"* {kind['model']} fit",
        f".lib {spice.model_library('tt')} tt",
        "Va a 0 1",
        "Vb b 0 1",
        f"Xa a 0 0 {resistor_call(kind['model'], kind['w'], 10)}",
        f"Xb b 0 0 {resistor_call(kind['model'], kind['w'], 50)}",
        ".control", "op", "let ra = -1 / i(Va)", "let rb = -1 / i(Vb)",
        'echo "ra = $&ra"', 'echo "rb = $&rb"', ".endc", ".end", ""])
    found = spice.read_figures(spice.run(deck, Path(folder) / kind["model"]), ["ra", "rb"])
    per_um = (found["rb"] - found["ra"]) / 40
    return found["ra"] - 10 * per_um, per_um


def resistor_length(ohms, fit):
    ends, per_um = fit
    if ohms <= ends:
        raise SizingError(f"{ohms:.0f} ohm is below the ends of a resistor segment ({ends:.0f} ohm)")
    return round((ohms - ends) / per_um / 0.005) * 0.005


def beta_resistor(targets):
    """The beta multiplier's resistor kind from the targets, with its width."""
    design = targets["design"]
    kind = {"model": design.get("beta_resistor", LINE_RESISTOR["model"]), "w": design.get("beta_resistor_w_um", RESISTOR_WIDTH_UM)}
    resistor_call(kind["model"], kind["w"], 1.0)
    if not kind["w"] > 0:
        raise SizingError(f"the beta resistor's width must be positive, not {kind['w']!r}")
    return kind


def _size_bias(result, table, targets, folder="build/sizing/resistor"):
    """The bias network's devices: beta multiplier mirror, start-up, the mirror lines
    at line_ua (the trim DAC's reference line among them) and the five cascode lines at
    cascode_bias_ua. A mirror line's diode has the density of the devices it feeds, and
    a cascode line stands a diode of its cascode's density on a resistor that sets the
    VDS below the cascode."""
    d = result.devices
    v = result.values
    design = targets["design"]
    line = design["line_ua"]
    cascode = design["cascode_bias_ua"]
    reference = design["reference_ua"]
    line_fit = resistor_fit(folder, LINE_RESISTOR)
    beta_kind = beta_resistor(targets)
    beta_fit = resistor_fit(folder, beta_kind)

    def copy(source, name, current, about, count=1):
        device = scaled(d[source], name, current / d[source].id_ua, about)
        d[name] = replace(device, count=count)

    # Beta multiplier mirror and the line sources
    spec = targets["group"]["mp_source"]
    w = width_for(table, spec["model"], spec["l"], spec["gm_id"], reference, 0.3)
    nf, w = fingers(w)
    d["mp_beta"] = Device("mp_beta", spec["model"], w, spec["l"], nf, 2, reference, "rail", "beta multiplier PMOS mirror")
    copy("mp_beta", "mp_line", line, "mirror line source from the beta multiplier's PMOS gate, fed from vdd", count=2)
    copy("mp_beta", "mp_cascode_line", cascode, "cascode line source from the beta multiplier's PMOS gate, fed from vdd", count=3)
    copy("mn_beta_unit", "mn_line", line, "mirror line sink from the beta multiplier's NMOS gate, the trim DAC's among them", count=4)
    copy("mn_beta_unit", "mn_cascode_line", cascode, "cascode line sink from the beta multiplier's NMOS gate", count=2)

    # Mirror lines
    copy("mn_tail", "mn_tail_reference", line, "lower device of the NMOS tails' wide-swing reference")
    copy("mn_tail_cascode", "mn_tail_reference_cascode", line, "cascode of the NMOS tails' wide-swing reference")
    copy("ccda2_ref", "mn_source_diode", line, "diode of the NMOS source line (CCDA2 reference, PMOS class-AB stack source)")
    copy("mp_tail", "mp_tail_diode", line, "diode of the PMOS tail line")
    copy("ccda1_ref", "mp_source_diode", line, "diode of the PMOS source line (CCDA1 reference, NMOS class-AB stack source)")
    copy("mp_fold", "mp_fold_diode", line, "diode of the top folding source line")
    # The DAC's units carry less than line / units (dac_share), so the reference takes
    # as few units as keep the least share of the drawn LSB at the LSB asked for
    needed = v["dac_lsb_ua"]
    grid = targets["study"]["vds_v"]
    least = min(dac_share(result, table, corner, grid) for corner in corner_grid())
    units = max(1, math.floor(line * least / needed + 1e-9))
    v["dac_reference_units"] = units
    v["dac_lsb_ua"] = round(line / units, 5)
    v["dac_share_least"] = round(least, 4)
    d["dac_unit"] = replace(d["dac_unit"], id_ua=line / units)

    # Cascode lines: the cascode's diode on a resistor of VDS / line current
    targets_v = {
        "tail_ncascode": ("mn_tail_cascode", v["tail_vds_v"], "NMOS tail cascodes"),
        "ccda_ncascode": ("ccda1_cascode", v["ccda_cascode_vds_v"], "CCDA1 output and CCDA2 reference cascodes"),
        "fold_ncascode": ("mn_fold_cascode", v["fold_bottom_v"], "bottom folding cascodes"),
        "ccda_pcascode": ("ccda2_cascode", v["ccda_cascode_vds_v"], "CCDA2 output and CCDA1 reference cascodes"),
        "fold_pcascode": ("mp_fold_cascode", v["fold_top_v"], "top folding cascodes"),
    }
    for name, (source, vds, about) in targets_v.items():
        copy(source, f"{name}_diode", cascode, f"diode of the {about}' gate line")
    # The NMOS line sinks see about a volt, against the beta diode's half volt, and the
    # kit's nfet moves 10 % a volt, so each sits under a cascode on the 0.25 V line.
    copy("ccda_ncascode_diode", "mn_line_cascode", line, "cascode over each mirror line sink", count=4)
    copy("ccda_ncascode_diode", "mn_cascode_line_cascode", cascode, "cascode over each cascode line sink", count=2)
    for name, (source, vds, about) in targets_v.items():
        ohms = vds / (cascode * 1e-6)
        result.resistors[name] = {"model": LINE_RESISTOR["model"], "w": LINE_RESISTOR["w"], "l": resistor_length(ohms, line_fit),
                                  "ohms": round(ohms, -1), "about": f"sets {vds:.3f} V under the {about}"}

    # Each cascode gate gets a MOS capacitor to its rail. At a line current of 1.25 uA
    # the gates' impedance alone cost about 2 degrees of phase margin.
    for name, count in (("cascode_bypass_n", 3), ("cascode_bypass_p", 2)):
        spec = targets["group"][name]
        d[name] = Device(name, spec["model"], spec["w"], spec["l"], spec.get("nf", 1), count, 0.0, "rail",
                         "bypass capacitor of a cascode gate line, gate on the line, the rest on " + ("vss" if name.endswith("_n") else "vdd"))

    # Beta multiplier resistor as a segment
    beta = result.resistors["beta"]
    beta.update({"model": beta_kind["model"], "w": beta_kind["w"], "l": resistor_length(beta["ohms"], beta_fit)})

    # Start-up: a weak inverter senses the NMOS gate and pulls the PMOS gate down while it is low
    d["mn_startup"] = Device("mn_startup", "nfet_01v8_lvt", 1.0, 2.0, 1, 1, 0.0, "rail", "start-up device, pulls the beta multiplier's PMOS gate down while the bias is off")
    d["mn_startup_sense"] = Device("mn_startup_sense", "nfet_01v8_lvt", 8.0, 0.5, 4, 1, 0.0, "rail", "start-up inverter's pull-down, gate on the beta multiplier's NMOS gate")
    d["mp_startup_pull"] = Device("mp_startup_pull", "pfet_01v8_lvt", 0.42, 8.0, 1, 4, 0.0, "rail", "start-up inverter's weak pull-up, four in series")

    # Trim DAC switches and bit inverters
    d["dac_switch"] = Device("dac_switch", "pfet_01v8_lvt", 1.0, 0.5, 1, 13, 0.0, "rail", "trim DAC switch: two a bit (to the folding node or to vss) and one always on in the fixed source")
    d["dac_inverter_n"] = Device("dac_inverter_n", "nfet_01v8_lvt", 0.42, 0.15, 1, 6, 0.0, "rail", "trim bit inverter, pull-down")
    d["dac_inverter_p"] = Device("dac_inverter_p", "pfet_01v8_lvt", 0.84, 0.35, 1, 6, 0.0, "rail", "trim bit inverter, pull-up")


def beta_deck(result, corner):
    """The beta multiplier with its start-up, as the op-amp draws them, pinned near its
    running state at a corner, passives included; prints its current, both gate
    voltages and the start-up inverter's current."""
    from tilemint import spice

    d = result.devices
    beta = result.resistors["beta"]

    def mos(instance, drain, gate, source, body, name):
        device = d[name]
        return f"X{instance} {drain} {gate} {source} {body} sky130_fd_pr__{device.model} W={device.w:g} L={device.l:g} nf={device.nf}"

    chain = ["vdd", "pull_1", "pull_2", "pull_3", "startup"]
    lines = [f"* beta multiplier at {corner.name}", *spice.model_lines(corner.process, corner.passives, corner.passives),
             f".temp {corner.temp_c}", f"Vdd vdd 0 {corner.vdd_v}",
             mos("mp_a", "nbeta", "pbeta", "vdd", "vdd", "mp_beta"), mos("mp_b", "pbeta", "pbeta", "vdd", "vdd", "mp_beta"),
             mos("mn_diode", "nbeta", "nbeta", "0", "0", "mn_beta_unit")]
    lines += [mos(f"mn_leg_{index}", "pbeta", "nbeta", "beta_r", "0", "mn_beta_unit") for index in range(4)]
    lines += [mos("mn_startup", "pbeta", "startup", "0", "0", "mn_startup"), mos("mn_sense", "startup", "nbeta", "0", "0", "mn_startup_sense")]
    lines += [mos(f"mp_pull_{index + 1}", chain[index + 1], "0", chain[index], "vdd", "mp_startup_pull") for index in range(4)]
    lines += [f"Xbeta beta_r 0 0 {resistor_call(beta['model'], beta['w'], beta['l'])}",
              f".nodeset v(nbeta)=0.5 v(pbeta)={corner.vdd_v - 0.6:.3f}",
              ".control", "op", "let bias = @m.xmn_diode.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6",
              "let chain = @m.xmp_pull_1.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6",
              'echo "bias_ua = $&bias"', 'echo "startup_ua = $&chain"', "let vn = v(nbeta)", "let vp = v(pbeta)",
              'echo "nbeta_v = $&vn"', 'echo "pbeta_v = $&vp"', ".endc", ".end", ""]
    return "\n".join(lines)


BETA_FIGURES = ["bias_ua", "startup_ua", "nbeta_v", "pbeta_v"]


def tune_beta(result, targets, corners, folder, jobs):
    """The beta multiplier's resistor, trimmed in three runs at tt so that the
    reference current is reference_ua (the current goes as 1 / R near weak
    inversion), then the current, the start-up inverter's current and the gate
    voltages at every corner, with the kit's resistor segment as drawn and the
    corner's passives. Returns the [bias] table and the runs by corner name."""
    from concurrent.futures import ThreadPoolExecutor

    from tilemint import spice

    target = targets["design"]["reference_ua"]
    beta = result.resistors["beta"]
    fit = resistor_fit(Path(folder) / "fit", {"model": beta["model"], "w": beta["w"]})
    ends, per_um = fit
    for step in range(3):
        found = spice.read_figures(spice.run(beta_deck(result, CI_CORNERS[0]), Path(folder) / f"tune_{step}"), BETA_FIGURES)
        ohms = (ends + per_um * beta["l"]) * found["bias_ua"] / target
        beta.update({"ohms": round(ohms, -1), "l": resistor_length(ohms, fit)})
    beta["about"] = "beta multiplier resistor, trimmed in simulation to the reference current at tt"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {c.name: pool.submit(spice.run, beta_deck(result, c), Path(folder) / c.name) for c in corners}
        runs = {name: spice.read_figures(future.result(), BETA_FIGURES) for name, future in futures.items()}
    return bias_table(runs, targets), runs


def bias_table(runs, targets):
    """The [bias] table: the current and gate voltages at tt, the least and largest
    current over every corner run, and the window of the bias_op row, from the least
    and largest current over the corners that CI runs (R5-4)."""
    if CI_CORNERS[0].name not in runs:
        raise SizingError("the bias runs hold no tt corner")
    missing = [c.name for c in CI_CORNERS if c.name not in runs]
    if missing:
        raise SizingError(f"the bias runs miss the CI corners {', '.join(missing)}")
    low, high = targets["budget"]["bias_op_margins"]
    currents = [run["bias_ua"] for run in runs.values()]
    ci = [runs[c.name]["bias_ua"] for c in CI_CORNERS]
    tt = runs[CI_CORNERS[0].name]
    return {"bias_ua_tt": round(tt["bias_ua"], 4), "nbeta_v": round(tt["nbeta_v"], 4), "pbeta_v": round(tt["pbeta_v"], 4),
            "startup_ua_tt": round(tt["startup_ua"], 4),
            "bias_ua_min": round(min(currents), 4), "bias_ua_max": round(max(currents), 4),
            "bias_ua_ci_min": round(min(ci), 4), "bias_ua_ci_max": round(max(ci), 4),
            "bias_op_min": round(low * min(ci), 4), "bias_op_max": round(high * max(ci), 4),
            "about": ("beta multiplier current at tt, its gate voltages and the start-up inverter's current there, its least and "
                      "largest current over the box, over the CI corners, and the bias_op window from the CI corners")}


DAC_GROUP_UNITS = 32  # units in the bit-5 group and in the fixed group


def dac_group(unit):
    """One of the trim DAC's two 32-unit groups at code 32, as one device."""
    return replace(unit, w=unit.w * DAC_GROUP_UNITS, id_ua=unit.id_ua * DAC_GROUP_UNITS)


def signal_path(result, table, corner):
    """Gm, noise and offset at VDD/2 at one corner, from the study. The noise and
    sigma(Vos) count the trim DAC's two 32-unit groups once `dac_unit` is in the
    design."""
    d = result.devices
    v = result.values
    i0 = v["i0_ua"]
    mid = corner.vdd_v / 2
    gm_n = pair_gm_us(table, d["mn_in"], corner, i0, mid)
    gm_p = pair_gm_us(table, d["mp_in"], corner, i0, mid)
    gm_total = gm_n + gm_p
    vsb_n = pair_vsb(table, d["mn_in"], corner, mid)
    terms = []
    for name, vsb in (("mn_in", vsb_n), ("mp_in", 0.0), ("mp_fold", 0.0), ("mn_fold", 0.0)):
        point = operating(table, d[name], corner, vsb_v=vsb)
        psd = point.noise_10k_v2_um / d[name].w
        gm = point.gm_id * d[name].id_ua
        terms += [(gm, psd), (gm, psd)]
    group = dac_group(d["dac_unit"]) if "dac_unit" in d else None
    if group is not None:
        point = operating(table, group, corner)
        terms += [(point.gm_id * group.id_ua, point.noise_10k_v2_um / group.w)] * 2
    a_vt = mismatch_coefficients()
    mismatch = []
    for name in ("mn_in", "mp_in", "mp_fold", "mn_fold"):
        device = d[name]
        vsb = vsb_n if name == "mn_in" else 0.0
        gm = operating(table, device, corner, vsb_v=vsb).gm_id * device.id_ua
        mismatch.append((gm, a_vt[device.model], device.w, device.l))

    # At code 32 the bit-5 group feeds fold_na and the fixed group fold_nb, a matched
    # pair whose threshold mismatch reaches the input by the group's gm over Gm
    if group is not None:
        gm = operating(table, group, corner).gm_id * group.id_ua
        mismatch.append((gm, a_vt[group.model], group.w, group.l))
    return {
        "gm_us": gm_total,
        "gm_n_us": gm_n,
        "gm_p_us": gm_p,
        "noise_10k_nv": input_noise_nv(terms, gm_total),
        "offset_sigma_mv": offset_sigma_mv(mismatch, gm_total),
    }


SCALED_VALUES = ("i0_ua", "fold_ua", "fold_bottom_largest_ua", "branch_ua", "output_quiescent_ua", "classab_bias_p_ua", "classab_bias_n_ua",
                 "cascode_bias_ua", "reference_ua", "line_ua", "dac_lsb_ua")


def with_bias(result, scale):
    """The design with every current scaled by `scale`, the beta multiplier's current
    at a corner over its current at tt: all of the op-amp's currents follow it."""
    values = dict(result.values)
    for key in SCALED_VALUES:
        values[key] = values[key] * scale
    devices = {name: replace(device, id_ua=device.id_ua * scale) for name, device in result.devices.items()}
    return Design(values, devices, result.capacitors, result.resistors)


def loop_current(output_ua):
    """The class-AB loop's output current, which must be a positive number. The drawn
    current never stands in for it, because the loop's current differs from it, by over
    a third at ff, 85 C and 1.62 V."""
    if output_ua is None or isinstance(output_ua, bool) or not isinstance(output_ua, (int, float)):
        raise SizingError(f"the class-AB loop's output current is needed, not {output_ua!r}")
    if not (math.isfinite(output_ua) and output_ua > 0):
        raise SizingError(f"the class-AB loop's output current must be positive and finite, not {output_ua!r} uA")
    return float(output_ua)


def evaluate(result, table, corner, targets, output_ua):
    """Every figure of one corner that the study alone gives (no input-stage run).
    `output_ua` is the output stage's quiescent current there, from class_ab_loop.
    A missing, non-finite or non-positive current raises SizingError."""
    d = result.devices
    v = result.values
    budget = targets["budget"]
    quiescent = loop_current(output_ua)
    figures = signal_path(result, table, corner)
    figures["cc_pf"] = miller_pf(result, corner)
    figures["gbw_mhz"] = gbw_mhz(figures["gm_us"], figures["cc_pf"])

    # Output stage at the quiescent current
    out_p = operating(table, d["mp_out"], corner, quiescent)
    out_n = operating(table, d["mn_out"], corner, quiescent)
    gm_out = (out_p.gm_id + out_n.gm_id) * quiescent
    gate_pf = (out_p.cgg_f_per_um * d["mp_out"].w + out_n.cgg_f_per_um * d["mn_out"].w) * 1e12
    figures["output_quiescent_ua"] = quiescent
    figures["output_gm_us"] = gm_out
    figures["output_pole_mhz"] = output_pole_mhz(gm_out, budget["load_pf"], gate_pf)

    # Class-AB stacks: two diodes and the current source under (or over) them
    stack_out_n = operating(table, d["mn_stack_out"], corner).vgs_v
    stack_p = (operating(table, d["mp_stack_out"], corner).vgs_v + operating(table, d["mp_stack_ab"], corner).vgs_v
               + operating(table, d["mn_stack_source"], corner).vdsat_v)
    stack_n = (stack_out_n + operating(table, d["mn_stack_ab"], corner, vsb_v=stack_out_n).vgs_v
               + operating(table, d["mp_stack_source"], corner).vdsat_v)
    figures["classab_stack_p_v"] = stack_p
    figures["classab_stack_n_v"] = stack_n
    figures["classab_stack_v"] = max(stack_p, stack_n)

    # Output headroom, both sides. The bottom folding node sits at the mirror's VDSAT
    # at its largest current (see folding_nodes), so the NMOS side counts that VDSAT.
    head_p = output_headroom_mv(out_p.vgs_v, operating(table, d["mp_fold"], corner).vdsat_v, operating(table, d["mp_fold_cascode"], corner).vdsat_v)
    head_n = output_headroom_mv(out_n.vgs_v, bottom_fold_vdsat(result, table, corner), operating(table, d["mn_fold_cascode"], corner).vdsat_v)
    figures["output_headroom_p_mv"] = head_p
    figures["output_headroom_n_mv"] = head_n
    figures["output_headroom_mv"] = min(head_p, head_n)

    # Input overlap
    tail_n = v["tail_vds_v"] + operating(table, d["mn_tail_cascode"], corner).vdsat_v
    tail_p = operating(table, d["mp_tail"], corner).vdsat_v
    vgs_n = operating(table, d["mn_in"], corner, vsb_v=tail_n).vgs_v
    vsg_p = operating(table, d["mp_in"], corner).vgs_v
    figures["ncm_low_v"] = vgs_n + tail_n
    figures["pcm_high_v"] = corner.vdd_v - vsg_p - tail_p
    figures["overlap_v"] = overlap_v(vgs_n, tail_n, vsg_p, tail_p, corner.vdd_v)

    # Trim
    bits = targets["design"]["dac_bits"]
    unit = v["dac_lsb_ua"] * dac_share(result, table, corner, targets["study"]["vds_v"])
    figures["trim_reach_mv"] = trim_reach_mv(unit, figures["gm_us"], bits)
    figures["trim_lsb_mv"] = trim_lsb_mv(unit, figures["gm_us"])
    figures["slew_vus"] = slew_vus(v["i0_ua"], figures["cc_pf"])
    return figures


def miller_pf(result, corner):
    """The Miller capacitance at a corner's capacitor setting, both halves together."""
    if corner.passives == "typical":
        return result.values["cc_pf"]
    return result.values["cc_pf"] * mim_scale(result.capacitors["cc"]["w"], corner.passives)


def refusals(figures, corner, targets):
    """Every budget that `figures` of `corner` break, as SizingRefused."""
    budget = targets["budget"]
    where = corner_label(corner)
    checks = [
        lambda: check_overlap(figures["overlap_v"], where),
        lambda: check_stack(figures["classab_stack_v"], corner.vdd_v, budget["stack_margin_v"], where),
        lambda: check_headroom(figures["output_headroom_mv"], budget["headroom_margin_mv"], where),
        lambda: check_noise(figures["noise_10k_nv"], budget["noise_10k_nv"], where),
        lambda: check_output_pole(figures["output_pole_mhz"], figures["gbw_mhz"], budget["output_pole_over_gbw"], where),
        lambda: check_trim(figures["trim_reach_mv"], figures["trim_lsb_mv"], figures["offset_sigma_mv"], budget["trim_sigmas"],
                           budget["trim_extra_mv"], budget["trim_lsb_mv"], where),
    ]
    found = []
    for check in checks:
        try:
            check()
        except SizingRefused as refusal:
            found.append(refusal)
    return found


def quiescent_items(result, output_ua, startup_ua):
    """Supply current, part by part, in uA: at tt for the drawn design, at a corner for
    one scaled by with_bias. `output_ua` is the output stage's current from
    class_ab_loop and `startup_ua` the start-up inverter's from the bias runs; a
    missing, non-finite or non-positive output current raises SizingError."""
    output = loop_current(output_ua)
    if isinstance(startup_ua, bool) or not isinstance(startup_ua, (int, float)) or not (math.isfinite(startup_ua) and startup_ua >= 0):
        raise SizingError(f"the start-up inverter's current is needed, not {startup_ua!r}")
    v = result.values
    f_i0 = v["replica_fraction"] * v["i0_ua"]
    reference = (1 - v["ccda_dead_band"]) * f_i0
    bits = v["dac_bits"]
    return {
        "folding sources (two)": 2 * v["fold_ua"],
        "PMOS pair tail": v["i0_ua"],
        "replica tails and CCDA branches": 2 * f_i0 + 2 * reference,
        "output stage": output,
        "class-AB stacks (two)": v["classab_bias_p_ua"] + v["classab_bias_n_ua"],
        "cascode bias (five lines)": 5 * v["cascode_bias_ua"],
        "beta multiplier (two branches)": 2 * v["reference_ua"],
        "start-up inverter": startup_ua,
        "mirror bias lines (six, the trim DAC's among them)": 6 * v["line_ua"],
        # Every unit of the binary array runs, into fold_na or into vss, beside the fixed 32
        "trim DAC units": (2 ** bits - 1 + 2 ** (bits - 1)) * v["dac_lsb_ua"],
    }


# Input-stage runs: tails and Gm spread over common mode, corners and a ramp

def check_gm_spread(spread, limit_pct, where):
    if spread > limit_pct:
        raise SizingRefused("gm spread", f"{spread:.1f} % over common mode passes {limit_pct} % at {where}")


def stage_figures(i0_ua, k1, k2, flat, ratio1, ramp, tolerance, where):
    """Tail maxima, tail refusals and Gm spreads of one corner from its input-stage
    runs. `flat` and `ratio1` are input_stage.Sweep, `ramp` an input_stage.Ramp."""
    from tilemint.input_stage import MID

    problems = []
    running_n = flat.replica_n_ua >= 0.99 * flat.replica_n_ua[MID]
    running_p = flat.replica_p_ua >= 0.99 * flat.replica_p_ua[MID]
    checks = [
        (k1, flat.tail_n_ua, running_n, flat.tail_n_ua[MID], f"{where}, NMOS tail over common mode"),
        (k2, flat.tail_p_ua, running_p, flat.tail_p_ua[MID], f"{where}, PMOS tail over common mode"),
        (k1, ramp.tail_n_ua, [False] * len(ramp.tail_n_ua), ramp.tail_n_ua[-1], f"{where}, NMOS tail on the supply ramp"),
        (k2, ramp.tail_p_ua, [False] * len(ramp.tail_p_ua), ramp.tail_p_ua[-1], f"{where}, PMOS tail on the supply ramp"),
    ]
    for k, tail, running, mid, label in checks:
        try:
            check_tails(i0_ua, k, tail, running, mid, tolerance, label)
        except SizingRefused as refusal:
            problems.append(refusal)
    return {
        "tail_max_ratio": tail_max_ratio(i0_ua, flat.tail_n_ua, flat.tail_p_ua, ramp.tail_n_ua, ramp.tail_p_ua),
        "tail_mid_n_ua": float(flat.tail_n_ua[MID]),
        "tail_mid_p_ua": float(flat.tail_p_ua[MID]),
        "gm_stage_us": float(flat.gm_us[MID]),
        "gm_spread_pct": spread_pct(flat.gm_us, flat.gm_us[MID]),
        "gm_spread_k1_pct": spread_pct(ratio1.gm_us, ratio1.gm_us[MID]),
    }, problems


# Writing sizing.toml and the tables of doc/sizing.md

HEADER = ("# Generated by tilemint.sizing (make sizing) from design/opamp/targets.toml and the device study.\n"
          "# Change the targets and run make sizing again rather than editing this file.\n")


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise SizingError(f"cannot write a non-finite number {value}")
        return repr(round(value, 4))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise SizingError(f"cannot write {value!r} to TOML")


def toml_text(tables):
    """`tables`: {"design": {...}, "device.mn_in": {...}, ...}, in the order given."""
    lines = [HEADER]
    for name, table in tables.items():
        lines.append(f"[{name}]")
        for key, value in table.items():
            lines.append(f"{key} = {_toml_value(value)}")
        lines.append("")
    return "\n".join(lines)


def sizing_tables(result, predicted=None, constant_gm=None):
    values = {key: value for key, value in result.values.items() if not isinstance(value, dict)}
    tables = {"design": values}
    if constant_gm:
        tables["constant_gm"] = constant_gm
    for device in result.devices.values():
        tables[f"device.{device.name}"] = {"model": device.model, "w": device.w, "l": device.l, "nf": device.nf,
                                           "count": device.count, "id_ua": round(device.id_ua, 4), "about": device.about}
    for name, capacitor in result.capacitors.items():
        tables[f"capacitor.{name}"] = capacitor
    for name, resistor in result.resistors.items():
        tables[f"resistor.{name}"] = resistor
    for name, figures in (predicted or {}).items():
        tables[f"predicted.{name}"] = figures
    return tables


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def fill_doc(path, sections):
    """Replaces the text between `<!-- begin NAME -->` and `<!-- end NAME -->` in `path`
    for each NAME of `sections`. A marker pair that is missing raises."""
    text = Path(path).read_text()
    for name, body in sections.items():
        begin, end = f"<!-- begin {name} -->", f"<!-- end {name} -->"
        if text.count(begin) != 1 or text.count(end) != 1:
            raise SizingError(f"{path} must hold exactly one {begin} ... {end} pair")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = f"{head}{begin}\n{body}\n{end}{tail}"
    Path(path).write_text(text)


PREDICTED_KEYS = ("iq_ua", "gm_us", "gbw_mhz", "output_quiescent_ua", "output_pole_mhz", "noise_10k_nv", "offset_sigma_mv", "trim_reach_mv",
                  "gm_spread_pct", "gm_spread_k1_pct", "tail_max_ratio", "classab_stack_v", "output_headroom_mv", "cc_pf",
                  "least_gbw_mhz")


def folding_nodes(result, table, corner, margin):
    """Folding-node voltages at `corner`, by the bias rule of the tt design: each
    folding device's VDSAT at that corner plus the cascode margin. The top one is
    given as its distance below VDD."""
    d = result.devices
    return (operating(table, d["mp_fold"], corner).vdsat_v + margin,
            bottom_fold_vdsat(result, table, corner) + margin)


def run_stage(sizes_path, corners, nodes, folder, jobs, kinds=("flat", "ratio1", "ramp"), candidates=None):
    """Input-stage runs at every corner, in parallel, with the folding nodes of each
    corner (`nodes`: corner name -> (top, bottom)). `candidates` maps a label to
    CCDA unit counts ((M1, N1), (M2, N2)) to try instead of the file's."""
    from concurrent.futures import ThreadPoolExecutor

    from tilemint import input_stage

    base_sizes = input_stage.load_sizes(sizes_path)
    variants = candidates or {"": None}
    work = []
    for label, units in variants.items():
        sizes = base_sizes if units is None else replace(base_sizes, ccda1_units=tuple(units[0]), ccda2_units=tuple(units[1]))
        for corner in corners:
            top, bottom = nodes[corner.name]
            here = replace(sizes, fold_top_v=round(top, 4), fold_bottom_v=round(bottom, 4))
            base = Path(folder) / (label or "design") / corner.name
            arguments = (here, corner.process, corner.temp_c, corner.vdd_v)
            for kind in kinds:
                if kind == "ramp":
                    work.append(((label, corner.name, kind), input_stage.ramp_dc, arguments + (base / kind,)))
                else:
                    work.append(((label, corner.name, kind), input_stage.sweep, arguments + (kind, base / kind)))
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(function, *arguments) for key, function, arguments in work}
        for (label, name, kind), future in futures.items():
            results[(name, kind) if candidates is None else (label, name, kind)] = future.result()
    return results


def half_spreads(sweep):
    """Gm spread below and above VDD/2, in percent: the PMOS pair's side, which CCDA2
    holds up, and the NMOS pair's side, which CCDA1 holds up."""
    from tilemint.input_stage import MID

    reference = sweep.gm_us[MID]
    return spread_pct(sweep.gm_us[: MID + 1], reference), spread_pct(sweep.gm_us[MID:], reference)


def unit_candidates(m, n, span=(-2, 4)):
    """Output unit counts around N for a CCDA of M diode units, never both odd."""
    return [candidate for candidate in range(max(1, n + span[0]), n + span[1]) if not (m % 2 and candidate % 2)]


def chosen_units(searched, design):
    """The searched CCDA counts, with CCDA2's taken from the targets where they give
    it as [M, N], N at least M."""
    given = design.get("ccda2_units")
    if given is None:
        return searched
    if (not isinstance(given, list) or len(given) != 2 or not all(isinstance(count, int) and not isinstance(count, bool) for count in given)
            or given[0] < 1 or given[1] < given[0]):
        raise SizingError(f"ccda2_units must be [M, N] with 1 <= M <= N, got {given!r}")
    return (tuple(searched[0]), tuple(given))


SEARCH_BATCHES = 3
SEARCH_STEP = 3  # counts a batch moves past an edge


def least_count(m):
    """The least output count that unit_candidates gives for M diode units: 1, or 2
    when M is odd, because both counts odd is refused."""
    return 2 if m % 2 else 1


def search_edge(spreads, floor=1):
    """The best output count of one CCDA and where it sits among the counts tried.
    `spreads` maps each count N tried to its worst Gm spread (%) over the corners. The
    best count has the least worst spread, ties keeping the count tried first. Returns
    (N, side), side +1 when N is the greatest count tried, -1 when it is the least and
    0 inside. A best count at `floor`, the least count the search can reach, is inside,
    because no batch can go below it. An empty table or a spread that is not a finite
    number raises SizingError."""
    if not spreads:
        raise SizingError("no CCDA output counts were tried")
    for count, spread in spreads.items():
        if not isinstance(spread, (int, float)) or isinstance(spread, bool) or not math.isfinite(spread):
            raise SizingError(f"the worst spread of output count {count} is {_figure(spread)}, not a number")
    best = worst(spreads, key=lambda count: spreads[count])
    if best == max(spreads):
        return best, 1
    if best == min(spreads) and best > floor:
        return best, -1
    return best, 0


def refine_units(result, targets, table, corners, nodes, work, jobs):
    """The minimax K comes from the study's gm alone. Here each CCDA's output count is
    chosen again from input-stage runs at every corner, which also see a pair leaving
    saturation near its rail: CCDA2's count by the worst spread below VDD/2, CCDA1's
    by the worst above it.

    A batch of counts is run around the centres, and while a side's best count sits
    at the edge of the counts tried (search_edge), one more batch is run past it,
    SEARCH_BATCHES at most. A side still at its edge after the last batch raises
    SizingRefused with the budget "ccda units", because the spread still falls past
    the counts tried and the count is undecided. It is raised, not gathered under
    [refused] with the other budgets, because every later figure of the sizing rests
    on the counts; the remedy is a wider search or counts given with --units or
    ccda2_units."""
    v = result.values
    (m1, n1), (m2, n2) = v["ccda1_units"], v["ccda2_units"]
    candidate = work / "candidate.toml"
    candidate.write_text(toml_text(sizing_tables(result)))
    high, low = {}, {}
    table_rows = []

    for batch in range(SEARCH_BATCHES):
        ones, twos = unit_candidates(m1, n1), unit_candidates(m2, n2)
        count = max(len(ones), len(twos))
        candidates = {f"try_{batch}_{index}": ((m1, ones[min(index, len(ones) - 1)]), (m2, twos[min(index, len(twos) - 1)]))
                      for index in range(count)}
        runs = run_stage(candidate, corners, nodes, work / "units", jobs, kinds=("flat",), candidates=candidates)
        for label, units in candidates.items():
            high[units[0][1]] = max(half_spreads(runs[(label, c.name, "flat")])[1] for c in corners)
            low[units[1][1]] = max(half_spreads(runs[(label, c.name, "flat")])[0] for c in corners)
            table_rows.append([label, f"{units[0][0]}:{units[0][1]}", f"{high[units[0][1]]:.1f}",
                               f"{units[1][0]}:{units[1][1]}", f"{low[units[1][1]]:.1f}"])
        best_one, edge_one = search_edge(high, least_count(m1))
        best_two, edge_two = search_edge(low, least_count(m2))
        if not (edge_one or edge_two):
            return ((m1, best_one), (m2, best_two)), table_rows

        # Past the top edge the next batch moves up, otherwise down; a side already
        # inside moves down too, so that its half of each run tries new counts.
        n1 = best_one + (SEARCH_STEP if edge_one > 0 else -SEARCH_STEP)
        n2 = best_two + (SEARCH_STEP if edge_two > 0 else -SEARCH_STEP)

    stuck = [f"{name}'s best count {m}:{best} ({spreads[best]:.1f} %) is the {'greatest' if edge > 0 else 'least'} "
             f"of {m}:{min(spreads)} to {m}:{max(spreads)}"
             for name, m, best, edge, spreads in (("CCDA1", m1, best_one, edge_one, high), ("CCDA2", m2, best_two, edge_two, low))
             if edge]
    raise SizingRefused("ccda units", f"after {SEARCH_BATCHES} batches {' and '.join(stuck)}, so the spread may fall further past them")


def main(argv=None):
    import argparse
    import os

    parser = argparse.ArgumentParser(description="Hand sizing of the op-amp from the device study.")
    parser.add_argument("--targets", default="design/opamp/targets.toml")
    parser.add_argument("--study", default="build/study")
    parser.add_argument("--out", default="design/opamp/sizing.toml")
    parser.add_argument("--doc", default="doc/sizing.md")
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--units", help="M1:N1,M2:N2 to skip the search for the CCDA unit counts while working")
    options = parser.parse_args(argv)

    targets = load_targets(options.targets)
    budget = targets["budget"]
    table = study.load(options.study)
    work = Path(options.work)
    work.mkdir(parents=True, exist_ok=True)
    result = size(targets, table, folder=work / "resistor")

    # The input stage sees only the transistors, so its runs cover the typical grid;
    # the passives move the bias current and the Miller capacitance, which the box adds
    grid = corner_grid(supplies=tuple(budget["vdd_v"]))
    box = corner_grid(supplies=tuple(budget["vdd_v"]), passives=PASSIVES)
    typical = {mos_key(c): c for c in grid}

    # CCDA unit counts from the input-stage runs, then every figure on the result
    margin = targets["design"]["cascode_margin_v"]
    nodes = {c.name: folding_nodes(result, table, c, margin) for c in grid}
    if options.units:
        chosen = tuple(tuple(int(count) for count in pair.split(":")) for pair in options.units.split(","))
        unit_rows = [["given", f"{chosen[0][0]}:{chosen[0][1]}", "", f"{chosen[1][0]}:{chosen[1][1]}", ""]]
    else:
        searched, unit_rows = refine_units(result, targets, table, grid, nodes, work, options.jobs)
        chosen = chosen_units(searched, targets["design"])
        if chosen != searched:
            unit_rows.append(["targets", f"{chosen[0][0]}:{chosen[0][1]}", "", f"{chosen[1][0]}:{chosen[1][1]}", ""])
    result = size(targets, table, units=chosen, folder=work / "resistor")

    bias, beta_runs = tune_beta(result, targets, box, work / "beta", options.jobs)

    # Every current follows the bias, and the class-AB loop sets the output's
    scales = {c.name: beta_runs[c.name]["bias_ua"] / bias["bias_ua_tt"] for c in box}
    scaled_designs = {c.name: with_bias(result, scales[c.name]) for c in box}
    loops = {c.name: class_ab_loop(scaled_designs[c.name], table, c, targets["study"]["vds_v"]) for c in box}
    figures = {c.name: evaluate(scaled_designs[c.name], table, c, targets, loops[c.name].output_ua) for c in box}
    problems = [problem for c in box for problem in refusals(figures[c.name], c, targets)]
    tt = CI_CORNERS[0]
    items = quiescent_items(result, loops[tt.name].output_ua, beta_runs[tt.name]["startup_ua"])
    total = sum(items.values())
    try:
        check_quiescent(total, budget["iq_ua"])
    except SizingRefused as refusal:
        problems.append(refusal)
    for c in box:
        here = figures[c.name]
        here["bias_ua"] = beta_runs[c.name]["bias_ua"]
        here["iq_ua"] = sum(quiescent_items(scaled_designs[c.name], loops[c.name].output_ua, beta_runs[c.name]["startup_ua"]).values())
        here["least_gbw_mhz"] = least_gbw_mhz(here["gbw_mhz"], budget["crossing_share"])
        for check in (lambda: check_quiescent(here["iq_ua"], budget["iq_box_ua"], corner_label(c)),
                      lambda: check_least_gbw(here["least_gbw_mhz"], budget["least_gbw_mhz"], corner_label(c))):
            try:
                check()
            except SizingRefused as refusal:
                problems.append(refusal)
    ratio, slowest, largest = gbw_per_current({c.name: figures[c.name] for c in box})
    try:
        check_gbw_per_current(ratio, budget["gbw_per_ua"], slowest, largest)
    except SizingRefused as refusal:
        problems.append(refusal)

    # Input-stage runs at the typical grid, their figures shared by the passive corners
    nodes = {c.name: folding_nodes(result, table, c, margin) for c in grid}
    candidate = work / "candidate.toml"
    candidate.write_text(toml_text(sizing_tables(result)))
    runs = run_stage(candidate, grid, nodes, work / "runs", options.jobs)
    v = result.values
    stages = {}
    for c in grid:
        stage, found = stage_figures(v["i0_ua"], v["k1"], v["k2"], runs[(c.name, "flat")], runs[(c.name, "ratio1")],
                                     runs[(c.name, "ramp")], budget["tail_mid_tolerance"], c.name)
        try:
            check_gm_spread(stage["gm_spread_pct"], budget["gm_spread_pct"], c.name)
        except SizingRefused as refusal:
            found.append(refusal)
        stages[mos_key(c)] = stage
        problems += found
    for c in box:
        figures[c.name].update(stages[mos_key(c)])

    named = {c.name: c for c in CI_CORNERS + CROSSINGS}
    predicted = {name: {key: round(float(figures[name][key]), 4) for key in PREDICTED_KEYS} for name in named}
    for name, c in named.items():
        top, bottom = nodes[typical[mos_key(c)].name]
        predicted[name]["fold_top_v"], predicted[name]["fold_bottom_v"] = round(top, 4), round(bottom, 4)
        predicted[name]["bias_ua"] = round(beta_runs[name]["bias_ua"], 4)
        for key in ("tail_mid_n_ua", "tail_mid_p_ua"):
            predicted[name][key] = round(figures[name][key] * scales[name], 4)
    constant_gm = {f"k1_{name}": value for name, value in v["k1_per_corner"].items()}
    constant_gm.update({f"k2_{name}": value for name, value in v["k2_per_corner"].items()})
    tables = sizing_tables(result, predicted, constant_gm)
    tables["bias"] = bias
    extremes = box_extremes(box)
    tables["box"] = {"gbw_per_ua": round(ratio, 5), "slowest": slowest, "largest": largest,
                     "least_gbw_mhz": round(figures[slowest]["least_gbw_mhz"], 4), "largest_iq_ua": round(figures[largest]["iq_ua"], 4),
                     "about": "least predicted GBW over largest supply current across the box, and the corners where they fall"}
    tables["classab"] = {f"output_ua_{c.name}": round(loops[c.name].output_ua, 4) for c in [tt] + extremes}
    tables["classab"]["about"] = "output current of the class-AB loop at tt and at the box's extreme corners, for the operating-point check"
    area = predicted_area(result)
    tables["area"] = {key: round(value, 1) for key, value in area.items()}

    # A broken budget is named in the file and on the terminal; every one must
    # stand in signoff/pending, which the tests hold the file to.
    refused = {}
    for problem in problems:
        refused.setdefault(problem.budget.replace(" ", "_").replace("-", "_"), []).append(str(problem))
    if refused:
        tables["refused"] = refused
    report = doc_sections(result, figures, grid, items, total, table, targets)
    report.update(box_sections(figures, box, extremes, ratio, slowest, largest, area, bias, targets))
    report["units"] = markdown_table(["Try", "CCDA1 M:N", "Worst spread above VDD/2 (%)", "CCDA2 M:N", "Worst spread below VDD/2 (%)"], unit_rows) + (
        f"\n\nChosen: CCDA1 {chosen[0][0]}:{chosen[0][1]}, CCDA2 {chosen[1][0]}:{chosen[1][1]}.")
    (work / "report.md").write_text("\n\n".join(f"## {name}\n\n{body}" for name, body in report.items()) + "\n")
    Path(options.out).write_text(toml_text(tables))
    if Path(options.doc).is_file():
        fill_doc(options.doc, report)
    for problem in problems:
        print(f"sizing refused, {problem}", file=sys.stderr)
    print(f"sizing: least GBW over largest iq {ratio:.4f} MHz/uA, least GBW {figures[slowest]['least_gbw_mhz']:.2f} MHz at {slowest}, "
          f"largest iq {figures[largest]['iq_ua']:.1f} uA at {largest}, predicted area {area['total_um2']:.0f} um2")
    if problems:
        print(f"sizing: {len(problems)} refusal(s) in {len(refused)} budget(s), listed under [refused] in {options.out}")
    else:
        print(f"sizing: every budget held at {len(box)} corners")
    print(f"sizing: wrote {options.out}")
    return 0


def predicted_area(result):
    """Areas in um2: the MOS gates as drawn, each device drawn as the library's unit
    MOS cell (fingers, dummies, guard ring) and counted as often as it is repeated, the
    Miller capacitors' plates and the resistors' bodies. No capacitor or resistor
    primitive exists yet, so those two are counted as drawn, with no overhead."""
    import klayout.db as db

    from tilemint import device as unit_device
    from tilemint import netlist, tech

    layout = db.Layout()
    layout.dbu = tech.DBU
    gates = cells = 0.0
    for d in result.devices.values():
        # The library draws an even finger count, so an odd device gets one more finger
        fingers = d.nf + d.nf % 2
        circuit = netlist.Circuit(f"area_{d.name}", ["d", "g", "s", "b"],
                                  [netlist.Device(d.name, d.model, d.w / d.nf * fingers, d.l, fingers, {"D": "d", "G": "g", "S": "s", "B": "b"})])
        box = unit_device.unit_mos(layout, circuit).dbbox()
        gates += d.w * d.l * d.count
        cells += box.width() * box.height() * d.count
    capacitors = sum(c["w"] * c["l"] * c["count"] for c in result.capacitors.values())
    resistors = sum(r["w"] * r["l"] for r in result.resistors.values())
    return {"gate_um2": gates, "mos_cells_um2": cells, "capacitor_um2": capacitors, "resistor_um2": resistors,
            "total_um2": cells + capacitors + resistors}


def box_sections(figures, box, extremes, ratio, slowest, largest, area, bias, targets):
    """The tables of doc/sizing.md over the operating box."""
    budget = targets["budget"]
    sections = {}
    rows = []
    for c in extremes:
        here = figures[c.name]
        rows.append([c.name, c.process, f"{c.vdd_v:g}", f"{c.temp_c:g}", c.passives, f"{here['bias_ua']:.2f}", f"{here['iq_ua']:.1f}",
                     f"{here['output_quiescent_ua']:.1f}", f"{here['cc_pf']:.2f}", f"{here['gbw_mhz']:.2f}", f"{here['least_gbw_mhz']:.2f}",
                     f"{here['output_pole_mhz'] / here['gbw_mhz']:.2f}", f"{here['noise_10k_nv']:.1f}"])
    sections["box"] = markdown_table(["Corner", "Process", "VDD (V)", "Temp (C)", "R and C", "Bias (uA)", "iq (uA)", "Output (uA)",
                                      "Cc (pF)", "Gm / (2 pi Cc) (MHz)", "Least GBW (MHz)", "Pole / GBW", "Noise (nV/rtHz)"], rows) + (
        f"\n\nLeast GBW over largest iq across all {len(box)} corners: {ratio:.4f} MHz/uA, with the least GBW "
        f"({figures[slowest]['least_gbw_mhz']:.2f} MHz) at `{slowest}` and the largest iq ({figures[largest]['iq_ua']:.1f} uA) at "
        f"`{largest}`, against {budget['gbw_per_ua']} MHz/uA. The least GBW is Gm / (2 pi Cc) at VDD/2 times the crossing's "
        f"measured share, {budget['crossing_share']}. The bias current runs from {bias['bias_ua_min']:.2f} to "
        f"{bias['bias_ua_max']:.2f} uA over the box, and from {bias['bias_ua_ci_min']:.2f} to {bias['bias_ua_ci_max']:.2f} uA "
        f"over the CI corners, which gives the `bias_op` window of {bias['bias_op_min']:.3f} to {bias['bias_op_max']:.3f} uA.")
    sections["area"] = markdown_table(["Part", "Drawn (um2)", "With the primitives' overhead (um2)"],
                                      [["MOS gates", f"{area['gate_um2']:.0f}", f"{area['mos_cells_um2']:.0f}"],
                                       ["Miller capacitors", f"{area['capacitor_um2']:.0f}", f"{area['capacitor_um2']:.0f}"],
                                       ["Resistors", f"{area['resistor_um2']:.0f}", f"{area['resistor_um2']:.0f}"],
                                       ["Total", f"{area['gate_um2'] + area['capacitor_um2'] + area['resistor_um2']:.0f}", f"{area['total_um2']:.0f}"]])
    return sections


def doc_sections(result, figures, corners, items, total, table, targets):
    """The generated tables of doc/sizing.md, by marker name."""
    v = result.values
    tt = CI_CORNERS[0]
    sections = {}

    rows = []
    for device in result.devices.values():
        if device.id_ua > 0:
            point = operating(table, device, tt, vsb_v=0.45 if device.name == "mn_in" else 0.0)
            figures_tt = [f"{point.gm_id:.1f}", f"{point.vgs_v:.3f}", f"{point.vdsat_v:.3f}"]
        else:
            figures_tt = ["switch", "", ""]
        rows.append([f"`{device.name}`", device.model, f"{device.w:g}", f"{device.l:g}", device.nf, device.count,
                     f"{device.id_ua:.4g}", *figures_tt])
    sections["devices"] = markdown_table(["Device", "Model", "W (um)", "L (um)", "Fingers", "Count", "ID (uA)", "gm/ID at tt (1/V)", "VGS at tt (V)", "VDSAT at tt (V)"], rows)

    rows = [[c.name, c.process, f"{c.temp_c:g}", f"{c.vdd_v:g}", f"{v['k1_per_corner'][c.name]:.3f}", f"{v['k2_per_corner'][c.name]:.3f}"]
            for c in corners if c.name in v["k1_per_corner"]]
    sections["constant-gm"] = markdown_table(["Corner", "Process", "Temp (C)", "VDD (V)", "K for the NMOS pair", "K for the PMOS pair"], rows) + (
        f"\n\nChosen: K1 = {v['k1']:.3f} ({v['ccda1_units'][0]}:{v['ccda1_units'][1]} units at a replica fraction of {v['replica_fraction']}),"
        f" K2 = {v['k2']:.3f} ({v['ccda2_units'][0]}:{v['ccda2_units'][1]}). Minimax values before rounding to units:"
        f" {v['k1_minimax']:.3f} and {v['k2_minimax']:.3f}.")

    def corner_rows(keys, formats):
        return [[c.name] + [format(figures[c.name][key], fmt) for key, fmt in zip(keys, formats)] for c in corners]

    sections["overlap"] = markdown_table(["Corner", "NMOS pair runs above (V)", "PMOS pair runs below (V)", "Overlap (mV)"],
                                         [[c.name, f"{figures[c.name]['ncm_low_v']:.3f}", f"{figures[c.name]['pcm_high_v']:.3f}",
                                           f"{figures[c.name]['overlap_v'] * 1e3:.0f}"] for c in corners])
    sections["tails"] = markdown_table(["Corner", "NMOS tail at VDD/2 (uA)", "PMOS tail at VDD/2 (uA)", "Largest tail / I0"],
                                       corner_rows(["tail_mid_n_ua", "tail_mid_p_ua", "tail_max_ratio"], [".2f", ".2f", ".3f"]))
    sections["stack"] = markdown_table(["Corner", "PMOS stack (V)", "NMOS stack (V)", "VDD - 0.1 V"],
                                       [[c.name, f"{figures[c.name]['classab_stack_p_v']:.3f}", f"{figures[c.name]['classab_stack_n_v']:.3f}",
                                         f"{c.vdd_v - targets['budget']['stack_margin_v']:.2f}"] for c in corners])
    sections["headroom"] = markdown_table(["Corner", "PMOS side (mV)", "NMOS side (mV)"],
                                          corner_rows(["output_headroom_p_mv", "output_headroom_n_mv"], [".0f", ".0f"]))
    sections["noise-offset"] = markdown_table(["Corner", "Gm (uS)", "Noise at 10 kHz (nV/rtHz)", "sigma(Vos) (mV)", "Trim reach (mV)", "LSB (mV)"],
                                              corner_rows(["gm_us", "noise_10k_nv", "offset_sigma_mv", "trim_reach_mv", "trim_lsb_mv"],
                                                          [".0f", ".1f", ".2f", ".2f", ".3f"]))
    sections["compensation"] = markdown_table(["Corner", "GBW (MHz)", "Output current (uA)", "Output gm (uS)", "Output pole (MHz)", "Pole / GBW", "Slew (V/us)"],
                                              [[c.name, f"{figures[c.name]['gbw_mhz']:.2f}", f"{figures[c.name]['output_quiescent_ua']:.1f}",
                                                f"{figures[c.name]['output_gm_us']:.0f}", f"{figures[c.name]['output_pole_mhz']:.1f}",
                                                f"{figures[c.name]['output_pole_mhz'] / figures[c.name]['gbw_mhz']:.2f}",
                                                f"{figures[c.name]['slew_vus']:.2f}"] for c in corners])
    sections["current"] = markdown_table(["Part", "Current at tt (uA)"], [[name, f"{value:.1f}"] for name, value in items.items()] + [["Total", f"{total:.1f}"]])
    sections["spread"] = markdown_table(["Corner", "Gm spread (%)", "Gm spread with the CCDA ratio at 1 (%)"],
                                        corner_rows(["gm_spread_pct", "gm_spread_k1_pct"], [".1f", ".1f"]))
    nominal = figures[worst(CI_CORNERS, key=lambda c: figures[c.name]["gm_spread_pct"], lowest=False).name]["gm_spread_pct"]
    fault = figures[worst(CI_CORNERS, key=lambda c: figures[c.name]["gm_spread_k1_pct"]).name]["gm_spread_k1_pct"]
    low, high = gbw_flat_band(nominal, fault)
    ci_rows = [[c.name, f"{figures[c.name]['gm_spread_pct']:.1f}", f"{figures[c.name]['gm_spread_k1_pct']:.1f}"] for c in CI_CORNERS]
    band = (f"The band for `gbw_flat` runs from {low:.1f} % to {high:.1f} %." if low is not None
            else "No band exists: the nominal spread with its margin reaches the spread with the ratio at 1.")
    sections["gbw-flat"] = markdown_table(["CI corner", "Nominal spread (%)", "Spread with the CCDA ratio at 1 (%)"], ci_rows) + (
        f"\n\nLargest nominal spread {nominal:.1f} %, least spread with the ratio at 1 {fault:.1f} %, "
        f"margin {GBW_FLAT_MARGIN_PCT:g} points on each side. {band}")
    named = [c for c in CI_CORNERS + CROSSINGS]
    sections["predicted"] = markdown_table(["Figure"] + [c.name for c in named],
                                           [[key] + [f"{figures[c.name][key]:.4g}" for c in named] for key in PREDICTED_KEYS])
    return sections


GBW_FLAT_MARGIN_PCT = 5.0


def gbw_flat_band(nominal_pct, fault_pct, margin=GBW_FLAT_MARGIN_PCT):
    """Limits between which a gbw_flat row both passes the nominal design and fails
    the ratio-1 fault, each with `margin` points to spare; (None, None) if none."""
    low, high = nominal_pct + margin, fault_pct - margin
    return (low, high) if low < high else (None, None)


if __name__ == "__main__":
    sys.exit(main())
