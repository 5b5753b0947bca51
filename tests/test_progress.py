"""Tests of the progress watch of make osc"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import kt_sim  # noqa: E402
import progress  # noqa: E402

ENV = {"header": "/h.spice", "netlist": "/n.spice", "dir": "/tmp", "vdd": 1.2}


def test_targets_come_from_the_deck_that_kt_sim_writes(tmp_path):
    print("targets: the stop time and the count of rises of a kt_sim deck; a deck without them gives none")
    deck = tmp_path / "osc_try1.sp"
    deck.write_text(kt_sim.oscillator_deck(ENV, 53, "osc_try1", 400, 5, kt_sim.SETTINGS[0]))
    assert progress.targets(str(deck)) == (400.0, 5)
    (tmp_path / "other.sp").write_text("* no loop\n.tran 1n 1u\n")
    assert progress.targets(str(tmp_path / "other.sp")) is None
    assert progress.targets(str(tmp_path / "absent.sp")) is None


def test_report_prints_each_change_once(tmp_path, capsys):
    print("report: a new time prints once, an unchanged or half-written file prints nothing")
    folder = tmp_path / "spec" / "osc" / "tt"
    folder.mkdir(parents=True)
    (folder / "osc_try1.sp").write_text(kt_sim.oscillator_deck(ENV, 53, "osc_try1", 400, 5, kt_sim.SETTINGS[0]))
    (folder / "osc_try1.progress").write_text("4.5867E-05 2\n")
    seen = {}
    assert progress.report(str(tmp_path), seen) == 1
    assert "spec/osc/tt/osc_try1 at 45.9 us, CLK rise 2 of 5" in capsys.readouterr().out
    assert progress.report(str(tmp_path), seen) == 0
    (folder / "osc_try1.progress").write_text("")
    assert progress.report(str(tmp_path), seen) == 0
    (folder / "osc_try1.progress").write_text("7.6403E-05 3\n")
    assert progress.report(str(tmp_path), seen) == 1
    assert "at 76.4 us, CLK rise 3 of 5" in capsys.readouterr().out


def test_watch_ends_with_its_process(tmp_path):
    print("watch: a finished process ends the watch at once, a missing one too")
    finished = subprocess.Popen(["true"])
    finished.wait()
    assert not progress.running(finished.pid)
    assert progress.running(os.getpid())
    assert progress.main([str(tmp_path), str(finished.pid)]) == 0
