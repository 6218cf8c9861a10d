import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import channel, spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_take_the_last_value_printed():
    text = "tail_ids = 1.0E-06\nsink_ids = 1.0E-05\ntail_ids = 4.00874E-06\n"
    assert spice.figures(text, ("tail_ids", "sink_ids")) == {"tail_ids": 4.00874e-06, "sink_ids": 1e-05}


def test_figure_printed_empty_fails():
    with pytest.raises(spice.SimulationError, match="sink_ids was not printed"):
        spice.figures((CASES / "model_buffer_missing.log").read_text(), ("tail_ids", "sink_ids", "cc_f"))


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.figures("channel_uvrms = 1.0x8E+01\n", ("channel_uvrms",))


def test_error_in_the_log_fails_even_with_the_figure_printed():
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.check_log((CASES / "model_noise_error.log").read_text())


def test_stalled_transient_fails():
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.check_log((CASES / "model_kick_stalled.log").read_text())


def test_notes_and_warnings_pass():
    spice.check_log("Note: Starting dynamic gmin stepping\nWarning: vector v(out) is not available\n")


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no such file"):
        spice.read_table(tmp_path / "kick.txt", ("time",))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "kick.txt"
    path.write_text("time source_a\n0 1\n1 2\n2 3\n")
    with pytest.raises(spice.SimulationError, match="no column buffer_a"):
        spice.read_table(path, ("time", "source_a", "buffer_a"))


def test_short_row_of_a_loop_fails():
    with pytest.raises(spice.SimulationError, match="row of 3 values"):
        channel.rows((CASES / "model_capacitance_short.log").read_text(), 5, "capacitance.log")


def test_rows_of_a_loop():
    text = "row: 1.0 2e-13 1e-13 -7e-12 1.0\nrow: 1.1 2e-13 1e-13 -7e-12 1.1\n"
    table = channel.rows(text, 5, "capacitance.log")
    assert table.shape == (2, 5)
    assert table[1, 0] == pytest.approx(1.1)


def test_template_key_left_over_fails():
    with pytest.raises(spice.SimulationError, match="no value for"):
        spice.render("ron.sp", {"HEADER": "h", "NETLIST": "n"})


def test_garbled_lag_row_fails():
    with pytest.raises(spice.SimulationError, match="not a number"):
        channel.rows((CASES / "model_lag_garbled.log").read_text(), 3, "lag.log")


def test_switch_overdrive_missing_fails():
    names = tuple(f"switch_{edge}_vgt_{kind}" for edge in ("low", "high") for kind in ("n", "p"))
    with pytest.raises(spice.SimulationError, match="switch_high_vgt_p was not printed"):
        spice.figures((CASES / "model_mux_missing.log").read_text(), names, "mux.log")


def test_device_noise_without_its_thermal_column_fails():
    with pytest.raises(spice.SimulationError, match="no column thermal"):
        spice.read_table(CASES / "model_pair_noise_short.txt", ("frequency", "inoise_spectrum", "thermal"))


def test_netlist_numbers_with_their_scale():
    assert spice.scaled("48u") == pytest.approx(48e-6)
    assert spice.scaled("20f") == pytest.approx(20e-15)
    assert spice.scaled("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(spice.SimulationError, match="not a netlist number"):
        spice.scaled("4 8u")
