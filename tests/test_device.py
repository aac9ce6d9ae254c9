# ---------------------------------------------------------------------------
#  test_device.py          device stage without ngspice
# ---------------------------------------------------------------------------

import copy
import math
import subprocess
import types

import numpy as np
import pytest

from zevar import config, pending
from zevar.devices import ROOT, DeviceError, bpv, check, decks, design, fit, models
from zevar.kit import Kit
from zevar.kit.cards import device_text

NFET = "sky130_fd_pr__nfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"


@pytest.fixture(scope="module")
def settings():
    return config.load()


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


# ===========================================================================
#  Design and biases
# ===========================================================================

def test_incomplete_design_holds_the_cell_geometry(settings):
    geometries = design.design(config.device(settings, NFET))
    assert len(geometries) == 7
    assert geometries[0] == design.Geometry(w_um=0.42, l_um=0.15)
    assert design.Geometry(w_um=0.79, l_um=4.0) not in geometries


def test_special_design_is_the_full_grid(settings):
    assert len(design.design(config.device(settings, SPECIAL))) == 9


def test_centre_level_off_the_harmonic_mean_fails():
    entry = {"name": "nokit_device", "l_levels": [0.15, 0.35, 4.0], "w_levels": [0.42, 0.79, 7.0]}
    with pytest.raises(DeviceError, match="centre L"):
        design.design(entry)


def test_a_fitted_geometry_cannot_be_held_out(settings):
    entry = dict(config.device(settings, NFET), ci_playback=[[0.15, 0.42]])
    with pytest.raises(DeviceError, match="both fitted and held out"):
        design.held_out(entry, full=False)


def test_bias_set_reverses_the_signs_for_pfets():
    levels = [[0.5, 1.0, 1.4, 1.8]] * 3
    n_points = design.bias_points("n", [0.1, 0.9, 1.8], [0.0, -0.9, -1.8], levels)
    p_points = design.bias_points("p", [0.1, 0.9, 1.8], [0.0, -0.9, -1.8], levels)
    assert len(n_points) == 36
    assert n_points[5] == [0.1, 1.0, -0.9]
    assert p_points[5] == [-0.1, -1.0, 0.9]


def sweep(peak_gm_at=1.0):
    # Exponential below threshold (gm/ID = s); above it gm = s (1 + x (2P - x))
    # with x = Vg - Vt, which peaks at x = P.
    gate = np.arange(0.0, 1.8001, 0.005)
    slope = 1 / (1.5 * 0.02585)
    threshold, peak = 0.5, peak_gm_at - 0.5
    x = gate - threshold
    current = np.where(x < 0, np.exp(slope * x),
                       1 + slope * (x + peak * x ** 2 - x ** 3 / 3))
    gm = np.where(x < 0, slope * np.exp(slope * x), slope * (1 + x * (2 * peak - x)))
    return gate, current, gm


def test_gate_levels_from_a_sweep_by_hand():
    gate, current, gm = sweep()
    levels = design.gate_levels(gate, current, gm, 1.8, 0.8)
    # gm/ID = slope below threshold and about slope / (1 + slope (Vg - Vt))
    # just above it, so 80 % of the peak is reached near Vt + 0.25 / slope
    slope = 1 / (1.5 * 0.02585)
    assert levels[0] == pytest.approx(0.5 + 0.25 / slope, abs=1e-3)
    assert levels[1] == pytest.approx(1.0, abs=6e-3)
    assert levels[2] == pytest.approx((levels[1] + 1.8) / 2, abs=1e-4)
    assert levels[3] == 1.8


def test_gm_peak_at_the_sweep_end_fails():
    gate, current, gm = sweep(peak_gm_at=2.5)
    with pytest.raises(DeviceError, match="do not rise"):
        design.gate_levels(gate, current, gm, 1.8, 0.8)


def test_zero_current_in_a_sweep_fails():
    gate, current, gm = sweep()
    current[3] = 0.0
    with pytest.raises(DeviceError, match="zero drain current"):
        design.gate_levels(gate, current, gm, 1.8, 0.8)


# ===========================================================================
#  Handle check, output parsing
# ===========================================================================

@pytest.mark.parametrize("error, passed", [(0.0199, True), (0.0201, False)])
def test_handle_check_just_past_its_bound(error, passed):
    measured = decks.handle_error([0.3, 0.4], [0.3 * (1 + error), 0.4 * (1 + error)])
    assert measured == pytest.approx(error, rel=1e-9)
    inputs = fit.DeviceInputs(NFET, [], {}, {}, {}, {}, {"W0.42_L0.15": {
        "delvto": {"lnid": measured, "gmid": 0.0}}}, {}, [], {})
    assert (fit.handle_check_misses(inputs, 0.02) == []) is passed


def test_handle_check_of_a_draw_that_moves_nothing_fails():
    with pytest.raises(DeviceError, match="moved no response"):
        decks.handle_error([0.0, 0.0], [0.1, 0.0])


def test_missing_or_garbled_values_fail(tmp_path):
    (tmp_path / "deck.log").write_text("@m.x1.m[id] = 1.5e-06\n@m.x1.m[id] = garbled\nd = 0.1\n")
    values = decks.read_values(tmp_path, "deck")
    assert decks.series(values, "@m.x1.m[id]", 1) == [1.5e-06]
    with pytest.raises(DeviceError, match="printed 1 values"):
        decks.series(values, "d", 2)
    with pytest.raises(DeviceError, match="printed 0 values"):
        decks.series(values, "g", 1)


def test_zero_current_response_fails():
    with pytest.raises(DeviceError, match="zero"):
        decks.responses([1e-6, 0.0], [1e-5, 1e-5])


def test_missing_template_fails():
    with pytest.raises(DeviceError, match="template"):
        decks.render("device_nokit.sp")


# ===========================================================================
#  Linearity screen
# ===========================================================================

def first_fit(names, variances):
    zeros = [0.0] * len(names)
    return bpv.GeometryFit(names=names, variances=variances, errors=zeros, asymptotic=zeros,
                           resampled=zeros, anova={}, condition=1.0, weights=[], predicted=[])


def sensitivity_of(columns):
    return {"handles": {name: {"lnid": [ln], "gmid": [gm]} for name, (ln, gm) in columns.items()}}


@pytest.mark.parametrize("share, stepped", [(0.0101, True), (0.0099, False)])
def test_screen_steps_a_handle_just_past_the_share(share, stepped):
    # delvto holds pair variance 2 on a unit column, and voff the share asked.
    voff = 2 * share / (1 - share)
    first = first_fit(["delvto", "voff", "k1"], [2.0, voff, 0.0])
    sensitivity = sensitivity_of({"delvto": (1.0, 1.0), "voff": (1.0, 0.0), "k1": (1.0, 1.0)})
    sigmas = fit.screen_sigmas(first, sensitivity, 0.01)
    assert sigmas["delvto"] == pytest.approx(1.0, rel=1e-12)
    assert ("voff" in sigmas) is stepped
    assert "k1" not in sigmas


def stepped_nodes(sigma, slopes, bends):
    # Responses a x + b x² at -sqrt(3) sigma, 0 and +sqrt(3) sigma.
    x = bpv.SPREAD * sigma
    return {"nominal": {"lnid": [0.0], "gmid": [0.0]},
            "handles": {"delvto": {
                "up":   {response: [slopes[response] * x + bends[response] * x * x]
                         for response in slopes},
                "down": {response: [-slopes[response] * x + bends[response] * x * x]
                         for response in slopes},
                "step": x}}}


def test_screen_error_by_hand():
    # For ln(ID) delvto (slope 2, bend 0.5, sigma 0.1) gives 0.04 + 2 x 0.25 x
    # 1e-4 and voff (slope 1, sigma 0.2) a linear 0.04, so the error is
    # 5e-5 / 0.08. For gm/ID delvto is straight and the error is zero.
    first = first_fit(["delvto", "voff"], [2 * 0.1 ** 2, 2 * 0.2 ** 2])
    sensitivity = sensitivity_of({"delvto": (2.0, 1.0), "voff": (1.0, 0.5)})
    stepped = stepped_nodes(0.1, {"lnid": 2.0, "gmid": 1.0}, {"lnid": 0.5, "gmid": 0.0})
    errors = fit.screen_errors(first, sensitivity, stepped, {"delvto": 0.1})
    assert errors == pytest.approx([5e-5 / 0.08, 0.0], abs=1e-15)


def test_screen_of_an_unstepped_or_wrongly_stepped_handle_fails():
    first = first_fit(["delvto", "voff"], [2 * 0.1 ** 2, 2 * 0.2 ** 2])
    sensitivity = sensitivity_of({"delvto": (2.0, 1.0), "voff": (1.0, 0.5)})
    stepped = stepped_nodes(0.1, {"lnid": 2.0, "gmid": 1.0}, {"lnid": 0.5, "gmid": 0.0})
    with pytest.raises(DeviceError, match="did not step voff"):
        fit.screen_errors(first, sensitivity, stepped, {"delvto": 0.1, "voff": 0.2})
    with pytest.raises(DeviceError, match="stepped by"):
        fit.screen_errors(first, sensitivity, stepped, {"delvto": 0.2})


def test_linearity_step_that_is_not_positive_fails(tmp_path):
    with pytest.raises(DeviceError, match="not positive"):
        decks.linearity_job(tmp_path, NFET, 0.42, 0.15, [[0.1, 0.9, 0.0]], "", "", 25,
                             [{"handle": "delvto", "where": "instance", "step": 0.0}], "")


# ===========================================================================
#  Merge test
# ===========================================================================

def merge_case(member_variances):
    # Two geometries of 24 points. toxe follows delvto within a bend of up to
    # 10 %, so the two squared columns correlate at 0.99, and voff stands
    # alone. The measured variances carry a fixed ±2 % sampling pattern.
    rows = np.arange(24)
    leader = np.linspace(1.0, 3.0, 24)
    member = leader * (1 + 0.1 * np.sin(rows))
    lone = np.where(rows < 6, 4.0, 0.2)
    geometries = [design.Geometry(w_um=0.36, l_um=0.15), design.Geometry(w_um=0.42, l_um=0.18)]
    inputs = types.SimpleNamespace(geometries=geometries, sensitivities={})
    measured = {}
    for g, member_variance in zip(geometries, member_variances):
        columns = {"delvto": leader, "toxe": member, "voff": lone}
        inputs.sensitivities[g.name] = {"handles": {
            name: {"lnid": list(values[:12]), "gmid": list(values[12:])}
            for name, values in columns.items()}}
        exact = leader ** 2 + member ** 2 * member_variance + lone ** 2 * 0.5
        # the merge test fits every point without resampling, so it needs no samples
        measured[g.name] = (exact * (1 + 0.02 * (-1.0) ** rows), 1000, None)
    zero_at = {name: [False, False] for name in ("delvto", "toxe", "voff")}
    return inputs, measured, zero_at


def test_merge_case_correlates_above_the_merge_level():
    inputs, _, _ = merge_case([0.8, 0.8])
    columns = fit.squared_columns(inputs.sensitivities["W0.36_L0.15"], ["delvto", "toxe"])
    assert bpv.column_correlation(columns)[0][1] > 0.95


@pytest.mark.parametrize("second, apart", [(0.8, True), (0.0, False)])
def test_member_is_fitted_apart_only_where_every_geometry_supports_it(second, apart):
    inputs, measured, zero_at = merge_case([0.8, second])
    groups, separations = fit.separate_members(
        inputs, measured, [["delvto", "toxe"], ["voff"]], zero_at, 0.05)
    test = separations["toxe"]
    assert test.leader == "delvto"
    assert [name for name, _, _ in test.tests] == ["W0.36_L0.15", "W0.42_L0.18"]
    assert test.tests[0][2] < 0.05
    assert (test.tests[1][2] < 0.05) is apart
    assert test.apart is apart
    expected = [["delvto"], ["toxe"], ["voff"]] if apart else [["delvto", "toxe"], ["voff"]]
    assert groups == expected


def copy_column(inputs, name, source, factor):
    # name's column made factor times source's at every geometry
    for sensitivity in inputs.sensitivities.values():
        handles = sensitivity["handles"]
        handles[name] = {response: [factor * value for value in handles[source][response]]
                         for response in ("lnid", "gmid")}


def test_member_proportional_to_its_leader_stays_merged():
    inputs, measured, zero_at = merge_case([0.8, 0.8])
    copy_column(inputs, "toxe", "delvto", 2.0)
    groups, separations = fit.separate_members(
        inputs, measured, [["delvto", "toxe"], ["voff"]], zero_at, 0.05)
    assert all(probability > 0.05 for _, _, probability in separations["toxe"].tests)
    assert groups == [["delvto", "toxe"], ["voff"]]


def test_member_zero_at_a_geometry_is_tested_at_the_others():
    inputs, measured, zero_at = merge_case([0.8, 0.8])
    zero_at["toxe"] = [False, True]
    groups, separations = fit.separate_members(
        inputs, measured, [["delvto", "toxe"], ["voff"]], zero_at, 0.05)
    assert [name for name, _, _ in separations["toxe"].tests] == ["W0.36_L0.15"]
    assert groups == [["delvto"], ["toxe"], ["voff"]]


def test_two_members_that_follow_each_other_stay_together():
    # k1 repeats toxe's column, so each passes the test alone against the
    # merged fit. They form one group led by toxe, not two.
    inputs, measured, zero_at = merge_case([0.8, 0.8])
    copy_column(inputs, "k1", "toxe", 1.001)
    zero_at["k1"] = [False, False]
    names = ["delvto", "toxe", "k1", "voff"]
    correlation = np.eye(4)
    correlation[0, 1] = correlation[1, 0] = correlation[0, 2] = correlation[2, 0] = 0.99
    correlation[1, 2] = correlation[2, 1] = 1.0
    groups, separations = fit.separate_members(
        inputs, measured, [["delvto", "toxe", "k1"], ["voff"]], zero_at, 0.05,
        correlation, names, 0.95)
    assert separations["toxe"].apart and separations["k1"].apart
    assert groups == [["delvto"], ["toxe", "k1"], ["voff"]]
    apart, _ = fit.separate_members(
        inputs, measured, [["delvto", "toxe", "k1"], ["voff"]], zero_at, 0.05,
        correlation * 0.9 + np.eye(4) * 0.1, names, 0.95)
    assert apart == [["delvto"], ["toxe"], ["k1"], ["voff"]]


# ===========================================================================
#  Check rules
# ===========================================================================

@pytest.mark.parametrize("error, passed", [(0.0999, True), (-0.1001, False), (0.1001, False)])
def test_check_bound_just_past_ten_percent(error, passed):
    assert check.within(error, 0.10) is passed


def test_merged_recovery_by_hand():
    # vth0 on the leading handle counts whole; toxe, merged, through the
    # ratio 2 of its squared column to the leading one: 0.01² + 2 x 0.005².
    parameter = models.Parameter("Vfb", "delvto", "V", "1/(WL)", 1.0, 0, 0, 0, ("toxe",))
    squared = np.array([[1.0, 2.0], [3.0, 6.0]])
    variance = check.kit_equivalent_variance(
        {"vth0": 0.01, "toxe": 0.005, "voff": 0.02},
        {"vth0": "delvto", "toxe": "toxe", "voff": "voff"}, parameter, squared, [1.0, 1.0])
    assert variance == pytest.approx(0.01 ** 2 + 2 * 0.005 ** 2, rel=1e-12)


def test_recovered_variance_at_the_cell_geometry_by_hand():
    # The committed nfet model evaluated by hand at W 0.42, L 0.15 against
    # the kit's 55.45 mV: the law is coefficient / (W L) times the three
    # local factors squared.
    model = models.load(ROOT / "models" / f"{NFET}.toml")
    p = model.parameter("Vfb")
    w, l = 0.42, 0.15
    hand = math.sqrt(p.coefficient / (w * l) * ((1 + p.a_um / l) * (1 + p.b_um / w)
                                                * (1 + p.c_um2 / (w * l))) ** 2)
    assert p.sigma(w, l) == pytest.approx(hand, rel=1e-12)
    assert abs(hand / 0.05545 - 1) < 0.10


@pytest.mark.parametrize("name", [NFET, PFET_HVT, SPECIAL])
def test_committed_models_carry_only_what_the_kit_draws(kit, name):
    drawn = {draw.handle for draw in device_text(kit, "tt", name).draws()}
    model = models.load(ROOT / "models" / f"{name}.toml")
    extra = [parameter.name for parameter in model.parameters
             if not ({parameter.handle, *parameter.merged} & drawn)]
    assert extra == []


def test_garbled_or_missing_model_file_fails(tmp_path, settings, kit):
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / f"{NFET}.toml").write_text('device = "sky130_fd_pr__nfet_01v8"\n[[parameter\n')
    with pytest.raises(models.ModelError, match="cannot be read"):
        check.run(settings, kit, folder, None)
    (folder / f"{NFET}.toml").unlink()
    with pytest.raises(models.ModelError, match="missing"):
        check.run(settings, kit, folder, None)


# ===========================================================================
#  Full device check
# ===========================================================================

PFET = "sky130_fd_pr__pfet_01v8"


def plan_names(plan):
    return {entry["name"]: [geometry.name for geometry in geometries]
            for entry, geometries in plan}


def test_full_plan_holds_every_held_out_geometry_and_ci_its_three(settings):
    full = plan_names(check.playback_plan(settings, full=True))
    ci = plan_names(check.playback_plan(settings, full=False))
    assert full[NFET] == ["W0.79_L4", "W7_L0.29", "W0.64_L0.15", "W0.65_L0.15"]
    assert full[PFET_HVT] == ["W0.79_L4", "W7_L0.29", "W0.64_L0.15", "W0.75_L0.15",
                              "W0.84_L0.15", "W1_L0.15"]
    assert full[SPECIAL] == ["W0.4_L0.17"]
    assert full[PFET] == ["W0.79_L4", "W7_L0.29"]
    assert ci == {NFET: ["W0.64_L0.15"], PFET_HVT: ["W0.64_L0.15"], SPECIAL: ["W0.4_L0.17"]}


def test_omitted_corners_of_the_incomplete_and_the_full_grid(settings):
    corners = check.omitted_corners(config.device(settings, NFET))
    assert [geometry.name for geometry in corners] == ["W7_L0.29", "W0.79_L4"]
    assert check.omitted_corners(config.device(settings, SPECIAL)) == []


@pytest.mark.parametrize("dropped, name", [([4.0, 0.79], "W0.79_L4"),
                                           ([0.29, 7.0], "W7_L0.29"),
                                           ([0.15, 0.65], "W0.65_L0.15")])
def test_a_corner_or_cell_geometry_left_out_of_held_out_stops_the_full_plan(settings, dropped,
                                                                             name):
    changed = copy.deepcopy(settings)
    entry = config.device(changed, NFET)
    entry["held_out"] = [pair for pair in entry["held_out"] if pair != dropped]
    with pytest.raises(check.CheckError, match=f"{name} is neither fitted nor held out"):
        check.playback_plan(changed, full=True)
    assert plan_names(check.playback_plan(changed, full=False))[NFET] == ["W0.64_L0.15"]


def test_garbled_held_out_list_fails(settings):
    changed = copy.deepcopy(settings)
    config.device(changed, NFET)["held_out"] = [[4.0, 0.79], [0.15]]
    with pytest.raises(DeviceError, match=r"held_out must list \[L, W\] pairs"):
        check.playback_plan(changed, full=True)


def playback_row(error, passed, item="lnid"):
    return check.Row("playback", NFET, "W0.79_L4", item, 0.05, 0.05 * (1 + error), error,
                     "Vd 1.8 Vg 0.6 Vb 0", passed)


def test_full_report_lists_a_miss_row_with_its_key(tmp_path, settings):
    rows = [playback_row(0.0999, True, "gmid"), playback_row(0.1001, False)]
    path = tmp_path / check.FULL_REPORT
    check.write_report(path, settings, rows, [], "abc1234 with uncommitted changes", full=True)
    text = path.read_text()
    assert "Generated by `zevar devices-check --full`" in text
    assert "`make devices-check` at commit abc1234 with uncommitted changes" in text
    assert ("| nfet_01v8 | W0.79_L4 | gmid | 0.05 | 0.055 | +10.0% | Vd 1.8 Vg 0.6 Vb 0 | pass |"
            in text)
    assert ("| nfet_01v8 | W0.79_L4 | lnid | 0.05 | 0.05501 | +10.0% | Vd 1.8 Vg 0.6 Vb 0 | miss |"
            in text)
    assert ("- playback nfet_01v8 W0.79_L4 lnid: +10.0%, pending key "
            "plan:device_check:nfet_01v8/playback/lnid") in text
    assert "The following 1 rows miss" in text


@pytest.mark.parametrize("errors", [(0.12, -0.15), (-0.15, 0.12)])
def test_a_miss_stands_with_its_worst_error_in_either_order(errors):
    rows = [playback_row(error, False) for error in errors]
    key = "plan:device_check:nfet_01v8/playback/lnid"
    assert check.unlisted_misses(rows, []) == [f"{key} -15.0%"]
    assert check.unlisted_misses(rows, [pending.Row(key, "worst error -15.0% at W0.79_L4")]) == []
    assert check.unlisted_misses(rows, [pending.Row(key, "worst error +12.0%")]) == [
        f"{key} -15.0%"]


def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=zevar", "-c", "user.email=zevar@localhost",
                    *arguments], cwd=folder, check=True, capture_output=True)


def test_report_commit_marks_changed_code_and_ignores_other_files(tmp_path):
    (tmp_path / "zevar").mkdir()
    (tmp_path / "zevar" / "stage.py").write_text("A = 1\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", "zevar")
    git(tmp_path, "commit", "-q", "-m", "first")
    head = check.source_commit(tmp_path)
    assert head and " " not in head
    (tmp_path / "notes.md").write_text("draft\n")
    assert check.source_commit(tmp_path) == head
    (tmp_path / "zevar" / "stage.py").write_text("A = 2\n")
    assert check.source_commit(tmp_path) == f"{head} with uncommitted changes"


def test_report_commit_outside_a_work_tree_fails(tmp_path):
    with pytest.raises(check.CheckError, match="cannot read the commit"):
        check.source_commit(tmp_path)
