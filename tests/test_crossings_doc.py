"""Tests of benches/crossings_doc.py on run folders written here."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings_doc  # noqa: E402


def run_log(build, group, bench, condition, text, sample=None):
    folder = build / f"out-{group}" / "spec" / bench / condition
    if sample is not None:
        folder = folder.with_name(f"{condition}_sample_{sample}")
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


WAKE_OK = "wake_ok = 1\nt_wake_ns = 45.2\ni_peak_ma = 1.4\n"


def test_condition_labels():
    assert crossings_doc.condition_label("sf_temp_0.0_vdd_0.95") == "sf, 0.95 V, 0.0 C"
    assert crossings_doc.condition_label("ff_rwcs") == "ff_rwcs"
    assert crossings_doc.condition_label("fs_speed_1_temp_85.0") == "fs, 85.0 C, FAST"
    assert crossings_doc.condition_label("sf_speed_0.0_temp_0.0") == "sf, 0.0 C, LOW"
    assert crossings_doc.condition_label("sf_speed_1.0_temp_0.0") == "sf, 0.0 C, FAST"


def test_met_and_missed_rows(tmp_path):
    run_log(tmp_path, "a", "wake", "sf_temp_0.0_vdd_1.08", WAKE_OK)
    run_log(tmp_path, "a", "wake", "fs_temp_0.0_vdd_1.08", "wake_ok = 1\nt_wake_ns = 151.0\ni_peak_ma = 1.4\n")
    run_log(tmp_path, "a", "wake", "ff_temp_0.0", "wake_ok = 0\nt_wake_ns = 40\ni_peak_ma = 1.6\n")
    lines, missing = crossings_doc.table("wake", crossings_doc.collect(tmp_path)["wake"])
    assert missing == 0
    rows = {line.split(" | ")[0].strip("| "): line for line in lines[2:]}
    assert rows["sf, 1.08 V, 0.0 C"].endswith("| met |")
    assert rows["fs, 1.08 V, 0.0 C"].endswith("| missed |")   # t_wake over 150 ns
    assert rows["ff, 0.0 C"].endswith("| missed |")           # wake_ok 0


def test_samples_show_range_and_any_miss(tmp_path):
    for k, ok in enumerate([1, 1, 0]):
        run_log(tmp_path, "m", "read_mc", "sf_speed_1.0_temp_0.0",
                f"read_ok = {ok}\nmargin1_mv = {90 + k}\nmargin0_mv = 400\nswing0_mv = 500\n"
                f"dvref_mv = 65\ntap_ps = 470\n", sample=k)
    lines, missing = crossings_doc.table("read_mc", crossings_doc.collect(tmp_path)["read_mc"])
    assert missing == 0
    assert "(3 samples)" in lines[2]
    assert "90.0 to 92.0" in lines[2]
    assert lines[2].endswith("| missed |")


def test_missing_figure_is_written_and_fails(tmp_path):
    run_log(tmp_path, "a", "wake", "sf_temp_0.0_vdd_1.08", "wake_ok = 1\n")
    out = tmp_path / "crossings.md"
    assert crossings_doc.main(["x", str(tmp_path), str(out)]) == 1
    assert "missing" in out.read_text()


def test_garbled_value_counts_as_missing(tmp_path):
    run_log(tmp_path, "a", "wake", "sf_temp_0.0_vdd_1.08", "wake_ok = 1\nt_wake_ns = nan-ish\ni_peak_ma = 1\n")
    lines, missing = crossings_doc.table("wake", crossings_doc.collect(tmp_path)["wake"])
    assert missing == 1


def test_no_runs_fails(tmp_path):
    assert crossings_doc.main(["x", str(tmp_path), str(tmp_path / "c.md")]) == 1
