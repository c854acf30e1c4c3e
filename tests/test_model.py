# The Verilog-A model in ngspice against its own equations

import json

import numpy as np
import pytest

import cli
import model
import modelfit
import wrdata
from conftest import measured, refused

PARAMS = {"vin0": 0.364, "cin": 90e-15, "ccore": 170e-15, "gin": 4.42e-3, "gboost": 1.21e-3, "fboost": 1.32e9,
          "gcouple": 1.74e-3, "fcouple": 218e3, "a2": -1.9, "a3": -22.0, "rcore": 1675.0, "k2": -11.6, "k3": 1.55e5,
          "drise": 0.023, "frise": 222e3, "drise2": 0.012, "frise2": 2.3e6, "dfall": 0.023, "ffall": 16e6,
          "fcore": 2.0e9, "qcore": 0.58, "fcore3": 18e9, "afollow": 0.858, "ffollow": 3.46e9, "ffollowz": 15.3e9,
          "vcm": 0.392, "rt": 1472.0, "floop": 29e3, "ffilter": 295e3, "ffilter2": 1.9e6, "sw": 12.8e-12 ** 2,
          "kf": 1.4e-13, "af": 1.23, "sservo": 180e-12 ** 2, "fservo": 1.18e6, "sv": 3.3e-9 ** 2}
LINEAR = {"a2": 0.0, "a3": 0.0, "k2": 0.0, "k3": 0.0}
IPH = 200e-6


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing; build it with make model")
    return tmp_path_factory.mktemp("model")


def test_operating_point_sits_on_the_fitted_levels(folder):
    body = ("op\nlet op_in = v(in)\nlet op_cm = (v(outp) + v(outn)) / 2\nlet op_vd = v(outp) - v(outn)\n"
            "echo \"op_in = $&op_in\"\necho \"op_cm = $&op_cm\"\necho \"op_vd = $&op_vd\"\n")
    figures = model.ngspice(folder, "op", model.model_deck("op", PARAMS, f"Iph vdd in dc {IPH:g}", body), [])
    assert figures["op_in"] == pytest.approx(PARAMS["vin0"], abs=1e-6)
    assert figures["op_cm"] == pytest.approx(PARAMS["vcm"], abs=1e-6)
    assert abs(figures["op_vd"]) < 1e-6


def test_ac_response_follows_the_equations(folder):
    body = "op\nac dec 20 1e3 1e10\nlet z = v(outp) - v(outn)\nlet zin = v(in)\nwrdata ac.txt z zin\n"
    model.ngspice(folder, "ac", model.model_deck("ac", PARAMS, f"Iph vdd in dc {IPH:g} ac 1", body), ["ac.txt"])
    table = wrdata.read(folder / "ac.txt")
    wanted = modelfit.response(PARAMS, table.scale, model.photodiode())
    for name in ("z", "zin"):
        ratio = table.column(name) / wanted[name]
        assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.01, name
        assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 0.1, name


def test_input_noise_follows_its_parameters(folder):
    # The voltage density turns into current on the capacitance that bypasses the core
    body = "op\nnoise v(outp,outn) Iph dec 10 1e5 1e9\nsetplot noise1\nlet inoise = inoise_spectrum\n" \
           "wrdata noise.txt inoise\n"
    model.ngspice(folder, "noise", model.model_deck("noise", PARAMS, f"Iph vdd in dc {IPH:g} ac 1", body),
                  ["noise.txt"])
    table = wrdata.read(folder / "noise.txt")
    wanted = np.sqrt(modelfit.noise_power(PARAMS, table.scale, PARAMS["cin"] + model.photodiode()))
    assert table.real("inoise") == pytest.approx(wanted, rel=0.01)


def test_curvature_fits_back_from_the_model(folder):
    # At 100 uA the fit's first-order harmonics hold to a few percent, and k3 still shows in HD3
    amplitude = 100e-6
    source = model.sine_source(IPH, amplitude)
    body = model.transient_body(10e-12, model.SINE_STOP, "sine", model.MODEL_NODES)
    model.ngspice(folder, "sine", model.model_deck("sine", PARAMS, source, body), ["sine.txt"])
    table = wrdata.read(folder / "sine.txt")
    phasors = {node: modelfit.harmonics(table.scale, table.real(node), model.SINE_FREQUENCY, model.SINE_DELAY,
                                        model.SINE_PERIODS) for node in ("vin", "vdiff")}
    start = PARAMS | {"cin": PARAMS["cin"] + PARAMS["ccore"], "ccore": 0.0}
    result = modelfit.distortion(start, model.SINE_FREQUENCY, amplitude, phasors["vin"], phasors["vdiff"],
                                 model.photodiode())
    assert result["a2"] == pytest.approx(PARAMS["a2"], rel=0.07)
    assert result["a3"] == pytest.approx(PARAMS["a3"], rel=0.15)
    assert result["k2"] == pytest.approx(PARAMS["k2"], rel=0.15)
    assert result["k3"] == pytest.approx(PARAMS["k3"], rel=0.1)
    assert result["cin"] == pytest.approx(PARAMS["cin"], rel=0.1)


def test_curvature_that_folds_back_stays_monotonic(folder):
    # With a3 < 0 the cubic turns at about 0.05 V; the model continues it as a line, so the loop
    # still finds the operating point at the input's own level
    folded = PARAMS | {"a2": 1.35, "a3": -118.0}
    body = "op\nlet op_in = v(in)\necho \"op_in = $&op_in\"\ntran 0.1n 400n 0 0.1n\nlet vdiff = v(outp) - v(outn)\n" \
           "wrdata folded.txt vdiff\n"
    source = f"Iph vdd in dc {IPH:g} sin({IPH:g} 200u 10e6 5n)"
    figures = model.ngspice(folder, "folded", model.model_deck("folded", folded, source, body), ["folded.txt"])
    assert figures["op_in"] == pytest.approx(PARAMS["vin0"], abs=1e-6)
    table = wrdata.read(folder / "folded.txt")
    assert np.ptp(table.real("vdiff")) > 0.3


def test_square_wave_runs_on_fast_edges(folder):
    # The lf_droop stimulus steps 400 uA in 100 ps at every edge
    result = model.model_droop(folder, PARAMS)
    assert result["step_mv"] == pytest.approx(1e3 * 400e-6 * PARAMS["rt"], rel=0.05)
    assert 0 < result["droop_pct"] < 10


def test_linear_model_has_no_intermodulation(folder):
    # The transistors give about -58 dBc; the linear model's floor is the transient's own error
    result = model.model_tones(folder, PARAMS | LINEAR, IPH)
    assert result["im3_lower_dbc"] < -75
    assert result["im3_upper_dbc"] < -75


def test_droop_stimulus_refuses_a_deck_without_its_source(tmp_path, monkeypatch):
    deck = tmp_path / "lf_droop.sp"
    deck.write_text("* no square wave\nIph vdd in dc 200u\n.control\ntran 1n 8u 0 1n\n.endc\n.end\n")
    monkeypatch.setattr(model, "DROOP_DECK", deck)
    with pytest.raises(cli.MeasureError, match="expected one 'Iph vdd in PWL"):
        model.droop_stimulus()


def test_spice_numbers():
    assert model.spice_number("8u") == pytest.approx(8e-6)
    assert model.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert model.spice_number("2e-9") == pytest.approx(2e-9)
    with pytest.raises(cli.MeasureError, match="not a SPICE number"):
        model.spice_number("many")


def test_low_end_refuses_different_sweeps():
    first = {"frequency": np.logspace(3, 7, 201), "z": np.ones(201)}
    second = {"frequency": np.logspace(3, 7, 101), "z": np.ones(101)}
    with pytest.raises(cli.MeasureError, match="do not share their frequencies"):
        model.low_end_error(first, second)


def test_bench_refuses_to_run_outside_signoff():
    assert "not set" in refused("model.py", "bench")


def test_records_refuse_a_missing_parameter_file(tmp_path):
    assert "file not found" in refused("model.py", "prbs", "--params", tmp_path / "none.json", "--folder", tmp_path)


def test_records_refuse_a_garbled_parameter_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"rt": "many"}')
    assert "no number for" in refused("model.py", "linearity", "--params", path, "--folder", tmp_path)


def write_params(path, params):
    path.write_text(json.dumps({"corner": "test", "iph": IPH, **params}))
    return path


def test_linear_model_keeps_its_levels(tmp_path):
    params = write_params(tmp_path / "linear.json", PARAMS | LINEAR)
    figures = measured("model.py", "linearity", "--params", params, "--folder", tmp_path, "--amplitudes", "400e-6")
    assert figures["thd_400_pct"] < 0.05
    assert figures["rlm_400"] > 0.995


def test_model_hd2_follows_k2(tmp_path):
    # HD2 of i + k2 i^2 is k2 A / 2 for a branch current of amplitude A, here nearly the photocurrent's
    params = write_params(tmp_path / "square.json", PARAMS | LINEAR | {"k2": 200.0, "cin": 0.0, "ccore": 260e-15})
    figures = measured("model.py", "linearity", "--params", params, "--folder", tmp_path, "--amplitudes", "200e-6")
    assert figures["hd2_200_pct"] == pytest.approx(100 * 200.0 * 100e-6 / 2, rel=0.05)
    assert figures["rlm_200"] < 0.99
