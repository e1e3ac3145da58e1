import klayout.db as db

from allstow.extblock import main


def resistor_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("vbp_res")
    # heads on GatPoly, body on PolyRes only, as Magic writes an rppd
    for box in (db.Box(-1000, 1400, 1000, 1830), db.Box(-1000, -1830, 1000, -1400)):
        cell.shapes(layout.layer(5, 0)).insert(box)
    cell.shapes(layout.layer(128, 0)).insert(db.Box(-1000, -1400, 1000, 1400))
    # a transistor gate away from the resistor gets no marker
    cell.shapes(layout.layer(5, 0)).insert(db.Box(5000, 0, 5130, 3000))
    layout.write(str(path))


def test_marker_covers_body_and_heads(tmp_path):
    path = tmp_path / "res.gds"
    resistor_gds(path)
    assert main([str(path)]) == 0
    layout = db.Layout()
    layout.read(str(path))
    marker = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0)))
    assert marker.count() == 1
    assert marker.bbox() == db.Box(-1180, -2010, 1180, 2010)


def test_no_resistor_no_marker(tmp_path):
    path = tmp_path / "plain.gds"
    layout = db.Layout()
    cell = layout.create_cell("plain")
    cell.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 130, 3000))
    layout.write(str(path))
    assert main([str(path)]) == 0
    layout = db.Layout()
    layout.read(str(path))
    assert db.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0))).is_empty()
