# The Verilog-A model in ngspice against its own equations

import json

import numpy as np
import pytest

import model
import modelfit
import wrdata
from conftest import measured, refused

PARAMS = {"rt": 1460.0, "rin": 158.0, "lin": 6.2e-9, "cin": 377e-15, "vin0": 0.367, "fcore": 1.22e9,
          "a2": 2.7, "a3": 19.0, "vcm": 0.398, "floop": 28e3, "ffilter": 80e3,
          "sw": (12.7e-12) ** 2, "kf": (12.7e-12) ** 2 * (17e6) ** 1.5, "af": 1.5}
IPH = 200e-6


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing; build it with make model")
    return tmp_path_factory.mktemp("model")


def expected_response(frequency, params):
    s = 2j * np.pi * frequency
    total = params["cin"] + model.photodiode()
    forward = (params["rin"] + s * params["lin"]) / (1 + s * params["rin"] * total + s * s * params["lin"] * total)
    forward *= params["rt"] / params["rin"] / (1 + s / (2 * np.pi * params["fcore"]))
    sink = 2 * np.pi * params["floop"] / params["rt"] / (s * (1 + s / (2 * np.pi * params["ffilter"])))
    return forward / (1 + forward * sink)


def test_operating_point_sits_on_the_fitted_levels(folder):
    body = ("op\nlet op_in = v(in)\nlet op_cm = (v(outp) + v(outn)) / 2\nlet op_vd = v(outp) - v(outn)\n"
            "echo \"op_in = $&op_in\"\necho \"op_cm = $&op_cm\"\necho \"op_vd = $&op_vd\"\n")
    figures = model.ngspice(folder, "op", model.model_deck("op", PARAMS, f"Iph vdd in dc {IPH:g}", body), [])
    assert figures["op_in"] == pytest.approx(PARAMS["vin0"], abs=1e-6)
    assert figures["op_cm"] == pytest.approx(PARAMS["vcm"], abs=1e-6)
    assert abs(figures["op_vd"]) < 1e-6


def test_ac_response_follows_the_equations(folder):
    body = "op\nac dec 20 1e3 3e9\nlet z = v(outp) - v(outn)\nwrdata ac.txt z\n"
    model.ngspice(folder, "ac", model.model_deck("ac", PARAMS, f"Iph vdd in dc {IPH:g} ac 1", body), ["ac.txt"])
    table = wrdata.read(folder / "ac.txt")
    simulated = table.column("z")
    wanted = expected_response(table.scale, PARAMS)
    assert np.max(np.abs(20 * np.log10(np.abs(simulated / wanted)))) < 0.01
    assert np.max(np.abs(np.degrees(np.angle(simulated / wanted)))) < 0.1


def test_curvature_fits_back_from_the_model(folder):
    # A sine at 10 MHz, where the poles barely turn the harmonics, gives back a2 rin and a3 rin^2
    delay, frequency, amplitude = 5e-9, 10e6, 200e-6
    source = f"Iph vdd in dc {IPH:g} sin({IPH:g} {amplitude:g} {frequency:g} {delay:g})"
    body = f"tran 0.1n {delay + 6.5 / frequency:g} 0 0.1n\nlet vdiff = v(outp) - v(outn)\nwrdata sine.txt vdiff\n"
    model.ngspice(folder, "sine", model.model_deck("sine", PARAMS, source, body), ["sine.txt"])
    table = wrdata.read(folder / "sine.txt")
    result = modelfit.curvature(table.scale, table.real("vdiff"), frequency, amplitude, delay, 5)
    assert result["k2"] == pytest.approx(PARAMS["a2"] * PARAMS["rin"], rel=0.02)
    assert result["k3"] == pytest.approx(PARAMS["a3"] * PARAMS["rin"] ** 2, rel=0.05)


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


def test_input_noise_follows_its_parameters(folder):
    body = "op\nnoise v(outp,outn) Iph dec 10 1e5 1e9\nsetplot noise1\nlet inoise = inoise_spectrum\n" \
           "wrdata noise.txt inoise\n"
    model.ngspice(folder, "noise", model.model_deck("noise", PARAMS, f"Iph vdd in dc {IPH:g} ac 1", body),
                  ["noise.txt"])
    table = wrdata.read(folder / "noise.txt")
    frequency = table.scale
    wanted = np.sqrt(PARAMS["sw"] + PARAMS["kf"] / frequency ** PARAMS["af"])
    assert table.real("inoise") == pytest.approx(wanted, rel=0.01)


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
    params = write_params(tmp_path / "linear.json", PARAMS | {"a2": 0.0, "a3": 0.0})
    figures = measured("model.py", "linearity", "--params", params, "--folder", tmp_path, "--amplitudes", "400e-6")
    assert figures["thd_400_pct"] < 0.05
    assert figures["rlm_400"] > 0.995


def test_model_hd2_follows_a2(tmp_path):
    # HD2 of u + a2 u^2 at u = rin A is a2 rin A / 2, A the current's amplitude
    params = write_params(tmp_path / "square.json", PARAMS | {"a3": 0.0})
    figures = measured("model.py", "linearity", "--params", params, "--folder", tmp_path, "--amplitudes", "200e-6")
    assert figures["hd2_200_pct"] == pytest.approx(100 * PARAMS["a2"] * PARAMS["rin"] * 100e-6 / 2, rel=0.03)
    assert figures["rlm_200"] < 0.97
