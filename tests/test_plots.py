# ----------------------------------------------------------------------------
# test_plots.py: record parsers and edge finders of the datasheet plots
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

import macro_check
import plot_butterfly
import plot_read_waveform
import plot_trim
import snm_butterfly

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
SUPPLY = 1.8


def png_size(path):
    import matplotlib.image
    image = matplotlib.image.imread(str(path))
    return image.shape[1], image.shape[0]


# ----------------------------------------------------------------------------
# Split record
# ----------------------------------------------------------------------------

def test_trim_step_block_known_answer():
    rows = plot_trim.parse_trim_step(CASES / "trim_step_record.txt")
    assert set(rows) == {("tt", 1.62, 27), ("tt", 1.8, 27), ("ss", 1.62, 27),
                         ("tt", 1.98, -40), ("ss", 1.62, 85)}
    assert rows[("tt", 1.62, 27)][3] == pytest.approx(30.0)
    assert rows[("tt", 1.8, 27)][0] == pytest.approx(-1.5)
    assert rows[("ss", 1.62, 27)][1] == pytest.approx(-5.0)


def test_change_rows_add_to_the_trim_condition():
    rows = plot_trim.parse_trim_step(CASES / "trim_step_record.txt")
    assert rows[("tt", 1.98, -40)][7] == pytest.approx(70.0 + 8.0)
    assert rows[("tt", 1.98, -40)][0] == pytest.approx(0.0 + 1.0)
    assert rows[("ss", 1.62, 85)][2] == pytest.approx(40.0 - 10.0)


def test_recorded_sign_off_block_reads():
    rows = plot_trim.parse_trim_step(ROOT / "runs" / "signoff-timing-20261225.txt")
    assert rows[("tt", 1.62, 27)][2] == pytest.approx(34.7)
    assert rows[("ss", 1.62, 27)][7] == pytest.approx(660.5)
    assert rows[("tt", 1.98, -40)][7] == pytest.approx(739.0 + 166.6)


@pytest.mark.parametrize("name", ["trim_step_garbled.txt", "trim_step_no_base.txt",
                                  "model_table.txt", "no_such_record.txt"])
def test_bad_split_record_fails(name):
    with pytest.raises(plot_trim.RecordError):
        plot_trim.parse_trim_step(CASES / name)


# ----------------------------------------------------------------------------
# Model record
# ----------------------------------------------------------------------------

def test_model_table_known_answer():
    table = plot_trim.parse_model_table(CASES / "model_table.txt")
    assert set(table) == ({("tt", vdd, 27) for vdd in (1.62, 1.8, 1.98)}
                          | {("sf", vdd, 85) for vdd in (1.62, 1.8, 1.98)} | {("sf", 1.62, 27)})
    assert table[("tt", 1.8, 27)][3] == pytest.approx((22.0, 9.121e-2))
    assert table[("sf", 1.62, 85)][7] == pytest.approx((42.0, 2.434e-6))
    assert table[("sf", 1.62, 27)][7] == (72.0, 0.0)
    assert table[("tt", 1.98, 27)][7] == (72.0, 0.0)
    assert table[("sf", 1.98, 85)][0][0] == 0.0


def test_a_negative_model_split_is_drawn_at_zero():
    table = plot_trim.parse_model_table(CASES / "model_negative.txt")
    assert table[("tt", 1.8, 27)][1][0] == pytest.approx(-4.0)
    assert plot_trim.model_splits(table[("tt", 1.8, 27)])[:3] == [0.0, 0.0, 11.0]
    assert plot_trim.model_splits([(-0.5, 1.0), (7.5, 0.2)]) == [0.0, 7.5]


def test_one_table_a_corner_reads_as_one():
    assert (plot_trim.parse_model_table(CASES / "model_two_tables.txt")
            == plot_trim.parse_model_table(CASES / "model_table.txt"))


@pytest.mark.parametrize("name", ["model_garbled.txt", "model_missing_code.txt", "model_repeated.txt",
                                  "model_no_table.txt", "model_no_temperature.txt",
                                  "trim_step_record.txt", "no_such_record.txt"])
def test_bad_model_record_fails(name):
    with pytest.raises(plot_trim.RecordError):
        plot_trim.parse_model_table(CASES / name)


def test_plots_from_the_test_case(tmp_path):
    split, failure = tmp_path / "split.png", tmp_path / "failure.png"
    assert plot_trim.main(["split", str(CASES / "trim_step_record.txt"), str(split),
                           "--model", str(CASES / "model_table.txt")]) == 0
    assert plot_trim.main(["failure", str(CASES / "model_table.txt"), str(failure)]) == 0
    assert png_size(split) == (800, 500)
    assert png_size(failure) == (800, 500)


def test_garbled_model_makes_no_plot(tmp_path):
    failure = tmp_path / "failure.png"
    assert plot_trim.main(["failure", str(CASES / "model_garbled.txt"), str(failure)]) == 1
    assert not failure.exists()


# ----------------------------------------------------------------------------
# Butterfly
# ----------------------------------------------------------------------------

def step_curves(forward_trip, reverse_trip, points=1801):
    """Ideal inverters: QB steps at forward_trip of Q, Q at reverse_trip of QB."""
    forced = np.linspace(0.0, SUPPLY, points)
    qb_response = np.where(forced < forward_trip, SUPPLY, 0.0)
    q_response = np.where(forced < reverse_trip, SUPPLY, 0.0)
    return forced, qb_response, forced, q_response


@pytest.mark.parametrize("forward_trip, reverse_trip, smaller",
                         [(0.6, 0.9, "q0"), (0.9, 0.6, "q1")])
def test_squares_of_unequal_lobes_in_both_orders(forward_trip, reverse_trip, smaller):
    curves = step_curves(forward_trip, reverse_trip)
    squares = plot_butterfly.largest_squares(*curves)
    assert squares["q0"][0] == pytest.approx(forward_trip, abs=0.003)
    assert squares["q1"][0] == pytest.approx(reverse_trip, abs=0.003)
    assert [squares[lobe][0] for lobe in ("q0", "q1")] == pytest.approx(
        list(snm_butterfly.lobes(*curves)), abs=1e-9)
    lobe, margin = plot_butterfly.noise_margin(squares)
    assert lobe == smaller
    assert margin == pytest.approx(0.6, abs=0.003)


@pytest.mark.parametrize("forward_trip, reverse_trip", [(0.6, 0.9), (0.9, 0.6)])
def test_squares_sit_inside_their_lobes(forward_trip, reverse_trip):
    squares = plot_butterfly.largest_squares(*step_curves(forward_trip, reverse_trip))
    tolerance = 0.003

    # Q = 0 lobe: Q below the forward trip, QB above the reverse trip
    side, (q, qb) = squares["q0"]
    assert q >= -tolerance and q + side <= forward_trip + tolerance
    assert qb >= reverse_trip - tolerance and qb + side <= SUPPLY + tolerance

    # Q = 1 lobe: Q above the forward trip, QB below the reverse trip
    side, (q, qb) = squares["q1"]
    assert q >= forward_trip - tolerance and q + side <= SUPPLY + tolerance
    assert qb >= -tolerance and qb + side <= reverse_trip + tolerance


def test_butterfly_plot(tmp_path):
    png = tmp_path / "butterfly.png"
    assert plot_butterfly.main([str(CASES.parent / "snm_step"), str(png)]) == 0
    assert png_size(png) == (800, 500)


@pytest.mark.parametrize("folder", ["snm_garbled", "no_such_folder"])
def test_bad_butterfly_data_fails(tmp_path, folder):
    png = tmp_path / "butterfly.png"
    assert plot_butterfly.main([str(CASES.parent / folder), str(png)]) == 1
    assert not png.exists()


# ----------------------------------------------------------------------------
# Read waveform
# ----------------------------------------------------------------------------

def ramp(time_ns, points):
    times, volts = zip(*points)
    return np.interp(time_ns, times, volts)


def macro_run(read_low="bl", write_low="bl", q_moves=True):
    """Waves of the three cycles with known edges; CLK crosses half the
    supply 50 ps after 10, 20 and 30 ns and falls 5 ns later."""
    time_ns = np.arange(0.0, 40.0005, 0.001)
    high, low = SUPPLY, 0.0
    clock = []
    for rise in (10.0, 20.0, 30.0):
        clock += [(rise, low), (rise + 0.1, high), (rise + 5.0, high), (rise + 5.1, low)]
    word_line = [(0, low), (21.1, low), (21.2, high), (25.4, high), (25.5, low),
                 (31.1, low), (31.2, high), (31.3, high), (31.4, low)]
    sense = [(0, low), (31.2, low), (31.4, high), (36.5, high), (36.6, low)]
    dummy = [(0, low), (30.8, low), (30.9, high), (35.5, high), (35.6, low)]
    precharge = [(0, low), (30.2, low), (30.3, high), (36.0, high), (36.1, low)]
    driven = [(0, high), (20.9, high), (21.0, low), (26.0, low), (26.5, high)]
    sensed = [(0, high), (31.15, high), (31.25, 1.7), (36.1, 1.7), (36.3, high)]
    resting = [(0, high)]
    lines = {"bl": [resting, resting], "blb": [resting, resting]}
    lines[write_low][0] = driven
    lines[read_low][1] = sensed
    output = [(0, high), (31.9, high), (32.0, low)] if q_moves else [(0, high)]

    def joined(write_points, read_points):
        return np.where(time_ns < 28.0, ramp(time_ns, write_points), ramp(time_ns, read_points))

    return {
        "time": time_ns * 1e-9,
        "v(clk)": ramp(time_ns, clock),
        "v(xdut.pcb)": ramp(time_ns, precharge),
        "v(xdut.dwl)": ramp(time_ns, dummy),
        plot_read_waveform.WL: ramp(time_ns, word_line),
        plot_read_waveform.BL: joined(*lines["bl"]),
        plot_read_waveform.BLB: joined(*lines["blb"]),
        plot_read_waveform.SE: ramp(time_ns, sense),
        plot_read_waveform.Q: ramp(time_ns, output),
    }


def test_read_and_write_edges_known_answer():
    times = plot_read_waveform.edges(macro_run())
    expected = {
        "read_dwl_ns": 0.80, "read_wl_ns": 1.10, "read_se_ns": 1.25, "read_wl_fall_ns": 1.30,
        "read_q_ns": 1.90, "read_pcb_ns": 1.00, "read_se_fall_ns": 1.50,
        "write_wl_ns": 1.10, "write_bitline_ns": 0.94, "write_wl_fall_ns": 0.40,
    }
    for name, value in expected.items():
        assert times[name] == pytest.approx(value, abs=0.002), name
    assert times["read_split_mv"] == pytest.approx(100.0, abs=1.0)
    assert times["write_se_peak_v"] == pytest.approx(0.0, abs=1e-9)


def test_split_against_the_data_is_negative():
    times = plot_read_waveform.edges(macro_run(read_low="blb"))
    assert times["read_split_mv"] == pytest.approx(-100.0, abs=1.0)


def test_write_of_the_wrong_line_fails():
    with pytest.raises(macro_check.CheckError, match="10%"):
        plot_read_waveform.edges(macro_run(write_low="blb"))


def test_read_without_a_q_edge_fails():
    with pytest.raises(macro_check.CheckError, match="Q edge"):
        plot_read_waveform.edges(macro_run(q_moves=False))


def test_missing_vector_fails():
    data = macro_run()
    del data[plot_read_waveform.SE]
    with pytest.raises(macro_check.CheckError, match="no vector"):
        plot_read_waveform.edges(data)


@pytest.mark.parametrize("name", ["waveform_garbled.dat", "no_such_file.dat"])
def test_bad_waveform_file_fails(tmp_path, name):
    png = tmp_path / "read.png"
    assert plot_read_waveform.main(["plot", str(CASES / name), str(png)]) == 1
    assert not png.exists()


def test_deck_presets_the_drawn_column_and_saves_the_plotted_nets():
    text = plot_read_waveform.deck_text()
    # word 5 holds 0xAAAA, so bit 15 is a one
    assert ".ic v(xdut.xcol15.xcell5_q)={vdd} v(xdut.xcol15.xcell5_qb)=0" in text
    save = next(line for line in text.splitlines() if line.startswith("save "))
    for name in plot_read_waveform.SAVES:
        assert name in save.split()
    assert ".tran 10p 40.0n 0 50p" in text
