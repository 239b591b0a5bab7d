import pytest

from measure import cputime
from measure.wrdata import DataError

STAT = "4242 (ngspice) S 4200 4242 4100 0 -1 4194304 31940 0 6 0 {user} {system} 0 0 20 0 1 0 93190 142843904 33234"


def write_run(folder, user=None, system=0, deck="run.sp"):
    folder.mkdir(parents=True)
    (folder / deck).write_text("deck\n")
    if user is not None:
        (folder / "cpu.txt").write_text(STAT.format(user=user, system=system) + "\n")


def test_stat_line_gives_user_and_system_time(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text(STAT.format(user=44052, system=156))
    assert cputime.cpu_seconds(path, ticks=100) == pytest.approx(442.08)
    path.write_text(STAT.format(user=156, system=44052).replace("(ngspice)", "(ngspice x)"))
    assert cputime.cpu_seconds(path, ticks=100) == pytest.approx(442.08)


@pytest.mark.parametrize("text", ["", "4242 (python3) S 1 2 3 4 5 6 7 8 9 10 11 12 13 14",
                                  "4242 (ngspice) S 1 2 3", "4242 (ngspice) S 4200 4242 4100 0 -1 4 3 0 6 0 x 156"])
def test_garbled_or_foreign_stat_fails(tmp_path, text):
    path = tmp_path / "cpu.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        cputime.cpu_seconds(path, ticks=100)


def test_record_sums_benches_and_names_runs_without_a_record(tmp_path):
    signoff = tmp_path / "signoff"
    write_run(signoff / "eritia/spec/receiver/tt/receiver", user=40000, deck="deck.sp")
    write_run(signoff / "eritia/spec/receiver/ss_cold/receiver", user=50000, deck="deck.sp")
    write_run(signoff / "eritia/spec/tia_loop/tt", user=600, system=100)
    write_run(signoff / "eritia/faults/tail_tenth/run/spec/model/tt/steps", deck="deck.sp")
    write_run(signoff / "ota/faults/gff_uncrossed/run/spec/tia_loop/tt", user=500)
    (tmp_path / "eritia.time").write_text("600.0 5000.0 100.0\n")
    for name in ("eritia", "ota"):
        (signoff / name / "report.json").write_text("{}")
    write_run(signoff / "ota.extract.ota/cells", user=100)
    lines, text = cputime.record(tmp_path, "abc1234")
    assert "cpu eritia/spec/receiver/tt/receiver: 400.0 s" in lines
    assert "| eritia | 3 | 15.1 | 10.0 | 85.0 |" in text
    assert "| ota | 1 | 0.1 | not recorded | not recorded |" in text
    assert "| all | 4 | 15.2 | not recorded | not recorded |" in text
    assert text.index("| eritia | receiver | 2 | 15.0 |") < text.index("| eritia | tia_loop | 1 | 0.1 |")
    assert "| ota | fault gff_uncrossed: tia_loop | 1 | 0.1 |" in text
    assert "1 ngspice runs left no cpu record" in text and "eritia/faults/tail_tenth/run/spec/model/tt/steps" in text


def test_no_run_folder_fails(tmp_path):
    with pytest.raises(DataError, match="no configuration"):
        cputime.record(tmp_path)
    assert cputime.main([str(tmp_path)]) == 1
