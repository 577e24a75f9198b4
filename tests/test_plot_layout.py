# ----------------------------------------------------------------------------
# test_plot_layout.py: a tall layout cut into pieces for its plot
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

import plot_layout

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_layout.py"

FOOT = (69, 20)
HEAD = (67, 20)


def tall_layout(width, height):
    """One metal1 box with a 1 um marker at its foot and one at its head."""
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("column")
    top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, width, height))
    top.shapes(layout.layer(*FOOT)).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layout.layer(*HEAD)).insert(db.DBox(width - 1, height - 1, width, height))
    return layout, top


def marker_boxes(layout, cell, layer):
    boxes = []
    shapes = layout.begin_shapes(cell, layout.layer(*layer))
    while not shapes.at_end():
        boxes.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return boxes


def test_piece_count_known_answers():
    assert plot_layout.piece_count(4.0, 64.0) == 4
    assert plot_layout.piece_count(4.0, 86.6) == 5
    assert plot_layout.piece_count(16.71, 99.53) == 2
    assert plot_layout.piece_count(4.0, 12.0) == 1
    assert plot_layout.piece_count(64.0, 4.0) == 1


def test_piece_count_refuses_an_empty_box():
    with pytest.raises(ValueError):
        plot_layout.piece_count(0.0, 10.0)


def test_pieces_run_left_to_right_from_the_foot():
    layout, top = tall_layout(4.0, 40.0)
    plot = plot_layout.cut_into_pieces(layout, top, 4)
    box = plot.dbbox()
    assert box.width() == pytest.approx(4 * 4.0 + 3 * plot_layout.PIECE_GAP_UM)
    assert box.height() == pytest.approx(10.0)

    foot = marker_boxes(layout, plot, FOOT)
    head = marker_boxes(layout, plot, HEAD)
    assert len(foot) == 1 and len(head) == 1
    assert (foot[0].left, foot[0].bottom) == pytest.approx((0.0, 0.0))
    assert (head[0].right, head[0].top) == pytest.approx((box.right, box.top))


def test_one_piece_keeps_the_cell():
    layout, top = tall_layout(10.0, 20.0)
    assert plot_layout.cut_into_pieces(layout, top, 1) is top


def test_plot_of_a_tall_layout(tmp_path):
    layout, _ = tall_layout(4.0, 40.0)
    gds = tmp_path / "column.gds"
    layout.write(str(gds))
    png = tmp_path / "column.png"
    run = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(png), "--width", "300"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "in 3 pieces" in run.stdout
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width = int.from_bytes(header[16:20], "big")
    height = int.from_bytes(header[20:24], "big")
    assert width == 300
    assert height == int(300 * (40.0 / 3) / (3 * 4.0 + 2 * plot_layout.PIECE_GAP_UM))


def test_missing_layout_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"),
                          str(tmp_path / "none.png")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "no layout" in run.stderr


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a layout\n")
    run = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(tmp_path / "garbled.png")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "garbled.png").exists()
