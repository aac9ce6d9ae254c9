# ---------------------------------------------------------------------------
#  test_device_ngspice.py  device decks run in ngspice (marked ngspice)
# ---------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest
from scipy import stats

from zevar import config, jobs, ngspice
from zevar.devices import ROOT, bpv, check, decks, design, fit, models
from zevar.kit import Kit, kit_models
from zevar.kit.cards import device_text
from zevar.ngspice import NgspiceError

pytestmark = pytest.mark.ngspice

NFET = "sky130_fd_pr__nfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
POINTS = [[0.1, 0.62, 0.0], [1.8, 1.8, -0.9]]


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


def draws_of(kit, name, w_um, l_um):
    text = device_text(kit, "tt", name)
    model_bin = text.model_bin(w_um, l_um)
    return [{"target": draw.target, "model": model_bin if draw.where == "model" else None}
            for draw in text.draws()]


def montecarlo(kit, folder, name, seed, instances, kit_text=None, points=POINTS):
    width = 0.36 if name == SPECIAL else 0.42
    return decks.montecarlo_job(folder, name, width, 0.15, points, instances, seed,
                                kit_text or kit_models(kit, "tt_mm", name), "", 25,
                                draws_of(kit, name, width, 0.15))


def uncorrelated(a, b, alpha=0.001):
    # Fisher's bound on a sample correlation of independent normal samples.
    r = np.corrcoef(a, b)[0, 1]
    return abs(math.atanh(r)) * math.sqrt(len(a) - 3) <= stats.norm.ppf(1 - alpha / 2)


def sigma_inside(samples, sigma, alpha=0.001):
    n = len(samples)
    ratio = np.var(samples, ddof=1) * (n - 1) / sigma ** 2
    return stats.chi2.ppf(alpha / 2, n - 1) <= ratio <= stats.chi2.ppf(1 - alpha / 2, n - 1)


# ===========================================================================
#  Kit Monte Carlo
# ===========================================================================

def test_trimmed_kit_text_repeats_the_full_section(kit, tmp_path):
    # One deck of all three devices, drawn in the same order, on the whole
    # section and on the trimmed files of the three together.
    trimmed = []
    for name in (NFET, PFET_HVT, SPECIAL):
        for line in kit_models(kit, "tt_mm", name).splitlines()[1:]:
            if line not in trimmed:
                trimmed.append(line)
    geometry = {NFET: (0.42, 0.15), PFET_HVT: (0.42, 0.15), SPECIAL: (0.36, 0.15)}
    names = [NFET, PFET_HVT, SPECIAL] * 2
    lines = [decks.instance_line(f"x{number}", "d", name, *geometry[name])
             for number, name in enumerate(names)]
    probes = [decks.probe(f"x{number}", name, quantity) for number, name in enumerate(names)
              for quantity in ("id", "gm", "delvto")]
    printed = []
    for text in ("\n".join(trimmed), f".lib {kit.models_lib} tt_mm"):
        deck = "\n".join(["* trimmed kit text against the whole section", text,
                          ".option scale=1e-6 seed=11", ".temp 25", "vdrain d 0 0.9",
                          "vgate g 0 0.9", "vbody b 0 0", *lines, ".control", "set numdgt=12",
                          "op", "print " + " ".join(probes), ".endc", ".end", ""])
        ngspice.run(deck, tmp_path, "whole")
        values = decks.read_values(tmp_path, "whole")
        printed.append([decks.series(values, probe, 1)[0] for probe in probes])
    assert printed[0] == printed[1]
    currents = printed[0][0::3]
    assert len(set(currents)) == len(names)


def test_repeated_seed_repeats_and_instances_are_uncorrelated(kit, tmp_path):
    first = montecarlo(kit, tmp_path, SPECIAL, 101, 250)
    again = montecarlo(kit, tmp_path, SPECIAL, 101, 250)
    other = montecarlo(kit, tmp_path, SPECIAL, 102, 250)
    assert first == again
    for target, values in first["draws"].items():
        assert all(a != b for a, b in zip(values, other["draws"][target]))
    vth0 = np.array(first["draws"]["vth0"])
    toxe = np.array(first["draws"]["toxe"])
    voff = np.array(first["draws"]["voff"])
    # instance k against instance k + 125, and the draws of one instance
    assert uncorrelated(vth0[:125], vth0[125:])
    assert uncorrelated(voff[:125], voff[125:])
    assert uncorrelated(vth0, toxe)
    assert uncorrelated(vth0, voff)
    # the drawn spread is the kit's formula, not twice or half of it
    text = device_text(kit, "tt", SPECIAL)
    for draw in text.draws():
        assert sigma_inside(first["draws"][draw.target], text.sigma(draw, 0.36, 0.15))
        assert not sigma_inside(first["draws"][draw.target], 2 * text.sigma(draw, 0.36, 0.15))


# ===========================================================================
#  Sensitivities and the handle check
# ===========================================================================

def test_delvto_sensitivity_is_minus_gm_over_id(kit, tmp_path):
    # A second simulation: near threshold a threshold step moves ln(ID) as a
    # gate step of the opposite sign, so d ln(ID) / d delvto = -gm/ID there.
    # In strong inversion the mobility also sees the threshold, so only the
    # near-threshold bias is compared.
    text = device_text(kit, "tt", NFET)
    handles = [handle for handle in decks.handle_steps() if handle["handle"] == "delvto"]
    result = decks.sensitivity_job(tmp_path, NFET, 0.42, 0.15, POINTS[:1],
                                   kit_models(kit, "tt", NFET), "", 25, handles,
                                   text.model_bin(0.42, 0.15))
    slope = result["handles"]["delvto"]["lnid"][0]
    efficiency = result["nominal"]["gmid"][0]
    assert slope == pytest.approx(-efficiency, rel=0.05)


def handle_checks(kit, scale):
    text = device_text(kit, "tt", SPECIAL)
    checks = []
    for index, draw in enumerate(text.draws()):
        name = f"zevar_fixed_{index}"
        checks.append({"target": draw.target, "handle": draw.handle,
                       "sigma": scale * text.sigma(draw, 0.36, 0.15), "copy_name": name,
                       "copy_text": text.fixed_copy(draw, name, 1.0)})
    return checks, text.model_bin(0.36, 0.15)


@pytest.mark.parametrize("scale, passed", [(1.0, True), (1.025, False)])
def test_handle_check_and_a_step_just_past_its_bound(kit, tmp_path, scale, passed):
    checks, model_bin = handle_checks(kit, scale)
    result = decks.handle_check_job(tmp_path, SPECIAL, 0.36, 0.15, POINTS,
                                    kit_models(kit, "tt", SPECIAL), "", 25, checks, model_bin)
    errors = [error for errors in result.values() for error in errors.values()]
    assert (max(errors) <= 0.02) is passed


@pytest.mark.parametrize("model_bin", ["sky130_fd_pr__special_nfet_01v8__model.0", "nokit"])
def test_wrong_model_name_stops_ngspice(kit, tmp_path, model_bin):
    handles = [handle for handle in decks.handle_steps() if handle["handle"] == "voff"]
    message = re.escape(f"no such device or model name xdut:{model_bin}")
    with pytest.raises(NgspiceError, match=message):
        decks.sensitivity_job(tmp_path, SPECIAL, 0.36, 0.15, POINTS,
                              kit_models(kit, "tt", SPECIAL), "", 25, handles, model_bin)


def test_garbled_kit_text_stops_ngspice(kit, tmp_path):
    with pytest.raises(NgspiceError, match=r"Could not find include file nokit\.spice"):
        montecarlo(kit, tmp_path, SPECIAL, 5, 2, kit_text='.include "nokit.spice"')


# ===========================================================================
#  Linearity screen
# ===========================================================================

def test_three_point_variance_against_a_monte_carlo_of_voff(kit, tmp_path):
    # A second simulation: 400 instances with voff drawn at 30 mV, each
    # response's variance over that of its linear term on the same draws.
    # At the near-threshold gate level gm/ID is bent, and both ways find its
    # variance near 0.76 of the linear one.
    text = device_text(kit, "tt", SPECIAL)
    model_bin = text.model_bin(0.36, 0.15)
    kit_text = kit_models(kit, "tt", SPECIAL)
    point = [[0.1, 0.595, 0.0]]
    sigma = 0.03
    handles = [handle for handle in decks.handle_steps() if handle["handle"] == "voff"]
    slope = decks.sensitivity_job(tmp_path, SPECIAL, 0.36, 0.15, point, kit_text, "", 25,
                                  handles, model_bin)["handles"]["voff"]["gmid"][0]
    stepped = decks.linearity_job(tmp_path, SPECIAL, 0.36, 0.15, point, kit_text, "", 25,
                                  [{"handle": "voff", "step": bpv.SPREAD * sigma}], model_bin)
    moved = stepped["handles"]["voff"]
    assert moved["step"] == pytest.approx(bpv.SPREAD * sigma, rel=1e-9)
    three = bpv.three_point_variance(moved["down"]["gmid"], stepped["nominal"]["gmid"],
                                     moved["up"]["gmid"])[0] / (slope * sigma) ** 2
    drawn = check.playback_job(tmp_path, SPECIAL, 0.36, 0.15, point, 400, 17, kit_text, "", 25,
                               [{"handle": "voff", "sigma": sigma}], model_bin)
    offsets = np.array(drawn["draws"]["voff"])
    sampled = np.var(drawn["gmid"][0], ddof=1) / np.var(slope * offsets, ddof=1)
    assert three == pytest.approx(sampled, abs=0.03)
    assert 0.6 < three < 0.85


# ===========================================================================
#  Playback draws
# ===========================================================================

def test_playback_draws_the_model_sigma(kit, tmp_path):
    text = device_text(kit, "tt", SPECIAL)
    parameters = [{"handle": "delvto", "sigma": 0.02}, {"handle": "voff", "sigma": 0.03}]
    result = check.playback_job(tmp_path, SPECIAL, 0.36, 0.15, POINTS, 250, 7,
                                kit_models(kit, "tt", SPECIAL), "", 25, parameters,
                                text.model_bin(0.36, 0.15))
    delvto = np.array(result["draws"]["delvto"])
    voff = np.array(result["draws"]["voff"]) + 0.20753
    assert sigma_inside(delvto, 0.02) and not sigma_inside(delvto, 0.04)
    assert sigma_inside(voff, 0.03) and not sigma_inside(voff, 0.015)
    assert uncorrelated(delvto, voff)


# ===========================================================================
#  Same bytes whatever the number of workers
# ===========================================================================

def small_config():
    settings = config.load()
    settings["devices"]["instances"] = 40
    settings["devices"]["deck_instances"] = 20
    settings["device"] = [config.device(settings, SPECIAL)]
    return settings


def test_one_and_three_workers_write_the_same_bytes(kit, tmp_path, monkeypatch):
    written = []
    for count in (1, 3):
        monkeypatch.setattr(jobs, "BUILD", tmp_path / f"build-{count}")
        monkeypatch.setenv("ZEVAR_WORKERS", str(count))
        paths = fit.build(small_config(), kit, tmp_path / f"models-{count}", None)
        assert [path.name for path in paths] == [f"{SPECIAL}.toml"]
        written.append(paths[0].read_bytes())
    assert written[0] == written[1]
    assert written[0].startswith(b"# sky130_fd_pr__special_nfet_01v8 mismatch model, generated by")


# ===========================================================================
#  Recovery of the committed models
# ===========================================================================

@pytest.fixture(scope="module")
def recovery(kit, tmp_path_factory):
    saved = jobs.BUILD
    jobs.BUILD = tmp_path_factory.mktemp("build")
    try:
        settings = config.load()
        rows = []
        for name in (NFET, SPECIAL):
            model = models.load(ROOT / "models" / f"{name}.toml")
            rows += check.recovery_rows(settings, kit, model, config.device(settings, name))
        return rows
    finally:
        jobs.BUILD = saved


@pytest.mark.parametrize("name, parameter", [
    (NFET, "Vfb"),
    (SPECIAL, "Vfb"),
    (SPECIAL, "voff"),
])
def test_committed_models_recover_the_kit(recovery, name, parameter):
    rows = [row for row in recovery if row.device == name and row.item.startswith(parameter)]
    assert rows
    assert all(row.passed for row in rows), [f"{row.geometry} {row.error:+.1%}" for row in rows]


def test_committed_special_model_plays_back(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "BUILD", tmp_path / "build")
    settings = config.load()
    entry = config.device(settings, SPECIAL)
    model = models.load(ROOT / "models" / f"{SPECIAL}.toml")
    rows = check.playback_rows(settings, kit, model, entry, design.held_out(entry, False))
    assert all(row.passed for row in rows), [f"{row.item} {row.error:+.1%}" for row in rows]
