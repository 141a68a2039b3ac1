import re
from pathlib import Path

import pytest

from measure import gate_edges
from measure.record import read_record
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def test_core_table_follows_its_record():
    expected = gate_edges.render(gate_edges.table(read_record(gate_edges.RECORD)))
    assert gate_edges.TABLE.read_text() == expected, "benches/gate_edges.sp is stale; run make gate-edges"


def test_table_holds_the_recorded_edges():
    rows = gate_edges.table(read_record(gate_edges.RECORD))
    assert list(rows) == list(gate_edges.CORNERS)
    for corner, (rise, fall, resistance) in rows.items():
        assert 20 < rise < 150 and 20 < fall < 150
        assert resistance == pytest.approx(0.79 * rise)


def test_drive_resistance_scales_with_the_edge():
    assert gate_edges.drive_resistance(48.2) == pytest.approx(38.08, abs=0.01)
    assert gate_edges.drive_resistance(96.4) == pytest.approx(76.16, abs=0.01)
    with pytest.raises(MeasurementError):
        gate_edges.drive_resistance(0.0)


def test_every_class_of_the_core_bench_is_in_the_table():
    deck = (ROOT / "benches" / "core.sp").read_text()
    assert ".include benches/gate_edges.sp" in deck
    used = set(re.findall(r"\bedges_[a-z_]+_(?:rise|fall|drive)\b", deck))
    defined = set(re.findall(r"^\.csparam (edges_[a-z_]+_(?:rise|fall|drive))=", gate_edges.TABLE.read_text(), re.M))
    assert len(used) == 3 * len(gate_edges.CORNERS)
    assert used == defined


def test_table_needs_every_corner():
    with pytest.raises(MeasurementError, match="fast_cold"):
        gate_edges.table(read_record(CASES / "gate_edges_short_record.txt"))


def test_table_needs_one_run_a_corner(tmp_path):
    text = gate_edges.RECORD.read_text()
    typical = next(line for line in text.splitlines() if line.startswith("lo typical "))
    path = tmp_path / "record.txt"
    path.write_text(text + typical.replace("edge_rise_ps=", "edge_rise_ps=1") + "\n")
    with pytest.raises(MeasurementError, match="typical"):
        gate_edges.table(read_record(path))


def test_table_needs_the_edge_figures(tmp_path):
    text = gate_edges.RECORD.read_text()
    path = tmp_path / "record.txt"
    path.write_text(re.sub(r"edge_fall_ps=[0-9.]+, ", "", text, count=1))
    with pytest.raises(MeasurementError, match="edge_fall_ps"):
        gate_edges.table(read_record(path))


def test_generator_writes_nothing_from_a_bad_record(tmp_path):
    table = tmp_path / "gate_edges.sp"
    assert gate_edges.main([str(CASES / "gate_edges_short_record.txt"), str(table)]) == 1
    assert not table.exists()
