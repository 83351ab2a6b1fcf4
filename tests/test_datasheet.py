import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"


@pytest.fixture(scope="module")
def datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def results_of(datasheet, folder):
    run = datasheet.Run(folder / "run", folder / "ldo.toml")
    return run, {result["name"]: result for result in datasheet.read_results(run, *datasheet.load_config(folder / "ldo.toml"))}


def generate(folder, out):
    command = [sys.executable, str(ROOT / "doc" / "datasheet.py"), "--run", str(folder / "run"),
               "--config", str(folder / "ldo.toml"), "--core-run", str(folder / "run"),
               "--core-config", str(folder / "ldo.toml"), "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def test_known_rows(datasheet):
    _, results = results_of(datasheet, CASE)
    noise = results["noise"]
    assert noise["worst"] == pytest.approx(31.62125)
    assert (noise["where"], noise["limit"], noise["unit"]) == ("tt temp=27", "at most 80", "uVrms")
    assert (noise["status"], noise["stretch"], noise["source"]) == ("met on the schematic", False, "extracted core")
    assert results["noise_stretch"]["stretch"] and results["noise_stretch"]["status"].startswith("missed")
    assert results["model_noise"]["worst"] is None and results["model_noise"]["status"] == "not measured"


def test_table_lines(datasheet):
    run, results = results_of(datasheet, CASE)
    text = "\n".join(datasheet.results_lines(run, list(results.values())))
    assert "     - 31.621 uVrms\n     - tt temp=27\n     - extracted core\n     - met\n" in text
    assert "**missed** (stretch)" in text
    assert "- model_noise: there is no [[bench]] named model yet" in text
    assert "\n- noise_stretch" not in text


def test_source_follows_the_worst_run(datasheet, case):
    # the worst moves to the run whose cells are all schematics
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("tt temp=-20,22.3606", "tt temp=-20,41.0"))
    table = case / "run" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 31.621 | uVrms | tt temp=27 |", "| 41 | uVrms | tt temp=-20 |"))
    _, results = results_of(datasheet, case)
    assert results["noise"]["source"] == "schematic"
    assert results["noise"]["worst"] == 41.0


def test_noise_plot_agrees_with_its_row(datasheet, tmp_path):
    run, results = results_of(datasheet, CASE)
    caption = datasheet.noise_plot(run, results["noise"], tmp_path / "noise.png")
    assert "31.6 uVrms" in caption
    assert "Run ``tt_temp_27`` of bench ``noise``" in caption
    assert 0 < (tmp_path / "noise.png").stat().st_size < 100_000


def test_spectrum_twice_too_high_fails(datasheet, case, tmp_path):
    spectrum = case / "run" / "spec" / "noise" / "tt_temp_27" / "noise_spectrum.txt"
    spectrum.write_text(spectrum.read_text().replace("1.0000000000e-07", "2.0000000000e-07"))
    run, results = results_of(datasheet, case)
    with pytest.raises(datasheet.DatasheetError, match="row's worst figure is 31.621"):
        datasheet.noise_plot(run, results["noise"], tmp_path / "noise.png")
    assert not (tmp_path / "noise.png").exists()


def test_power_law_integration(datasheet):
    import numpy as np

    # 1/f noise of 1 uV/rtHz at 1 Hz: sqrt(1e-12 ln(1e4)) from 10 Hz to 100 kHz
    frequency = np.logspace(1, 5, 9)
    assert datasheet.integrated_noise(frequency, 1e-6 / np.sqrt(frequency)) == pytest.approx(3.0349e-6, rel=1e-4)


def test_budget_from_the_model_bench(datasheet):
    run = datasheet.Run(CASE / "run", CASE / "ldo.toml")
    budget = datasheet.noise_budget(run)
    text = "\n".join(datasheet.budget_lines(budget))
    assert "   * - divider thermal\n     - 64 % (24 uVrms)" in text
    assert "     - 5.13 %" in text


def test_garbled_model_log_fails(datasheet, case):
    log = case / "run" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("model_uvrms = 30", "model_uvrms = nan?"))
    with pytest.raises(datasheet.DatasheetError, match="no model_uvrms"):
        datasheet.noise_budget(datasheet.Run(case / "run", case / "ldo.toml"))


def test_missing_values_fail(case, tmp_path):
    (case / "run" / "spec" / "values.csv").unlink()
    result = generate(case, tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and "values.csv: no such file" in result.stderr
    assert not (tmp_path / "datasheet_results.rst").exists()


def test_garbled_table_fails(case, tmp_path):
    table = case / "run" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Worst |", "| Best |"))
    result = generate(case, tmp_path)
    assert result.returncode == 1 and "not the tool's header" in result.stderr


def test_missing_plot_data_fails(case, tmp_path):
    # the case holds no loop bench, so the first plot can't be drawn and nothing is written
    result = generate(case, tmp_path)
    assert result.returncode == 1
    assert "row phase_margin has no measured figure" in result.stderr
    assert not (tmp_path / "datasheet_results.rst").exists()


def test_label_names_the_run_in_place_of_its_folder(datasheet, tmp_path):
    run, results = results_of(datasheet, CASE)
    path = tmp_path / "results.rst"
    datasheet.write_rst(path, run, list(results.values()), run, list(results.values()), {}, [], label="a named run")
    text = path.read_text()
    assert text.startswith(".. generated by doc/datasheet.py from the run folders of a named run;")
    assert "(verdict " in text and ", a named run)" in text
    assert str(CASE / "run") not in text.split("Noise budget")[0]


# quiescent current at each corner

def enable_run(folder, name, iq, ready="3.150582e-05", window=("46u", "50u")):
    run = folder / "run" / "spec" / "enable" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"ready_us            =  {ready}\nvout_error_mv = 1.0\niq_ua = {iq}\nfinal_code = 3.2e+01\n")
    start, end = window
    (run / "run.sp").write_text(f"meas tran supply_ua avg i(vin) from={start} to={end}\n"
                                f"meas tran logic_ua avg i(vdvdd) from={start} to={end}\n"
                                f"meas tran load_ua avg i(vload) from=46u to=50u\n")


def test_quiescent_current_of_each_corner_names_its_run(datasheet, case):
    enable_run(case, "tt_iload_0.1m", "9.33e+01")
    enable_run(case, "ss_cold_cload_1f_iload_0.1m", "6.98e+01")
    enable_run(case, "ss_cold_cload_100p_iload_0.1m", "6.97e+01")
    enable_run(case, "ff_hot_iload_0.1m", "1.222e+02")
    enable_run(case, "ff_hot", "1.5e+02")
    enable_run(case, "ff_hot_vdd_1.8_iload_0.1m", "1.1e+02")
    run = datasheet.Run(case / "run", case / "ldo.toml")
    currents = datasheet.quiescent(run, ["tt", "ss_cold", "ff_hot"])
    window = (46.0, 50.0, pytest.approx(31.50582))
    assert currents == {"tt": (93.3, "tt_iload_0.1m", window), "ss_cold": (69.8, "ss_cold_cload_1f_iload_0.1m", window),
                        "ff_hot": (122.2, "ff_hot_iload_0.1m", window)}
    text = "\n".join(datasheet.quiescent_lines(run, currents))
    assert ("   * - ff_hot\n     - 122.2 uA\n     - 46 to 50 us, 14.5 to 18.5 us after READY\n"
            "     - ``ff_hot_iload_0.1m``") in text


def test_quiescent_window_before_ready_fails(datasheet, case):
    enable_run(case, "tt_iload_0.1m", "9.33e+01", ready="4.7e-05")
    run = datasheet.Run(case / "run", case / "ldo.toml")
    with pytest.raises(datasheet.DatasheetError, match="before READY"):
        datasheet.quiescent(run, ["tt"])


def test_quiescent_windows_that_differ_fail(datasheet, case):
    enable_run(case, "tt_iload_0.1m", "9.33e+01", window=("45u", "50u"))
    run = datasheet.Run(case / "run", case / "ldo.toml")
    with pytest.raises(datasheet.DatasheetError, match="different windows"):
        datasheet.quiescent(run, ["tt"])


def test_quiescent_run_without_ready_fails(datasheet, case):
    enable_run(case, "tt_iload_0.1m", "9.33e+01")
    log = case / "run" / "spec" / "enable" / "tt_iload_0.1m" / "run.log"
    log.write_text(log.read_text().replace("ready_us", "ready"))
    run = datasheet.Run(case / "run", case / "ldo.toml")
    with pytest.raises(datasheet.DatasheetError, match="prints ready_us 0 times"):
        datasheet.quiescent(run, ["tt"])


def test_corner_without_a_light_enable_run_fails(datasheet, case):
    enable_run(case, "tt_iload_0.1m", "9.33e+01")
    enable_run(case, "ss_cold", "6.98e+01")
    run = datasheet.Run(case / "run", case / "ldo.toml")
    with pytest.raises(datasheet.DatasheetError, match="no enable run at 0.1 mA at ss_cold"):
        datasheet.quiescent(run, ["tt", "ss_cold"])


def test_garbled_quiescent_figure_fails(datasheet, case):
    enable_run(case, "tt_iload_0.1m", "overflow")
    run = datasheet.Run(case / "run", case / "ldo.toml")
    with pytest.raises(datasheet.DatasheetError, match="prints iq_ua 0 times"):
        datasheet.quiescent(run, ["tt"])


# supply rejection from 10 Hz to 10 MHz

def rejection_file(path, frequency, gain):
    import numpy as np

    vout = gain * np.ones_like(frequency, dtype=complex)
    columns = [frequency, vout.real, vout.imag, np.ones_like(frequency), np.zeros_like(frequency)]
    np.savetxt(path, np.column_stack(columns), header="frequency v(vout) v(vout) v(vin) v(vin)", comments=" ")


def psrr_case(case, low=10.0, light_high=10e6):
    import numpy as np

    folder = case / "run" / "spec" / "psrr" / "tt_temp_27"
    folder.mkdir(parents=True)
    grid = 10 * 10 ** (np.arange(61) / 10)
    rejection_file(folder / "psrr_code0.txt", grid[grid >= low], 10 ** (-52 / 20))
    rejection_file(folder / "psrr_code63.txt", grid[grid >= low], 10 ** (-50 / 20))
    rejection_file(folder / "psrr_light.txt", grid[grid <= light_high], 10 ** (-30 / 20))
    return {"where": "tt temp=27", "worst": 50.0}


def test_psrr_plot_gives_both_loads_over_the_whole_span(datasheet, case, tmp_path):
    result = psrr_case(case)
    run = datasheet.Run(case / "run", case / "ldo.toml")
    caption = datasheet.psrr_plot(run, result, tmp_path / "psrr.png")
    assert "At 10 kHz it is 50.0 dB at the least" in caption
    assert "its lowest is 50.0 dB at 10 Hz at 10 mA and 30.0 dB at 10 Hz at 0.1 mA" in caption
    assert (tmp_path / "psrr.png").stat().st_size > 0


def test_psrr_plot_of_another_figure_fails(datasheet, case, tmp_path):
    result = psrr_case(case)
    result["worst"] = 52.0
    run = datasheet.Run(case / "run", case / "ldo.toml")
    with pytest.raises(datasheet.DatasheetError, match="row's worst figure is 52"):
        datasheet.psrr_plot(run, result, tmp_path / "psrr.png")


@pytest.mark.parametrize("low, light_high, message", [(1e3, 10e6, "not 10 Hz to 10 MHz"),
                                                      (10.0, 1e5, "psrr_light.txt: spans")])
def test_psrr_plot_of_a_short_span_fails(datasheet, case, tmp_path, low, light_high, message):
    result = psrr_case(case, low, light_high)
    run = datasheet.Run(case / "run", case / "ldo.toml")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.psrr_plot(run, result, tmp_path / "psrr.png")


def test_psrr_plot_without_the_light_load_fails(datasheet, case, tmp_path):
    result = psrr_case(case)
    (case / "run" / "spec" / "psrr" / "tt_temp_27" / "psrr_light.txt").unlink()
    run = datasheet.Run(case / "run", case / "ldo.toml")
    with pytest.raises(datasheet.MeasureError, match="psrr_light.txt: no such file"):
        datasheet.psrr_plot(run, result, tmp_path / "psrr.png")
