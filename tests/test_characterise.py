import math

import numpy as np
import pytest

from model.characterise import (
    CharacterisationError,
    aligned_signs,
    amplifier_share,
    check_op,
    finite_difference_gain,
    flatten_cell,
    flicker_corner,
    gain_curve,
    imbalance_groups,
    imbalanced_netlist,
    integrate_psd,
    integrator_caps,
    interp_db,
    mismatch_slopes,
    mos_devices,
    need,
    noise_contributions,
    noise_groups,
    printed_scalars,
    settling_tau,
    slew_rate,
    subckt_body,
    subckt_names,
    with_parents,
    threshold_sigma,
    worst_db,
    _spice_number,
)


# dc gain

def test_gain_of_a_straight_line():
    vin = np.linspace(-1e-3, 1e-3, 21)
    assert finite_difference_gain(vin, 2500 * vin + 0.1) == pytest.approx(np.full(21, 2500.0))


def test_gain_keeps_its_sign():
    vin = np.linspace(-1e-3, 1e-3, 21)
    assert np.all(finite_difference_gain(vin, -2500 * vin) == pytest.approx(-2500.0))


def test_gain_curve_of_a_tanh_stage():
    swing, gain = 1.2, 3000.0
    vin = np.linspace(-2e-3, 2e-3, 4001)
    vout = swing * np.tanh(vin * gain / swing)
    grid = np.array([-0.6, 0.0, 0.6])
    expected = gain * (1 - (grid / swing) ** 2)
    assert gain_curve(vin, vout, grid) == pytest.approx(expected, rel=1e-3)


def test_gain_curve_is_read_against_output_not_input():
    vin = np.linspace(0, 1e-3, 101)
    vout = 1000 * vin ** 0.5 * 0.03
    grid = np.array([0.3, 0.6])
    # d(vout)/d(vin) = 15 / sqrt(vin), with vin = (vout/30)^2
    expected = 15 / (grid / 30)
    assert gain_curve(vin, vout, grid) == pytest.approx(expected, rel=2e-2)


@pytest.mark.parametrize("vin, vout", [
    ([0, 1, 1, 2], [0, 1, 2, 3]),
    ([0, 1, 2], [0, 1]),
    ([0, 1, np.nan], [0, 1, 2]),
    ([], []),
])
def test_gain_rejects_garbled_sweeps(vin, vout):
    with pytest.raises(ValueError):
        finite_difference_gain(vin, vout)


def test_gain_curve_rejects_a_grid_beyond_the_sweep():
    vin = np.linspace(-1e-3, 1e-3, 21)
    with pytest.raises(ValueError):
        gain_curve(vin, 1000 * vin, np.array([-1.5, 0.0]))


def test_gain_curve_rejects_a_folding_output():
    vin = np.linspace(-1e-3, 1e-3, 21)
    with pytest.raises(ValueError):
        gain_curve(vin, np.cos(vin * 1e3), np.array([0.9]))


# noise integration

def test_integral_of_a_one_pole_density():
    freq = np.logspace(0, 10, 201)
    fc, s0 = 1e6, 4e-15
    psd = s0 / (1 + (freq / fc) ** 2)
    exact = s0 * fc * (math.atan(1e10 / fc) - math.atan(1 / fc))
    assert integrate_psd(freq, psd) == pytest.approx(exact, rel=5e-3)


def test_integral_of_one_over_f_is_exact():
    freq = np.logspace(0, 4, 41)
    assert integrate_psd(freq, 1e-12 / freq) == pytest.approx(1e-12 * math.log(1e4), rel=1e-12)


def test_integral_between_limits_off_the_grid():
    freq = np.logspace(0, 6, 601)
    assert integrate_psd(freq, np.full(601, 2e-15), 10.0, 8e3) == pytest.approx(2e-15 * (8e3 - 10.0), rel=1e-3)


@pytest.mark.parametrize("freq, psd, limits", [
    ([1, 10, 5], [1, 1, 1], ()),
    ([1, 10, 100], [1, -1, 1], ()),
    ([0, 10, 100], [1, 1, 1], ()),
    ([1, 10, 100], [1, 1], ()),
    ([1, 10, 100], [1, 1, 1], (0.5, 50)),
    ([1, 10, 100], [1, 1, 1], (50, 20)),
])
def test_integral_rejects_garbled_records(freq, psd, limits):
    with pytest.raises(ValueError):
        integrate_psd(freq, psd, *limits)


def test_flicker_corner_of_a_known_density():
    freq = np.logspace(0, 7, 281)
    psd = 3e-15 * (1 + 1e4 / freq)
    floor, corner = flicker_corner(freq, psd)
    assert floor == pytest.approx(3e-15 * 1.01, rel=1e-6)
    assert corner == pytest.approx(1e4 / 1.02, rel=1e-2)


def test_flicker_corner_absent_on_a_white_density():
    freq = np.logspace(0, 7, 71)
    floor, corner = flicker_corner(freq, np.full(71, 1e-15))
    assert floor == 1e-15 and corner is None


def test_flicker_corner_needs_its_floor_band():
    with pytest.raises(ValueError):
        flicker_corner(np.logspace(0, 2, 21), np.ones(21))


# step

def step_record(direction=1.0, tau=8e-9, slew=50e6, kick=-0.75):
    """Kick against the step over 1 ns, slew back, then settle exponentially onto 0.6 V."""
    t = np.arange(0, 400e-9, 0.1e-9)
    final, linear = 0.6, slew * tau
    t_kick = 1e-9
    t_linear = t_kick + (final - linear - kick) / slew
    v = np.where(t < t_kick, kick * t / t_kick, kick + slew * (t - t_kick))
    v = np.where(t >= t_linear, final - linear * np.exp(-(t - t_linear) / tau), v)
    return t, direction * v, direction * final


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_slew_ignores_the_kick(direction):
    t, v, final = step_record(direction)
    assert slew_rate(t, v, 0.0, 240e-9, final) == pytest.approx(50e6, rel=2e-2)


def test_slew_reads_twice_as_fast_a_twice_as_fast_ramp():
    t, v, final = step_record(slew=100e6)
    assert slew_rate(t, v, 0.0, 240e-9, final) == pytest.approx(100e6, rel=2e-2)


def test_slew_rejects_a_window_outside_the_record():
    t, v, final = step_record()
    with pytest.raises(ValueError):
        slew_rate(t, v, 0.0, 1e-6, final)


@pytest.mark.parametrize("tau", [8e-9, 16e-9])
@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_tau_of_an_exponential_tail(tau, direction):
    t, v, final = step_record(direction, tau=tau)
    assert settling_tau(t, v, 0.0, final, direction * 0.6) == pytest.approx(tau, rel=1e-2)


def test_tau_reads_the_slow_pole_after_a_fast_one():
    t = np.arange(0, 300e-9, 0.5e-9)
    error = 0.5 * np.exp(-t / 2e-9) + 0.03 * np.exp(-t / 12e-9)
    assert settling_tau(t, 0.6 - error, 0.0, 0.6, 0.6) == pytest.approx(12e-9, rel=5e-2)


def test_tau_needs_a_decaying_tail():
    t = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(ValueError):
        settling_tau(t, 0.598 - 0.02 * t / 100e-9, 0.0, 0.6, 0.6)


def test_tau_rejects_a_garbled_record():
    t, v, final = step_record()
    v[500] = np.nan
    with pytest.raises(ValueError):
        settling_tau(t, v, 0.0, final, 0.6)


def test_tau_rejects_a_zero_step():
    t, v, final = step_record()
    with pytest.raises(ValueError):
        settling_tau(t, v, 0.0, final, 0.0)


# supply rejection

@pytest.mark.parametrize("db", [[60.0, 50.0, 70.0, 40.0], [50.0, 60.0, 70.0, 40.0]])
def test_worst_db_in_range(db):
    freq = [1.0, 1e3, 1e5, 1e7]
    assert worst_db(freq, db, 1.0, 1e5) == 50.0


def test_worst_db_counts_the_interpolated_end():
    assert worst_db([1.0, 1e4, 1e6], [60.0, 60.0, 40.0], 1.0, 1e5) == pytest.approx(50.0)


def test_interp_db_in_log_frequency():
    assert interp_db([1e3, 1e5], [40.0, 60.0], 1e4) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        interp_db([1e3, 1e5], [40.0, 60.0], 1e6)


def test_signs_add_up_with_the_base():
    assert aligned_signs(1.0, [0.5, -0.3]) == [1, -1]
    assert aligned_signs(1.0, [-0.3, 0.5]) == [-1, 1]
    assert aligned_signs(-1.0, [0.5, -0.3]) == [-1, 1]


def test_signs_of_complex_deltas():
    signs = aligned_signs(0.1j, [1j, -2j])
    assert abs(0.1j + signs[0] * 1j - signs[1] * 2j) == pytest.approx(3.1)


@pytest.mark.parametrize("deltas", [[], [np.nan]])
def test_signs_reject_missing_deltas(deltas):
    with pytest.raises(ValueError):
        aligned_signs(1.0, deltas)


# kit mismatch

KIT_GLOBAL = """.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  gate oxide
+ sw_mm_vth0_fake_nfet = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_fake_pfet = 5.856e-03 ;  Pmos VT
"""

KIT_FET = """
.subckt  fake_nfet  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0
+ swx_vth = {sw_vth0_fake_nfet+sw_mm_vth0_fake_nfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_fake_nfet_mc}
Mfake_nfet  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)}
.ends fake_nfet

.subckt  fake_pfet  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Mfake_pfet  d g s b pshort_model l = {l} w = {w}
+ delvto = {(sw_vth0_fake_pfet+sw_vth0_fake_pfet_mc)*(0.023*8/l+0.977)+sw_mm_vth0_fake_pfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends fake_pfet
"""


@pytest.fixture
def slopes(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(KIT_GLOBAL)
    return mismatch_slopes(path)


def test_slopes_of_the_kit(slopes):
    assert slopes == {"sw_mm_vth0_fake_nfet": 3.356e-3, "sw_mm_vth0_fake_pfet": 5.856e-3}


def test_sigma_outside_the_geometry_factor(slopes):
    assert threshold_sigma(KIT_FET, slopes, "fake_pfet", 5.0, 1.0) == pytest.approx(5.856e-3 / math.sqrt(5))


def test_sigma_halves_on_four_times_the_area(slopes):
    small = threshold_sigma(KIT_FET, slopes, "fake_pfet", 5.0, 1.0)
    assert threshold_sigma(KIT_FET, slopes, "fake_pfet", 20.0, 1.0) == pytest.approx(small / 2)


def test_sigma_inside_the_geometry_factor(slopes):
    factor = (0.008 * 8 + 0.992) * (0.035 * 7 / 7.5 + 0.965)
    expected = 3.356e-3 / math.sqrt(7.5) * factor
    assert threshold_sigma(KIT_FET, slopes, "fake_nfet", 7.5, 1.0) == pytest.approx(expected)


def test_sigma_of_a_model_the_kit_lacks(slopes):
    with pytest.raises(CharacterisationError):
        threshold_sigma(KIT_FET, slopes, "fake_hvt", 1.0, 1.0)


def test_slopes_missing_from_the_kit(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(".param\n+ sw_mm_cmim = 4.7e-03\n")
    with pytest.raises(CharacterisationError):
        mismatch_slopes(path)


# netlists

def fet(name, d, g, s, model, w, l=1):
    b = "avdd" if "pfet" in model else "avss"
    return f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} ad=1 pd=1 as=1 ps=1 w={w} l={l}"


INT1 = "\n".join([
    ".subckt int1 outp outn vgp vgn vbp vbn vctrl avdd avss",
    fet("X1", "xota_tail", "vgp", "xota_foldp", "pfet_01v8_lvt", 5),
    fet("X2", "xota_foldp", "vgp", "xota_tail", "pfet_01v8_lvt", 5),
    fet("X3", "xota_tail", "vgn", "xota_foldn", "pfet_01v8_lvt", 5),
    fet("X4", "xota_foldn", "vgn", "xota_tail", "pfet_01v8_lvt", 5),
    fet("X5", "xota_loadp", "vbp", "avdd", "pfet_01v8", 12.5),
    fet("X6", "avdd", "vbp", "xota_loadn", "pfet_01v8", 12.5),
    fet("X7", "xota_foldp", "vbn", "avss", "nfet_01v8", 7.5),
    fet("X8", "xota_foldn", "vbn", "avss", "nfet_01v8", 7.5),
    fet("X9", "xota_foldp", "vctrl", "avss", "nfet_01v8", 2.5),
    fet("X10", "avss", "vctrl", "xota_foldn", "nfet_01v8", 2.5),
    fet("X11", "xota_tail", "xota_tail", "xota_tail", "pfet_01v8_lvt", 5),
    "X12 gp sp sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8",
    "X13 gn sn sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8",
    "X14 vgp outp sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8",
    "X15 vgp outp sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8",
    "X16 vgn outn sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8",
    "X17 outn vgn sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8",
    "Cw0 vgp avss 1e-15",
    ".ends int1",
])

NETLIST = "* cells\n" + INT1 + "\n\n.subckt bias a b\nr1 a b 1k\n.ends bias\n"


def kit_for_ota():
    text, slopes = "", {}
    for model in ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"):
        slopes[f"sw_mm_vth0_{model}"] = 1e-2
        text += (f".subckt  {model}  d g s b  mult=1\n.param  l = 1 w = 1\nM{model}  d g s b m l = {{l}} w = {{w}}\n"
                 f"+ delvto = {{sw_mm_vth0_{model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}\n"
                 f".ends {model}\n")
    return text, slopes


def test_integrator_caps_per_side():
    _, lines = subckt_body(NETLIST, "int1")
    assert integrator_caps(lines, "int1") == {"cs": [(15.8, 15.8)], "cint": [(15.8, 15.8)] * 2}


def test_integrator_caps_reject_unequal_sides():
    _, lines = subckt_body(NETLIST.replace("X17 outn vgn", "X17 outn avss"), "int1")
    with pytest.raises(CharacterisationError):
        integrator_caps(lines, "int1")


def test_subckt_missing():
    with pytest.raises(CharacterisationError):
        subckt_body(NETLIST, "int2")


def test_imbalance_groups_and_sigma():
    _, lines = subckt_body(NETLIST, "int1")
    text, slopes = kit_for_ota()
    groups = imbalance_groups(mos_devices(lines), text, slopes)
    assert groups["input pair"]["devices"] == ["X1", "X2"]
    assert groups["input pair"]["sigma_pair_v"] == pytest.approx(1e-2 * math.sqrt(2 / 10))
    assert groups["pmos loads"]["devices"] == ["X5"]
    assert groups["cmfb sinks"]["sigma_pair_v"] == pytest.approx(1e-2 * math.sqrt(2 / 2.5))


def test_imbalance_groups_keep_a_width_slip():
    _, lines = subckt_body(NETLIST.replace("w=12.5", "w=11.25", 1), "int1")
    text, slopes = kit_for_ota()
    groups = imbalance_groups(mos_devices(lines), text, slopes)
    assert groups["pmos loads"]["w_side_um"] == 11.25
    assert groups["pmos loads"]["w_twin_um"] == 12.5


def test_imbalance_groups_reject_unequal_sides():
    _, lines = subckt_body(NETLIST.replace("X8 xota_foldn vbn", "X8 xota_foldn vcn"), "int1")
    text, slopes = kit_for_ota()
    with pytest.raises(CharacterisationError):
        imbalance_groups(mos_devices(lines), text, slopes)


def test_imbalance_groups_reject_unequal_lengths():
    _, lines = subckt_body(NETLIST.replace("w=7.5 l=1", "w=7.5 l=2", 1), "int1")
    text, slopes = kit_for_ota()
    with pytest.raises(CharacterisationError):
        imbalance_groups(mos_devices(lines), text, slopes)


def test_imbalanced_netlist_moves_one_side_only():
    _, lines = subckt_body(NETLIST, "int1")
    text, slopes = kit_for_ota()
    groups = imbalance_groups(mos_devices(lines), text, slopes)
    out = imbalanced_netlist(NETLIST, groups, width_offset=0.1)
    _, new_lines = subckt_body(out, "int1")
    devices = {d["name"]: d for d in mos_devices(new_lines)}
    assert devices["X1"]["g"] == devices["X2"]["g"] == "vgp_mm_input_pair"
    assert devices["X3"]["g"] == "vgn" and devices["X8"]["g"] == "vbn"
    assert devices["X9"]["g"] == "vctrl_mm_cmfb_sinks"
    assert devices["X1"]["w"] == pytest.approx(5.5) and devices["X3"]["w"] == 5
    assert "vmm_input_pair vgp_mm_input_pair vgp dc 0" in new_lines
    assert out.endswith(".ends bias\n")


# ngspice output

def test_printed_scalars_and_need():
    values = printed_scalars("Doing analysis\nvbp_v = 6.841531126457e-01\nheadroom_v = -1e-3\nx = nan\n")
    assert need(values, "vbp_v", "headroom_v") == [0.6841531126457, -1e-3]
    with pytest.raises(CharacterisationError):
        need(values, "vbn_v")
    with pytest.raises(CharacterisationError):
        need(values, "x")


def test_noise_contributions_split_devices_and_flicker():
    log = "\n".join(["onoise_total = 1e-4",
                     "onoise_total.m.xint.x1.mfet = 3e-5",
                     "onoise_total.m.xint.x1.mfet.id = 2e-5",
                     "onoise_total.m.xint.x1.mfet.1overf = 1e-5",
                     "onoise_total.m.xint.x2.mfet = 2e-5",
                     "onoise_total.r.rvrefp = 4e-5"])
    devices, flicker = noise_contributions(log)
    assert devices == pytest.approx({"m.xint.x1.mfet": 9e-10, "m.xint.x2.mfet": 4e-10, "r.rvrefp": 1.6e-9})
    assert flicker == pytest.approx(1e-10)


def test_noise_contributions_missing():
    with pytest.raises(CharacterisationError):
        noise_contributions("onoise_total = 1e-4\n")


class StubCorner:
    vdd = 1.8

    def __init__(self, devices=()):
        self.int1_devices = list(devices)


def test_amplifier_share():
    _, lines = subckt_body(NETLIST, "int1")
    corner = StubCorner(mos_devices(lines))
    devices = {"m.xint.x7.mfet": 4e-10, "m.xint.x12.mfet": 1e-10, "m.xbias.xmn0.mfet": 2e-10, "r.rvrefp": 3e-10}
    assert amplifier_share(devices, corner) == pytest.approx((6e-10, 4e-10))


def test_noise_groups_by_gate_and_net():
    def device(name, model, d, g, s):
        return {"name": name, "model": f"sky130_fd_pr__{model}", "d": d, "g": g, "s": s}

    corner = StubCorner([device("X1", "pfet_01v8_lvt", "xota_foldp", "vgp", "xota_tail"),
                         device("X2", "nfet_01v8", "xota_foldn", "vbn", "avss"),
                         device("X3", "nfet_01v8", "avss", "vctrl", "xota_foldp"),
                         device("X4", "pfet_01v8", "xota_loadp", "vbp", "avdd"),
                         device("X5", "nfet_01v8_lvt", "gp", "p2", "vgp")])
    log = "\n".join(["onoise_total.m.xint.x1.mfet = 3e-5",
                     "onoise_total.m.xint.x1.mfet.1overf = 1e-5",
                     "onoise_total.m.xint.x2.mfet = 2e-5",
                     "onoise_total.m.xint.x2.mfet.1overf = 2e-5",
                     "onoise_total.m.xint.x3.mfet = 1e-5",
                     "onoise_total.m.xint.x4.mfet = 4e-5",
                     "onoise_total.m.xint.x5.mfet = 5e-5",
                     "onoise_total.m.xbias.xmn0.mfet = 1e-6",
                     "onoise_total.r.rvrefp = 6e-5"])
    groups = noise_groups(log, corner)
    assert groups["input pair"] == pytest.approx((8e-10, 1e-10))
    assert groups["folding sinks"] == pytest.approx((0.0, 4e-10))
    assert groups["cmfb sinks"] == pytest.approx((1e-10, 0.0))
    assert groups["pmos loads"] == pytest.approx((1.6e-9, 0.0))
    assert groups["int1 switches"] == pytest.approx((2.5e-9, 0.0))
    assert groups["bias"] == pytest.approx((1e-12, 0.0))
    assert groups["sources and fixture"] == pytest.approx((3.6e-9, 0.0))
    with pytest.raises(CharacterisationError):
        noise_groups("onoise_total = 1e-4\n", corner)


NOMINAL = {"vbp_v": 0.68, "vcp_v": 0.48, "vcn_v": 1.01, "vbn_v": 0.72, "vcmi_v": 0.45, "vctrl_v": 0.72,
           "outcm_v": 0.9015, "outdiff_v": 1e-4, "offset_v": 0.0, "headroom_v": 0.08}


def test_check_op_passes_a_biased_integrator():
    assert check_op(NOMINAL, StubCorner(), "test")["headroom_v"] == 0.08


@pytest.mark.parametrize("name, value", [
    ("outcm_v", 0.96), ("outcm_v", 0.84), ("vbn_v", 0.05), ("vbp_v", 1.75), ("vctrl_v", 1.1),
    ("headroom_v", -0.01), ("outdiff_v", 0.2),
])
def test_check_op_rejects_implausible_points(name, value):
    with pytest.raises(CharacterisationError):
        check_op({**NOMINAL, name: value}, StubCorner(), "test")


def test_check_op_rejects_a_missing_value():
    values = dict(NOMINAL)
    del values["vcmi_v"]
    with pytest.raises(CharacterisationError):
        check_op(values, StubCorner(), "test")


@pytest.mark.parametrize("text, value", [("10u", 1e-5), ("1meg", 1e6), ("2.5", 2.5), ("1t", 1e12), ("-3e-3", -3e-3)])
def test_spice_numbers(text, value):
    assert _spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(ValueError):
        _spice_number("1.2.3")


# the schematic int1 written flat, as Magic's extraction holds it

HIERARCHY = """* two levels
.subckt amp inp inn outp outn avdd avss
xm1 foldn inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5
xm2 foldp inn tail avdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5
xc1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends amp
.subckt top a b c d
+ avdd avss
xota b a c d avdd avss amp
xm9 c a avss avss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends top
"""


def test_flatten_writes_the_child_in_the_parent():
    flat = flatten_cell(HIERARCHY, "top")
    body = flat[flat.index(".subckt top"):]
    assert "xota_xm1 xota_foldn b xota_tail avdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5" in body
    assert "xota_xm2 xota_foldp a xota_tail avdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5" in body
    assert "xota_xc1 c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in body
    assert "xm9 c a avss avss" in body and " amp\n" not in body
    assert flat.startswith(HIERARCHY[:HIERARCHY.index(".subckt top")])


def test_flatten_leaves_a_flat_cell_alone():
    flat = flatten_cell(HIERARCHY, "top")
    assert flatten_cell(flat, "top") == flat


def test_flatten_refuses_a_wrong_node_count():
    with pytest.raises(CharacterisationError):
        flatten_cell(HIERARCHY.replace("xota b a c d avdd avss amp", "xota b a c d avdd amp"), "top")


def test_flatten_refuses_two_levels():
    nested = HIERARCHY.replace("xc1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "xin outp 0 inner") + (
        ".subckt inner a b\nxr a b sky130_fd_pr__res_generic_po w=1 l=1\n.ends inner\n")
    with pytest.raises(CharacterisationError):
        flatten_cell(nested, "top")


def test_flatten_writes_wire_loads_of_the_child():
    loaded = HIERARCHY.replace("xc1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                               "xc1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10\ncwtail tail avss 10f")
    body = flatten_cell(loaded, "top")
    assert "cxota_cwtail xota_tail avss 10f" in body


# drawn cells in the sign-off netlist

def test_parents_only_where_the_netlist_lacks_them():
    drawn = ".subckt int2 a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends int2\n"
    text = with_parents(drawn, ("int2", "quant"))
    assert text.count(".subckt int2") == 1
    assert "quant" in subckt_names(text)
    assert with_parents(text, ("int2", "quant")).count(".subckt quant") == 1


def test_schematic_int2_written_flat_like_a_drawn_one():
    from model.characterise import CIRCUITS, OTA_NETS
    leaves = "\n".join((CIRCUITS / f"{name}.sp").read_text() for name in ("ota2", "cmfb2"))
    text = flatten_cell(with_parents(leaves, ("int2",)), "int2")
    _, lines = subckt_body(text, "int2")
    devices = mos_devices(lines)
    amplifier = [d for d in devices if d["d"] != d["s"] and {d["d"], d["s"]} & OTA_NETS]
    assert len(amplifier) == 14
    assert not any(line.split()[-1] in ("ota2", "cmfb2") for line in lines)
    caps = integrator_caps(lines, "int2")
    assert caps == {"cs": [(15.8, 15.8)], "cint": [(15.8, 15.8), (15.8, 15.8)]}


def test_a_drawn_quant_is_not_added_again(tmp_path):
    from model import decks
    drawn = (".subckt quant inp inn pc rstn y yb bs dvdd dvss\n"
             "X0 y q dvss dvss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(drawn)
    assert with_parents(drawn, ("int2", "quant")).count(".subckt quant") == 1
    assert ".subckt quant" not in decks.parent_cells("quant", netlist=netlist)
    assert ".subckt quant" in decks.parent_cells("quant")
