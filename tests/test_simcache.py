"""Tests of the store of finished ngspice runs (scripts/simcache.py): the key follows the included files'
text and not their paths or comments, a stored run comes back with its outputs without running the
simulator, and a failed run, an unreadable include or a damaged entry are simulated again."""

import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import simcache  # noqa: E402

# a stand-in for ngspice: counts its runs, writes out.dat from the deck's value line, prints a log
FAKE = """#!/bin/sh
echo run >> "$FAKE_COUNT"
grep '^value' "$2" > out.dat
echo "fake log"
exit ${FAKE_RC:-0}
"""


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


@pytest.fixture
def fake(tmp_path, monkeypatch):
    simulator = write(str(tmp_path / "bin" / "fakespice"), FAKE)
    os.chmod(simulator, 0o755)
    monkeypatch.setenv("FAKE_COUNT", str(tmp_path / "count"))
    return simulator


def runs(tmp_path):
    path = tmp_path / "count"
    return len(path.read_text().split()) if path.exists() else 0


def deck(folder, value, title="* a", comment="* note", include="inc.sp", body="r1 a 0 1k\n"):
    """A deck in `folder` that includes `include` (relative to the deck) and carries `value`."""
    write(os.path.join(folder, include), f"{comment}\n{body}")
    return write(os.path.join(folder, "run.sp"), f"{title}\n.include {include}\nvalue {value}\n.end\n")


def test_key_follows_text_not_paths_or_comments(tmp_path, fake):
    first = deck(str(tmp_path / "one"), 1, title="* one", comment="* first")
    second = deck(str(tmp_path / "two" / "deeper"), 1, title="* two", comment="* second")
    assert simcache.deck_key(first, str(tmp_path), fake) == simcache.deck_key(second, str(tmp_path), fake)
    # a changed value in the deck, and a changed line in the included file, each change the key
    third = deck(str(tmp_path / "three"), 2)
    fourth = deck(str(tmp_path / "four"), 1, body="r1 a 0 2k\n")
    keys = {simcache.deck_key(path, str(tmp_path), fake) for path in (first, third, fourth)}
    assert len(keys) == 3


def test_lib_section_is_followed_and_named(tmp_path, fake):
    folder = str(tmp_path / "lib")
    write(os.path.join(folder, "models.lib"), ".lib typ\n.param p=1\n.endl typ\n.lib slow\n.param p=2\n.endl slow\n")
    typ = write(os.path.join(folder, "typ.sp"), "* t\n.lib models.lib typ\n.end\n")
    slow = write(os.path.join(folder, "slow.sp"), "* t\n.lib models.lib slow\n.end\n")
    a, b = simcache.deck_key(typ, folder, fake), simcache.deck_key(slow, folder, fake)
    assert a is not None and b is not None and a != b
    # the library's text is part of the key
    write(os.path.join(folder, "models.lib"), ".lib typ\n.param p=3\n.endl typ\n.lib slow\n.param p=2\n.endl slow\n")
    assert simcache.deck_key(typ, folder, fake) != a


def test_missing_include_has_no_key(tmp_path, fake):
    path = write(str(tmp_path / "run.sp"), "* t\n.include nowhere.sp\n.end\n")
    assert simcache.deck_key(path, str(tmp_path), fake) is None
    assert simcache.deck_key(path, str(tmp_path), str(tmp_path / "no-such-simulator")) is None


def test_second_run_is_taken_from_the_store(tmp_path, fake):
    store = str(tmp_path / "store")
    one, two = str(tmp_path / "one"), str(tmp_path / "two")
    code, log, hit = simcache.run(deck(one, 7), one, 60, fake, store)
    assert (code, hit, runs(tmp_path)) == (0, False, 1) and "fake log" in log
    code, log, hit = simcache.run(deck(two, 7, title="* other"), two, 60, fake, store)
    assert (code, hit, runs(tmp_path)) == (0, True, 1) and "fake log" in log
    assert open(os.path.join(two, "out.dat")).read() == "value 7\n"
    # another value is another run, with its own output
    three = str(tmp_path / "three")
    code, _, hit = simcache.run(deck(three, 8), three, 60, fake, store)
    assert (code, hit, runs(tmp_path)) == (0, False, 2)
    assert open(os.path.join(three, "out.dat")).read() == "value 8\n"


def test_failed_run_is_not_stored(tmp_path, fake, monkeypatch):
    store = str(tmp_path / "store")
    monkeypatch.setenv("FAKE_RC", "1")
    folder = str(tmp_path / "one")
    path = deck(folder, 1)
    assert simcache.run(path, folder, 60, fake, store)[:2] == (1, "fake log\n")
    assert simcache.run(path, folder, 60, fake, store)[0] == 1
    assert runs(tmp_path) == 2


def test_unreadable_include_runs_without_the_store(tmp_path, fake):
    store = str(tmp_path / "store")
    folder = str(tmp_path / "one")
    path = write(os.path.join(folder, "run.sp"), "* t\n.include nowhere.sp\nvalue 3\n.end\n")
    for _ in range(2):
        assert simcache.run(path, folder, 60, fake, store)[2] is False
    assert runs(tmp_path) == 2
    assert not os.path.exists(store) or not os.listdir(store)


def test_damaged_entry_is_simulated_again(tmp_path, fake):
    store = str(tmp_path / "store")
    one, two = str(tmp_path / "one"), str(tmp_path / "two")
    path = deck(one, 5)
    simcache.run(path, one, 60, fake, store)
    key = simcache.deck_key(path, one, fake)
    with open(os.path.join(store, key, "manifest.json"), "w") as handle:
        handle.write("{not json")
    code, _, hit = simcache.run(deck(two, 5), two, 60, fake, store)
    assert (code, hit, runs(tmp_path)) == (0, False, 2)
    with open(os.path.join(store, key, "manifest.json")) as handle:
        assert json.load(handle) == {"outputs": ["out.dat"]}
