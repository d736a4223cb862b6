"""The Verilog-A model's fit code, on responses built here from known parameters."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import fit  # noqa: E402

# the blocks bench's grid, ten points a decade from 1 Hz to 1 GHz
FREQUENCY = np.logspace(0, 9, 91)
S = 2j * np.pi * FREQUENCY


def biquad(a1, a2, b1, b2=0.0):
    return (1 + b1 * S + b2 * S ** 2) / (1 + a1 * S + a2 * S ** 2)


# printed values and wrdata files

def test_printed_values_reads_figures_and_skips_other_lines():
    found = fit.printed_values((CASES / "blocks.log").read_text())
    assert found == {"out_0": 1.6083589942e-03, "vos_0": 1.6083589942e-03, "tails_0": 1.2681641143e-05,
                     "gmx_0": 1.3578693265e-04}


@pytest.mark.parametrize("name", ["blocks_twice.log", "blocks_nan.log"])
def test_printed_values_refuses_a_repeated_or_unusable_figure(name):
    with pytest.raises(fit.FitError):
        fit.printed_values((CASES / name).read_text())


def test_read_wrdata_pairs_the_columns_of_complex_vectors():
    frequency, found = fit.read_wrdata(CASES / "drive.txt")
    assert list(frequency) == [1.0, 10.0, 100.0]
    assert set(found) == {"ypp", "yop"}
    assert found["ypp"][1] == pytest.approx(1.2e-4 + 6.2831853072e-11j)
    assert found["yop"][2] == pytest.approx(2e-3)


@pytest.mark.parametrize("name", ["garbled_drive.txt", "header_only.txt", "missing.txt"])
def test_read_wrdata_refuses_a_garbled_short_or_missing_file(name):
    with pytest.raises(fit.FitError):
        fit.read_wrdata(CASES / name)


def test_value_at_refuses_a_frequency_off_the_grid():
    assert fit.value_at(FREQUENCY, FREQUENCY, 1e5) == pytest.approx(1e5)
    with pytest.raises(fit.FitError):
        fit.value_at(FREQUENCY, FREQUENCY, 1.1e5)


# sections

@pytest.mark.parametrize("known", [(2.6e-8, 2.8e-16, 2.4e-8, 0.0), (2.0e-8, 2.3e-16, 1.7e-8, 0.9e-16)])
def test_section_recovers_a_known_section(known):
    a1, a2, b1, b2, error = fit.section(FREQUENCY, biquad(*known), 1e5, 10 ** 7.5)
    assert (a1, a2, b1, b2) == pytest.approx(known, rel=1e-6, abs=1e-24)
    assert error < 1e-9


def test_section_gives_a_first_order_path_a_pole_ten_times_above_the_band():
    high = 10 ** 7.5
    spare = 1 / (2 * np.pi * 10 * high)
    a1, a2, b1, b2, error = fit.section(FREQUENCY, (1 + 1.6e-8 * S) / (1 + 2.0e-8 * S) / (1 + spare * S), 1e5, high)
    assert (a1, a2, b1, b2) == pytest.approx((2.0e-8 + spare, 2.0e-8 * spare, 1.6e-8, 0.0), rel=1e-6)
    assert error < 1e-9


def test_section_refuses_a_response_it_cannot_follow():
    rough = np.where(np.arange(len(FREQUENCY)) % 2, 1.5, 0.5).astype(complex)
    with pytest.raises(fit.FitError):
        fit.section(FREQUENCY, rough, 1e5, 10 ** 7.5)


def test_section_refuses_a_band_with_too_few_points():
    with pytest.raises(fit.FitError):
        fit.section(FREQUENCY, biquad(2.6e-8, 2.8e-16, 2.4e-8), 1e5, 2e5)


# divider, regulator branch and slew current

def test_divider_recovers_its_capacitors():
    rdiv, cmid, cmidp, csense, hz = 240e3, 0.5e-12, 0.03e-12, 0.1e-12, 10 ** 6.5
    omega = 2 * np.pi * hz
    upper = 2 / rdiv + 1j * omega * cmid
    lower = 2 / rdiv + 1j * omega * cmidp
    midpoint = upper / (upper + lower)
    admittance = (1 - midpoint) * upper + 1j * omega * csense
    assert fit.divider(admittance, midpoint, rdiv, hz) == pytest.approx((cmid, cmidp, csense), rel=1e-6)


def test_divider_refuses_a_midpoint_that_follows_sense():
    with pytest.raises(fit.FitError):
        fit.divider(1e-6 + 0j, 1.0 + 0j, 240e3, 10 ** 6.5)


def test_regulator_branch_recovers_a_series_rc():
    conductance, corner = 15e-6, 1e7
    tau = 1 / (2 * np.pi * corner)
    admittance = 100e-6 + 1j * 2 * np.pi * FREQUENCY * 0.5e-12 + conductance * S * tau / (1 + S * tau)
    found, capacitance = fit.regulator_branch(FREQUENCY, admittance, 10.0, 10 ** 7.5)
    rise_at_top = conductance * (10 ** 7.5 / corner) ** 2 / (1 + (10 ** 7.5 / corner) ** 2)
    assert found == pytest.approx(rise_at_top, rel=1e-6)
    # the half-rise point is the first grid point at or above the corner
    assert capacitance == pytest.approx(found / (2 * np.pi * FREQUENCY[70]), rel=1e-6)


def test_regulator_branch_is_absent_without_a_rise():
    assert fit.regulator_branch(FREQUENCY, 100e-6 + 0 * S, 10.0, 10 ** 7.5) == (0.0, 0.0)


@pytest.mark.parametrize("order", [(12e-6, 20e-6), (20e-6, 12e-6)])
def test_slew_current_takes_the_smaller_in_either_order(order):
    assert fit.slew_current(*order) == 12e-6


@pytest.mark.parametrize("currents", [(0.0, 20e-6), (12e-6, -1e-6)])
def test_slew_current_refuses_a_current_that_is_not_positive(currents):
    with pytest.raises(fit.FitError):
        fit.slew_current(*currents)


# the whole parameter set from synthetic block results

KNOWN = {
    "gpp": 114e-6, "gpn": -110e-6, "gnp": -113e-6, "gnn": 110.2e-6,
    "cpp": 0.66e-12, "cpn": 0.01e-12, "cnp": 0.08e-12, "cnn": 0.24e-12,
    "gop": 0.85e-3, "gon": 1.43e-3, "go": 28e-6, "co": 0.11e-12,
    "ccp": 1.5e-12, "ccn": 0.27e-12, "cin": 0.37e-12,
    "rdiv": 355e3, "cmid": 0.46e-12, "cmidp": 0.026e-12, "csense": 0.12e-12,
}
PATHS = {"in": (1.1e-8, 6.9e-17, 2.1e-9), "mp": (2.6e-8, 2.8e-16, 2.4e-8), "mn": (2.0e-8, 2.3e-16, 1.7e-8, 0.9e-16),
         "mo": (1.5e-8, 1.2e-16, 0.8e-8, 0.5e-16)}
VDD = 1.98


def block_results():
    cms = fit.common_modes(VDD)
    values = {}
    for index, cm in enumerate(cms):
        values |= {f"gmx_{index}": 120e-6 + index * 1e-6, f"gpx_{index}": 0.1 * (120e-6 + index * 1e-6),
                   f"vos_{index}": index * 1e-5, f"out_{index}": cm, f"tails_{index}": 13e-6}
    values["out_0"], values[f"out_{len(cms) - 1}"] = 0.002, VDD - 0.003
    values |= {"gpq_mid": 1.6, "gnq_mid": 0.55, "iq_mid": 205e-6, "iqo_mid": 94e-6, "vbias_mid": 0.62,
               "rdiv_mid": KNOWN["rdiv"], "itop_mid": 20e-6}
    k = KNOWN
    gm = values["gmx_4"]
    omega_select = 2j * np.pi * FREQUENCY
    upper = 2 / k["rdiv"] + omega_select * k["cmid"]
    lower = 2 / k["rdiv"] + omega_select * k["cmidp"]
    midpoint = upper / (upper + lower)
    sweeps = {
        "input": (FREQUENCY, {"ip": 0.1 * gm * biquad(*PATHS["in"]), "in": 0.9 * gm * biquad(*PATHS["in"]),
                              "yin": S * k["cin"], "ysel": (1 - midpoint) * upper + S * k["csense"],
                              "msel": midpoint}),
        "gp": (FREQUENCY, {"ypp": k["gpp"] + S * k["cpp"], "ynp": k["gnp"] + S * k["cnp"], "yop": k["gop"] + 0 * S}),
        "gn": (FREQUENCY, {"ypn": k["gpn"] + S * k["cpn"], "ynn": k["gnn"] + S * k["cnn"], "yon": k["gon"] + 0 * S}),
        "out": (FREQUENCY, {"mp": S * k["ccp"] * biquad(*PATHS["mp"]), "mn": S * k["ccn"] * biquad(*PATHS["mn"]),
                            "yoo": k["go"] + 1 / fit.LOAD_OHM + S * (fit.LOAD_F + k["co"])
                            + S * (k["ccp"] + k["ccn"]) * biquad(*PATHS["mo"])}),
    }
    return values, sweeps


def test_parameters_recover_the_blocks_they_were_built_from():
    values, sweeps = block_results()
    card, errors = fit.parameters(VDD, values, sweeps)
    for name, number in KNOWN.items():
        assert card[name] == pytest.approx(number, rel=1e-4, abs=1e-18), name
    # the paths are normalised at 10 kHz, where they are flat to about 1e-3
    for prefix, known in PATHS.items():
        found = tuple(card[f"{prefix}{key}"] for key in ("a1", "a2", "b1", "b2")[:len(known)])
        assert found == pytest.approx(known, rel=1e-2), prefix
    assert card["gm4"] == pytest.approx(124e-6) and card["sp4"] == pytest.approx(0.1)
    # at the rails the offset comes from the points 0.1 V inside
    assert card["vos0"] == card["vos1"] and card["vos8"] == card["vos7"]
    assert (card["vlo"], card["vhi"]) == pytest.approx((0.002, 0.003))
    assert card["is4"] == 13e-6 and card["rbias"] == pytest.approx(124e3)
    assert card["gpb"] == 0.0 and max(errors.values()) < 0.1


def test_parameters_refuse_a_missing_figure():
    values, sweeps = block_results()
    del values["itop_mid"]
    with pytest.raises(fit.FitError):
        fit.parameters(VDD, values, sweeps)


def test_parameters_refuse_a_missing_sweep():
    values, sweeps = block_results()
    del sweeps["gn"]
    with pytest.raises(fit.FitError):
        fit.parameters(VDD, values, sweeps)


def test_model_card_writes_one_parameter_a_line_and_refuses_nan():
    assert fit.model_card({"gm0": 1.25e-4, "cc": 2e-12}) == ".model kelrailm kelrail\n+ gm0=0.000125\n+ cc=2e-12\n"
    with pytest.raises(fit.FitError):
        fit.model_card({"gm0": math.nan})


# distortion

def test_harmonic_distortion_of_a_known_waveform():
    time = np.linspace(0, 60e-6, 30001)
    phase = 2 * np.pi * 1e5 * time
    wave = 0.9 + 0.8 * np.sin(phase) + 0.008 * np.sin(2 * phase) + 0.006 * np.sin(3 * phase)
    thd, amplitude = fit.harmonic_distortion(time, wave, 1e5, 4)
    assert thd == pytest.approx(20 * math.log10(0.01 / 0.8), abs=0.01)
    assert amplitude == pytest.approx(0.8, rel=1e-4)


def test_harmonic_distortion_refuses_a_waveform_shorter_than_its_periods():
    time = np.linspace(0, 20e-6, 1001)
    with pytest.raises(fit.FitError):
        fit.harmonic_distortion(time, np.sin(2 * np.pi * 1e5 * time), 1e5, 4)


# decks and netlists

def test_loop_deck_swaps_the_kit_and_cells_for_the_header_and_takes_vdd_from_it():
    text = characterise.loop_deck(Path("/run/header.spice"), ".include /run/cells.spice")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert ".lib" not in text and "../cells/kelrail.spice" not in text
    assert ".param cmside=0 cmgap=" in text and "vdd=1.8" not in text
    assert text.splitlines()[0] == (ROOT / "benches" / "ac_loop.sp").read_text().splitlines()[0]


def test_loop_deck_refuses_a_deck_without_its_kit_line(monkeypatch):
    monkeypatch.setattr(characterise, "AC_LOOP", CASES / "ac_loop_no_lib.sp")
    with pytest.raises(characterise.BenchError):
        characterise.loop_deck(Path("/run/header.spice"), "")


def test_folding_sources_are_the_output_side_top_sources():
    paths = characterise.folding_sources((CASES / "summing.spice").read_text())
    assert paths == ["@m.xsum.xmsr1.msky130_fd_pr__pfet_01v8[id]", "@m.xsum.xmsr2.msky130_fd_pr__pfet_01v8[id]"]


def test_folding_sources_refuse_a_summing_stage_without_them():
    with pytest.raises(characterise.BenchError):
        characterise.folding_sources((CASES / "summing_no_source.spice").read_text())


def test_top_subcircuit_has_the_pins_and_no_includes():
    text = characterise.top_subcircuit()
    assert text.startswith(".subckt kelrail INP SENSE OUT IBIAS VDD VSS GAIN2 REF")
    assert ".include" not in text and text.rstrip().endswith(".ends kelrail")


# the loop runs, read as the loop decks' post reads them

def test_loop_figures_come_from_the_double_injection(tmp_path):
    from test_loop_gain import peaking_parts, peaking_ugf_pm, write_points, write_runs
    write_runs(tmp_path, "0", peaking_parts)
    write_points(tmp_path, "ac_loop", [("0", "cm=0.9 load=20k")])
    ugf, pm = characterise.loop_figures(tmp_path, "the case's ac_loop")
    expected_ugf, expected_pm = peaking_ugf_pm()
    assert ugf == pytest.approx(expected_ugf / 1e6, rel=1e-3)
    assert pm == pytest.approx(expected_pm, abs=0.1)
    assert (tmp_path / "ac_loop.txt").is_file()


def test_loop_figures_refuse_a_point_the_deck_refused(tmp_path):
    from test_loop_gain import peaking_parts, write_points, write_runs
    write_runs(tmp_path, "0", peaking_parts)
    write_points(tmp_path, "ac_loop", [("0", "cm=0.9 load=20k")], refusals=["OUT sits 0.2 V away from INP"])
    with pytest.raises(characterise.BenchError, match="OUT sits 0.2 V away from INP"):
        characterise.loop_figures(tmp_path, "the case's ac_loop")
