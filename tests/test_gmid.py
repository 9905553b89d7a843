import math

import pytest

from sizing import gmid

# gm/ID falls from 20 to 5 over three points at each |VDS|
ROWS = [
    # l_um, vgs, vds, id_per_w, gm_id, gm_gds, ft_hz, cgg_per_w, vth, vdsat
    [0.5, 0.4, 0.9, 1e-7, 20.0, 80.0, 1e8, 1e-15, 0.45, 0.05],
    [0.5, 0.6, 0.9, 1e-6, 10.0, 60.0, 1e9, 1.2e-15, 0.45, 0.10],
    [0.5, 0.8, 0.9, 1e-5, 5.0, 40.0, 5e9, 1.4e-15, 0.45, 0.20],
    [0.5, 0.4, 0.3, 2e-7, 20.0, 30.0, 1e8, 1e-15, 0.47, 0.05],
    [0.5, 0.6, 0.3, 2e-6, 10.0, 20.0, 1e9, 1.2e-15, 0.47, 0.10],
    [0.5, 0.8, 0.3, 2e-5, 5.0, 10.0, 5e9, 1.4e-15, 0.47, 0.20],
]


@pytest.fixture
def table_dir(tmp_path):
    gmid.write_csv(gmid.gmid_path("nfet_01v8", "tt", tmp_path), gmid.GMID_COLUMNS, ROWS)
    return tmp_path


# LOOKUP
def test_interpolates_between_two_points(table_dir):
    value = gmid.lookup("nfet_01v8", "tt", 0.5, 15.0, "id_per_w", directory=table_dir)
    assert value == pytest.approx(5.5e-7)
    vgs = gmid.lookup("sky130_fd_pr__nfet_01v8", "tt", 0.5, 7.5, "vgs", directory=table_dir)
    assert vgs == pytest.approx(0.7)


def test_selects_the_drain_voltage(table_dir):
    value = gmid.lookup("nfet_01v8", "tt", 0.5, 10.0, "gm_gds", vds=0.3, directory=table_dir)
    assert value == pytest.approx(20.0)
    with pytest.raises(ValueError, match="no sweep"):
        gmid.load("nfet_01v8", "tt", vds=0.6, directory=table_dir)


@pytest.mark.parametrize("gm_id", [4.9, 20.5])
def test_gm_id_outside_the_table_raises(table_dir, gm_id):
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup("nfet_01v8", "tt", 0.5, gm_id, "vgs", directory=table_dir)


def test_length_not_swept_raises(table_dir):
    with pytest.raises(ValueError, match="not swept at L = 0.3"):
        gmid.lookup("nfet_01v8", "tt", 0.3, 10.0, "vgs", directory=table_dir)


# PARSER
def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="gmid.py build"):
        gmid.lookup("pfet_01v8", "ss_cold", 0.5, 10.0, "vgs", directory=tmp_path)


def test_garbled_table_raises(table_dir):
    path = gmid.gmid_path("nfet_01v8", "tt", table_dir)
    text = path.read_text().splitlines()
    text[2] = text[2].replace("0.6", "zero point six", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="line 3"):
        gmid.load("nfet_01v8", "tt", directory=table_dir)


def test_short_row_raises(table_dir):
    path = gmid.gmid_path("nfet_01v8", "tt", table_dir)
    path.write_text(path.read_text() + "0.5,1.0,0.9\n")
    with pytest.raises(ValueError, match="fields"):
        gmid.load("nfet_01v8", "tt", directory=table_dir)


# TRIODE AND REPLICA
def test_triode_and_replica(tmp_path):
    rows = [[1.0, 0.0, 0.45, 0.45, 1e-6, 0.5e-6, 0.2e-6],
            [1.0, 0.2, 0.65, 0.45, 5e-6, 4e-6, 3e-6]]
    gmid.write_csv(gmid.triode_path("tt", tmp_path), gmid.TRIODE_COLUMNS, rows)
    assert gmid.triode_gds("tt", 1.0, 0.1, directory=tmp_path) == pytest.approx(3e-6)
    assert gmid.triode_gds("tt", 1.0, 0.1, vds=0.05, directory=tmp_path) == pytest.approx(2.25e-6)
    with pytest.raises(ValueError, match="outside"):
        gmid.triode_gds("tt", 1.0, 0.3, directory=tmp_path)

    gmid.write_csv(gmid.replica_path("tt", tmp_path), gmid.REPLICA_COLUMNS,
                   [[0.1, 0.40], [1.0, 0.60]])
    middle = math.sqrt(0.1 * 1.0)
    assert gmid.replica_vsg("tt", middle, directory=tmp_path) == pytest.approx(0.50)
    with pytest.raises(ValueError, match="outside"):
        gmid.replica_vsg("tt", 3.0, directory=tmp_path)
