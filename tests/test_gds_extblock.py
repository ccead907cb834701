import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gds_extblock  # noqa: E402

# nm, as Magic writes an rppd of w 0.5 and l 20: heads on GatPoly, the body on PolyRes
HEAD = 430
LENGTH = 20000
WIDTH = 500


def paint(layout, cell, layer, *boxes):
    for box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))


def straight_rppd(layout):
    cell = layout.create_cell("rppd_straight")
    top = HEAD + LENGTH
    paint(layout, cell, gds_extblock.GATPOLY, (0, 0, WIDTH, HEAD), (0, top, WIDTH, top + HEAD))
    paint(layout, cell, gds_extblock.POLYRES, (0, HEAD, WIDTH, top))
    paint(layout, cell, gds_extblock.SALBLOCK, (-200, HEAD, WIDTH + 200, top))
    paint(layout, cell, gds_extblock.PSD, (-180, -180, WIDTH + 180, top + HEAD + 180))
    return cell


def snake_rppd(layout):
    """Two legs 0.48 um apart joined at the top."""
    cell = layout.create_cell("rppd_snake")
    top = HEAD + LENGTH
    paint(layout, cell, gds_extblock.GATPOLY, (0, 0, WIDTH, HEAD), (980, 0, 980 + WIDTH, HEAD))
    paint(layout, cell, gds_extblock.POLYRES, (0, HEAD, WIDTH, top), (980, HEAD, 980 + WIDTH, top),
          (0, top, 980 + WIDTH, top + WIDTH))
    paint(layout, cell, gds_extblock.SALBLOCK, (-200, HEAD, 1680, top + WIDTH + 200))
    paint(layout, cell, gds_extblock.PSD, (-180, -180, 1660, top + WIDTH + 180))
    return cell


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tst")
    straight, snake = straight_rppd(layout), snake_rppd(layout)
    for x in (0, 1000, 5000):
        top.insert(db.CellInstArray(straight.cell_index(), db.Trans(x, 0)))
    top.insert(db.CellInstArray(snake.cell_index(), db.Trans(10000, 0)))

    # a PMOS gate and a poly line with nSD: neither gets EXTBlock
    paint(layout, top, gds_extblock.ACTIV, (20000, 0, 21000, 1000))
    paint(layout, top, gds_extblock.GATPOLY, (20400, -200, 20600, 1200))
    paint(layout, top, gds_extblock.PSD, (19800, -200, 21200, 1200))
    paint(layout, top, gds_extblock.GATPOLY, (25000, 0, 25500, 5000))
    paint(layout, top, gds_extblock.SALBLOCK, (24800, 500, 25700, 4500))
    paint(layout, top, gds_extblock.PSD, (24820, -180, 25680, 5180))
    paint(layout, top, gds_extblock.NSD, (24820, -180, 25680, 5180))
    layout.write(str(path))


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return layout, top, gds_extblock.region(layout, top, gds_extblock.EXTBLOCK)


def run(path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "gds_extblock.py"), str(path)],
                          capture_output=True, text=True, check=True)
    return done.stdout


def test_every_rppd_is_covered(tmp_path):
    path = tmp_path / "tst.gds"
    build(path)
    run(path)
    layout, top, extblock = read(path)

    boxes = sorted(polygon.bbox() for polygon in extblock.each())
    assert boxes == [db.Box(-180, -180, 1680, 21040), db.Box(4820, -180, 5680, 21040),
                     db.Box(9820, -180, 11660, 21110)]
    assert all(layout.cell(index).shapes(layout.layer(*gds_extblock.EXTBLOCK)).is_empty()
               for index in top.each_child_cell())


def test_kit_rules_on_extblock_hold(tmp_path):
    path = tmp_path / "tst.gds"
    build(path)
    run(path)
    layout, top, extblock = read(path)
    poly = (gds_extblock.region(layout, top, gds_extblock.GATPOLY)
            + gds_extblock.region(layout, top, gds_extblock.POLYRES)).merged()
    resistors = poly.interacting(extblock)

    assert resistors.count() == 4
    assert (resistors - extblock).is_empty()
    assert resistors.enclosed_check(extblock, 180).is_empty()  # Rppd.d
    assert extblock.width_check(310).is_empty()  # EXTB.a
    assert extblock.space_check(310).is_empty()  # EXTB.b


def test_a_second_run_adds_nothing(tmp_path):
    path = tmp_path / "tst.gds"
    build(path)
    run(path)
    before = path.read_bytes()
    assert "0.000 um^2" in run(path)
    assert path.read_bytes() == before


def test_a_layout_without_resistors_is_left_alone(tmp_path):
    path = tmp_path / "plain.gds"
    layout = db.Layout()
    top = layout.create_cell("plain")
    paint(layout, top, gds_extblock.GATPOLY, (0, 0, 500, 5000))
    layout.write(str(path))
    before = path.read_bytes()
    run(path)
    assert path.read_bytes() == before
