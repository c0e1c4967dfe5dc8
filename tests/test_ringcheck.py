import klayout.db as db
import pytest

from gelhold import ringcheck


def write_gds(path, nbulay=(), nwell=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, boxes in ((ringcheck.NBULAY, nbulay), (ringcheck.NWELL, nwell)):
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# nBuLay 20 um square, ring 1.5 um wide over its edge
BURIED = [(0, 0, 20, 20)]
RING = [(-0.5, -0.5, 20.5, 1.0), (-0.5, 19.0, 20.5, 20.5), (-0.5, -0.5, 1.0, 20.5), (19.0, -0.5, 20.5, 20.5)]
RING_WITH_GAP = [(-0.5, -0.5, 9.0, 1.0), (11.0, -0.5, 20.5, 1.0)] + RING[1:]


def test_closed_ring_passes(tmp_path, capsys):
    path = write_gds(tmp_path / "closed.gds", BURIED, RING)
    assert ringcheck.main([str(path)]) == 0
    assert "passed: 1 isolated wells" in capsys.readouterr().out


def test_gap_fails_and_names_the_place(tmp_path, capsys):
    path = write_gds(tmp_path / "gap.gds", BURIED, RING_WITH_GAP)
    assert ringcheck.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "NWell ring open at (10.000, 0.000) um in TOP" in out


def test_two_wells_one_open(tmp_path):
    shifted = [(x0 + 40, y0, x1 + 40, y1) for x0, y0, x1, y1 in BURIED + RING]
    path = write_gds(tmp_path / "two.gds", BURIED + [shifted[0]], RING_WITH_GAP + shifted[1:])
    wells, gaps = ringcheck.ring_gaps(path)
    assert wells == 2
    assert len(gaps) == 1


def test_missing_gds_fails(tmp_path, capsys):
    assert ringcheck.main([str(tmp_path / "absent.gds")]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_unreadable_gds_fails(tmp_path, capsys):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a stream file")
    assert ringcheck.main([str(path)]) == 1
    assert "ring check failed" in capsys.readouterr().out


def test_no_nbulay_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "none.gds", (), RING)
    assert ringcheck.main([str(path)]) == 1
    assert "nothing to check" in capsys.readouterr().out


def test_nbulay_without_isolated_well_fails(tmp_path):
    path = write_gds(tmp_path / "covered.gds", BURIED, [(-1, -1, 21, 21)])
    with pytest.raises(ringcheck.RingCheckError, match="no isolated p-well"):
        ringcheck.ring_gaps(path)


def test_usage(capsys):
    assert ringcheck.main([]) == 2
