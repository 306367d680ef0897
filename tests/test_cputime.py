import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from gabrine.cputime import RecordError, main, place, read_record, read_stat, report

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def test_places_of_benches_faults_and_the_rest():
    out = "/work/build/signoff"
    assert place(f"{out}/gabrine/spec/adc_ramp/tt_sample_1", out) == \
        ("gabrine", "spec", "adc_ramp", "gabrine/spec/adc_ramp/tt_sample_1")
    assert place(f"{out}/gabrine/faults/ladder_unit_width/run/spec/model_linearity/tt", out) == \
        ("gabrine", "faults", "ladder_unit_width", "")
    assert place(f"{out}/gabrine_slice/drc", out) == ("gabrine_slice", "drc", "", "")


@pytest.mark.parametrize("path", ["/work", "/work/build/signoff", "/work/build/signoff/gabrine",
                                  "/work/build/signoffs/gabrine/spec/adc_ramp/tt", "/elsewhere/gabrine/spec/a/b"])
def test_places_outside_a_run(path):
    assert place(path, "/work/build/signoff") is None


def test_stat_of_a_command_with_spaces_and_brackets():
    fields = ["S", "1", "2", "3", "0", "-1", "0", "10", "0", "0", "0", "250", "37", "9", "9", "20", "0", "1", "0",
              "123456", "1000", "50"]
    assert read_stat("4242 (ngspice (run) 1) " + " ".join(fields)) == (123456, 287)


def test_record_adds_processes_and_counts_run_folders():
    totals, runs = read_record((CASES / "cputime.tsv").read_text())
    assert totals[("gabrine", "spec", "adc_ramp")] == pytest.approx(44.0)
    assert runs[("gabrine", "spec", "adc_ramp")] == 2
    assert totals[("gabrine", "spec", "cmp_delay")] == pytest.approx(7.0)
    assert totals[("gabrine", "faults", "ladder_unit_width")] == pytest.approx(4.0)
    assert ("gabrine", "faults", "ladder_unit_width") not in runs


def test_report_sums_each_configuration():
    totals, runs = read_record((CASES / "cputime.tsv").read_text())
    text = report(totals, runs, ["gabrine", "gabrine_slice"],
                  {"gabrine": ["adc_ramp", "cmp_delay"], "gabrine_slice": ["cmp_delay"]})
    assert "gabrine: benches 51, with the faults and the rest 55" in text
    assert "gabrine_slice: benches 9, with the faults and the rest 9" in text
    assert "all configurations: 64" in text
    line = next(line for line in text.splitlines() if "adc_ramp" in line)
    assert line.split()[-3:] == ["2", "runs", "44"]


def test_report_fails_on_a_bench_without_time():
    totals, runs = read_record((CASES / "cputime.tsv").read_text())
    with pytest.raises(RecordError, match="adc_wakeup"):
        report(totals, runs, ["gabrine"], {"gabrine": ["adc_ramp", "adc_wakeup"]})


@pytest.mark.parametrize("change", [("\t12.50\t", "\tabc\t"), ("\tgabrine\tcells\t\t\n", "\tgabrine\tcells\n")])
def test_garbled_record_fails(change):
    text = (CASES / "cputime.tsv").read_text().replace(*change)
    with pytest.raises(RecordError):
        read_record(text)


def test_missing_record_or_folder_fails(tmp_path, capsys):
    assert main(["report", str(tmp_path / "none.tsv"), str(tmp_path), "gabrine"]) == 1
    record = tmp_path / "record.tsv"
    record.write_text((CASES / "cputime.tsv").read_text())
    assert main(["report", str(record), str(tmp_path), "gabrine"]) == 1
    assert "no spec folder" in capsys.readouterr().err


def test_watch_measures_a_busy_process(tmp_path):
    out = tmp_path / "signoff"
    run = out / "gabrine" / "spec" / "busy" / "tt"
    run.mkdir(parents=True)
    record = tmp_path / "record.tsv"
    meter = subprocess.Popen([sys.executable, "-m", "gabrine.cputime", "watch", str(out), str(record)], cwd=ROOT)
    time.sleep(1.0)
    busy = "import time\nend = time.process_time() + 2.0\nwhile time.process_time() < end: pass\n"
    subprocess.run([sys.executable, "-c", busy], cwd=run, check=True)
    subprocess.run([sys.executable, "-c", "pass"], cwd=tmp_path, check=True)
    meter.send_signal(signal.SIGTERM)
    assert meter.wait(timeout=10) == 0
    totals, runs = read_record(record.read_text())
    assert 1.4 < totals[("gabrine", "spec", "busy")] <= 2.2
    assert runs[("gabrine", "spec", "busy")] == 1
    assert list(totals) == [("gabrine", "spec", "busy")]
