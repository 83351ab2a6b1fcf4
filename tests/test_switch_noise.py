import math

import pytest

ROWS = [
    ("v(onoise_total)", 5e-5),
    ("v(onoise_total_n.xswitch.xsp.nsg13_hv_nmos)", 3e-6),
    ("v(onoise_total_n.xswitch.xsp.nsg13_hv_nmos_idid)", 2.9e-6),
    ("v(onoise_total_n.xswitch.xsf.nsg13_hv_nmos)", 4e-6),
    ("v(onoise_total_n.xswitch.xrr.nr1)", 1e-7),
    ("v(onoise_total_n.xcore.x1.nsg13_hv_pmos)", 2e-5),
]


def write_raw(path, rows, values=None):
    values = [value for _, value in rows] if values is None else values
    lines = ["Title: integrated noise", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(rows)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, (name, _) in enumerate(rows)]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_shares(switch, tmp_path, read_figures, capsys):
    switch.main([str(write_raw(tmp_path / "noise.raw", ROWS))])
    found = read_figures(capsys.readouterr().out)
    assert found["xsp_uvrms"] == pytest.approx(3.0)
    assert found["xsf_uvrms"] == pytest.approx(4.0)
    assert found["xrr_uvrms"] == pytest.approx(0.1)
    assert found["switches_uvrms"] == pytest.approx(math.sqrt(9 + 16 + 0.01), rel=1e-4)
    assert "x1_uvrms" not in found


def test_order_of_devices_does_not_matter(switch, tmp_path, read_figures, capsys):
    switch.main([str(write_raw(tmp_path / "noise.raw", ROWS[::-1]))])
    found = read_figures(capsys.readouterr().out)
    assert found["xsf_uvrms"] == pytest.approx(4.0)
    assert found["xsp_uvrms"] == pytest.approx(3.0)


def test_no_switch_device_fails(switch, tmp_path):
    path = write_raw(tmp_path / "noise.raw", [ROWS[0], ROWS[-1]])
    with pytest.raises(switch.MeasureError, match="no device of the input switches"):
        switch.main([str(path)])


def test_count_mismatch_fails(rejected, tmp_path):
    path = write_raw(tmp_path / "noise.raw", ROWS, [value for _, value in ROWS][:-1])
    rejected("switch_noise", "variables but", "switches_uvrms", path)


def test_text_in_values_fails(rejected, tmp_path):
    path = write_raw(tmp_path / "noise.raw", ROWS, ["5e-5", "3e-6", "nan?", "4e-6", "1e-7", "2e-5"])
    rejected("switch_noise", "not a table of numbers", "switches_uvrms", path)


def test_missing_file_fails(rejected, tmp_path):
    rejected("switch_noise", "No such file", "switches_uvrms", tmp_path / "absent.raw")
