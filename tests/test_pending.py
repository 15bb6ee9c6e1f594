"""The pending list's reader, and the project's checks that let a listed miss stand."""
import pytest

from sprygm import pending, probe
from sprygm.layout import checks

LIST = """\
# a comment
qsmult:spec:fit            met on the schematic
miss:readout_bandwidth_io0 the response at Io = 0 leaves the band under 100 kHz
miss:*                     a test case that fails, listed by name with its reason
"""


@pytest.fixture
def listing(tmp_path):
    path = tmp_path / "pending"
    path.write_text(LIST)
    return path


def test_the_project_list_reads(listing):
    assert "qsmult:spec:fit" in pending.rows()
    assert pending.listed("readout_bandwidth_io0", listing).startswith("the response")
    assert pending.listed("layout_box_sum", listing) is None


def test_the_catch_all_row_lists_no_miss(listing):
    assert pending.listed("anything", listing) is None
    with pytest.raises(pending.PendingError, match="no miss name"):
        pending.listed("*", listing)


def test_a_missing_garbled_or_doubled_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no pending list"):
        pending.rows(tmp_path / "none")
    bad = tmp_path / "pending"
    bad.write_text("miss:readout_bandwidth_io0\n")
    with pytest.raises(pending.PendingError, match="key and its reason"):
        pending.rows(bad)
    bad.write_text("miss:bad$key reason\n")
    with pytest.raises(pending.PendingError, match="key and its reason"):
        pending.rows(bad)
    bad.write_text("miss:x one\nmiss:x two\n")
    with pytest.raises(pending.PendingError, match="twice"):
        pending.rows(bad)


def bandwidth(khz, io=0.0, corner="tt"):
    return {(corner, io): {"bw_khz": khz}}


def test_probe_lets_only_the_listed_io_point_stand(listing):
    results = {**bandwidth(50.0), **bandwidth(99.0, io=1.25), ("tt", "mirror_high"): 2.5}
    names = [name for name, _ in probe.unlisted(probe.named_misses(results), listing)]
    assert names == ["readout_bandwidth_io1_25", "readout_mirror_peak"]
    assert probe.unlisted(probe.named_misses(bandwidth(100.0)), listing) == []


def test_probe_misses_all_stand_unlisted_without_a_list(tmp_path):
    misses = probe.named_misses(bandwidth(50.0))
    out = probe.unlisted(misses, tmp_path / "none")
    assert len(out) == 1 and "pending list" in out[0][1]


def test_box_sum_miss_stands_only_when_listed(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text(f"miss:{checks.BOX_SUM_MISS} boxes over the bar\n")
    assert checks.report_listed("box_sum", ["over"], "", checks.BOX_SUM_MISS, path) == 0
    assert capsys.readouterr().out.startswith("MISS box_sum")
    path.write_text("miss:other reason\n")
    assert checks.report_listed("box_sum", ["over"], "", checks.BOX_SUM_MISS, path) == 1
    assert checks.report_listed("box_sum", ["over"], "", checks.BOX_SUM_MISS, tmp_path / "none") == 1
    assert checks.report_listed("box_sum", [], "fine", checks.BOX_SUM_MISS, tmp_path / "none") == 0


def test_a_listed_io_zero_miss_stands_only_above_its_floor(listing):
    floor = probe.IO_ZERO_FLOOR_KHZ
    assert probe.unlisted(probe.named_misses(bandwidth(floor)), listing) == []
    names = [name for name, _ in probe.unlisted(probe.named_misses(bandwidth(floor - 0.01)), listing)]
    assert names == ["readout_bandwidth_io0_floor"]
    assert probe.judge(bandwidth(floor - 0.01)) and probe.judge(bandwidth(floor))
