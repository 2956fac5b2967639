"""Sequencer testbench input tests"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import bitstreams  # noqa: E402

RUN = os.path.join(HERE, "sequencer", "run.sh")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("sequencer")
    bitstreams.main([str(path)])
    return path


def failures(folder, tmp_path):
    environment = dict(os.environ, SEQUENCER_BITSTREAMS=str(folder), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run(["bash", RUN, "sequencer_tb"], capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0, result.stderr
    last = result.stdout.strip().splitlines()[-1]
    name, value = last.split(" = ")
    assert name == "failures"
    return int(value)


def copy(folder, target, change=None):
    target.mkdir()
    for name in os.listdir(folder):
        text = (folder / name).read_text()
        if change:
            text = change(name, text)
        if text is not None:
            (target / name).write_text(text)
    return target


def test_intact_bitstreams_pass(folder, tmp_path):
    assert failures(folder, tmp_path) == 0


def test_missing_file_fails(folder, tmp_path):
    target = copy(folder, tmp_path / "missing",
                  lambda name, text: None if name == "dead_cmr.txt" else text)
    assert failures(target, tmp_path) > 0


def test_short_file_fails(folder, tmp_path):
    def shorten(name, text):
        return "\n".join(text.splitlines()[:200]) + "\n" if name == "good.txt" else text
    assert failures(copy(folder, tmp_path / "short", shorten), tmp_path) > 0


def test_garbled_line_fails(folder, tmp_path):
    def garble(name, text):
        lines = text.splitlines()
        if name == "itest_open.txt":
            lines[300] = "1 0 x 0 0 0 0 0"
        return "\n".join(lines) + "\n"
    assert failures(copy(folder, tmp_path / "garbled", garble), tmp_path) > 0


def test_wrong_verdict_fails(folder, tmp_path):
    def flip(name, text):
        return text.replace(" 1 1\n", " 1 0\n") if name == "good.txt" else text
    assert failures(copy(folder, tmp_path / "flipped", flip), tmp_path) > 0
