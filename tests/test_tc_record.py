import json
import math
import re
import time

import pytest

from records import tc_record as record




def log_text(code=12, raw=510.0, trimmed=499.8, tc=30.0, group=None, second=False):
    lines = []
    if group:
        lines += [f"tc_trimmed: mismatch on for group {group} alone", "mismatch_on = 72", "mismatch_off = 1502"]
    lines += [f"code = {code}", f"vout_raw_mv = {raw:.3f}", f"vout_trim_mv = {trimmed:.3f}",
              f"tc_ppm = {tc:.3f}", "vref_min_mv = 499.100", "vref_max_mv = 500.900"]
    if second:
        lines += ["slope_code = 6", f"vout_hot_mv = {raw + 0.6:.3f}", f"total_error_pct = {-tc / 100:.4f}"]
    return "\n".join(lines) + "\n"


def make_nominal(folder):
    bench = folder / "spec" / "tc_trimmed" / "tt"
    bench.mkdir(parents=True)
    (bench / "command.log").write_text(log_text(code=16, raw=500.16, trimmed=500.16, tc=2.4))


def make_run(folder, tcs, group=None, failed=(), second=False):
    bench = folder / "spec" / ("tc_two_temperature" if second else "tc_trimmed")
    bench.mkdir(parents=True)
    for k, tc in enumerate(tcs, 1):
        sample = bench / f"tt_sample_{k}"
        sample.mkdir()
        if k in failed:
            (sample / "command.log").write_text("tc_trimmed: the start-up at -40 C failed\n")
        else:
            (sample / "command.log").write_text(log_text(tc=tc, group=group, second=second))


def make_second(folder, tcs, failed=()):
    make_run(folder / "two_temperature", tcs, failed=failed, second=True)


def make_stamp(path, commit="abc1234", clean=True):
    path.write_text(json.dumps({"commit": commit, "clean": clean, "start": time.time() - 600, "jobs": 3}))


def flat(text):
    return " ".join(text.split())


def test_mean_and_sample_sigma_known_answer():
    values = [2, 4, 4, 4, 5, 5, 7, 9]
    assert record.mean(values) == 5
    # the population sigma of these is 2; the sample sigma divides by n - 1
    assert record.sigma(values) == pytest.approx(math.sqrt(32 / 7))


def test_worst_is_farthest_from_the_centre_with_its_sign():
    assert record.farthest([495.0, 503.0, 508.0], 500.0) == 508.0
    assert record.farthest([490.0, 505.0], 500.0) == 490.0
    assert record.summary([10.0, 40.0, 25.0])[2] == 40.0


def test_count_above_is_strict():
    assert record.count_above([24.9, 25.0, 25.1, 61.0], 25.0) == 2


def test_statistics_refuse_too_few_values():
    with pytest.raises(record.RecordError):
        record.sigma([1.0])
    with pytest.raises(record.RecordError):
        record.mean([])


def test_additivity_known_answer():
    groups = [{"sigma": 3.0}, {"sigma": 4.0}]
    root_sum, ratio, adds = record.additivity({"sigma": 5.0}, groups)
    assert root_sum == pytest.approx(5.0)
    assert ratio == pytest.approx(1.0)
    assert adds
    assert not record.additivity({"sigma": 10.0}, groups)[2]


def test_figures_of_a_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(log_text(code=9, tc=-0.5) + "tc_trimmed: a note\n")
    figures = record.read_figures(path)
    assert figures["code"] == 9
    assert figures["tc_ppm"] == -0.5
    assert figures["vout_raw_mv"] == 510.0


def test_figure_printed_twice_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(log_text() + "tc_ppm = 3\n")
    with pytest.raises(record.RecordError, match="twice"):
        record.read_figures(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.read_figures(tmp_path / "absent.log")
    figures, reason = record.read_sample(tmp_path)
    assert figures is None and "command.log" in reason


def test_failed_sample_gives_its_reason(tmp_path):
    (tmp_path / "command.log").write_text("code = 12\ntc_trimmed: the start-up at -40 C failed\n")
    figures, reason = record.read_sample(tmp_path)
    assert figures is None
    assert "start-up at -40 C" in reason


def test_nan_figure_is_a_failure(tmp_path):
    (tmp_path / "command.log").write_text(log_text().replace("tc_ppm = 30.000", "tc_ppm = nan"))
    figures, reason = record.read_sample(tmp_path)
    assert figures is None and "tc_ppm" in reason


def test_run_with_a_missing_sample_fails(tmp_path):
    make_run(tmp_path, [10.0, 20.0, 30.0])
    with pytest.raises(record.RecordError, match="samples 1 to 4"):
        record.read_run(tmp_path, 4)
    with pytest.raises(record.RecordError):
        record.read_run(tmp_path / "absent", 3)


def test_mismatch_record_known_answer(tmp_path):
    make_run(tmp_path / "mismatch", [10.0, 20.0, 30.0, 70.0])
    make_second(tmp_path, [3.0, 5.0, 30.0, 8.0])
    make_nominal(tmp_path / "nominal")
    make_stamp(tmp_path / "mismatch.stamp")
    text, commit, failed = record.mismatch_record(tmp_path, 4)
    assert commit == "abc1234" and not failed
    assert "commit abc1234 with a clean working tree" in flat(text)
    summary_row = next(line for line in text.splitlines() if line.startswith("Box TC"))
    assert summary_row.split()[6:10] == ["32.5", "26.3", "70.0", "ppm/C"]
    first = next(line for line in text.splitlines() if line.startswith("one reading at 27 C "))
    assert re.split(r"\s{2,}", first)[1:] == ["32.5", "26.3", "70.0", "2", "1", "0"]
    second = next(line for line in text.splitlines() if line.startswith("readings at 27 C and 85 C "))
    assert re.split(r"\s{2,}", second)[1:] == ["11.5", "12.5", "30.0", "1", "0", "0"]
    assert "largest error over -40 to 85 C is 0.300% of 500 mV" in flat(text)
    assert "nominal devices the first mode gives 2.40 ppm/C" in flat(text)


def test_mismatch_record_with_a_failed_sample_is_a_failure(tmp_path):
    make_run(tmp_path / "mismatch", [10.0, 20.0, 30.0], failed=(2,))
    make_second(tmp_path, [1.0, 2.0, 3.0])
    make_nominal(tmp_path / "nominal")
    make_stamp(tmp_path / "mismatch.stamp", clean=False)
    text, _, failed = record.mismatch_record(tmp_path, 3)
    assert failed
    assert "sample 2: tc_trimmed: the start-up at -40 C failed" in flat(text)
    assert "uncommitted changes" in flat(text)


def test_mismatch_record_without_its_nominal_run_is_a_failure(tmp_path):
    make_run(tmp_path / "mismatch", [10.0, 20.0, 30.0])
    make_second(tmp_path, [1.0, 2.0, 3.0])
    make_stamp(tmp_path / "mismatch.stamp")
    text, _, failed = record.mismatch_record(tmp_path, 3)
    assert failed
    assert "The nominal run failed" in flat(text)


def test_mismatch_record_with_a_failed_second_mode_sample_is_a_failure(tmp_path):
    make_run(tmp_path / "mismatch", [10.0, 20.0, 30.0])
    make_second(tmp_path, [1.0, 2.0, 3.0], failed=(3,))
    make_nominal(tmp_path / "nominal")
    make_stamp(tmp_path / "mismatch.stamp")
    text, _, failed = record.mismatch_record(tmp_path, 3)
    assert failed
    assert "sample 3: tc_trimmed: the start-up at -40 C failed" in flat(text)


def test_mismatch_record_without_its_second_mode_run_fails(tmp_path):
    make_run(tmp_path / "mismatch", [10.0, 20.0, 30.0])
    make_nominal(tmp_path / "nominal")
    make_stamp(tmp_path / "mismatch.stamp")
    with pytest.raises(record.RecordError, match="tc_two_temperature"):
        record.mismatch_record(tmp_path, 3)


def test_split_record(tmp_path):
    make_run(tmp_path / "mismatch", [10.0, 20.0, 30.0, 70.0])
    make_stamp(tmp_path / "mismatch.stamp")
    make_stamp(tmp_path / "split.stamp")
    for group in record.GROUPS:
        make_run(tmp_path / f"split_{group}", [5.0, 10.0, 15.0, 20.0], group=group)
    text, commit, failed = record.split_record(tmp_path, 4)
    assert commit == "abc1234" and not failed
    all_row = next(line for line in text.splitlines() if line.startswith("All groups"))
    assert all_row.split()[5:9] == ["32.5", "26.3", "70.0", "1"]
    npn_row = [line for line in text.splitlines() if line.startswith("npn13G2 units ")][-1]
    assert re.split(r"\s{2,}", npn_row) == ["npn13G2 units", "72", "12.5", "6.5", "20.0", "0"]


def test_split_of_another_commit_fails(tmp_path):
    make_run(tmp_path / "mismatch", [10.0, 20.0, 30.0])
    make_stamp(tmp_path / "mismatch.stamp", commit="abc1234")
    make_stamp(tmp_path / "split.stamp", commit="def5678")
    with pytest.raises(record.RecordError, match="make tc-mismatch again"):
        record.split_record(tmp_path, 3)


def test_garbled_stamp_fails(tmp_path):
    (tmp_path / "mismatch.stamp").write_text("{not json")
    with pytest.raises(record.RecordError):
        record.read_stamp(tmp_path / "mismatch.stamp")


def test_mismatch_record_names_a_start_up_run_again(tmp_path):
    make_run(tmp_path / "mismatch", [10.0, 20.0, 30.0])
    log = tmp_path / "mismatch" / "spec" / "tc_trimmed" / "tt_sample_3" / "command.log"
    log.write_text(log.read_text() + "tc_trimmed: the start-up at -27.5 C stopped with a timestep too "
                   "small and was run again with a step of at most 0.1 us\n")
    make_second(tmp_path, [1.0, 2.0, 3.0])
    make_nominal(tmp_path / "nominal")
    make_stamp(tmp_path / "mismatch.stamp")
    text, _, failed = record.mismatch_record(tmp_path, 3)
    assert not failed
    assert "sample 3, the start-up at -27.5 C stopped" in flat(text)
    assert "sample 1," not in flat(text)
