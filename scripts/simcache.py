"""A store of finished ngspice runs, keyed by everything the simulator reads, so that two benches that
simulate the same deck run it once.

The trim and drift benches both take the model's parameters from the block benches at 1.2 V, 27 C and
confirm the same code at 200 mV; the model bench at tt runs the same block benches again; the fault
run of the model bench (a patch to the model, not to a circuit) repeats all of them. With this store
each such deck is simulated once per netlist and corner.

The key is a SHA-256 over the deck's text and the text of every file it includes (.include and .lib,
followed through the kit's model files), with comment lines and the deck's title line left out, since
ngspice ignores them; a file's path is not part of the key, only its text. A deck whose includes can
not all be read is run without the store, and ngspice then reports it. Only a run that exits with 0
is stored; the caller reads its log as before. A run's outputs are the files of its folder that the
run wrote or changed; a hit copies them back and returns the stored log.

The store is build/simcache/ under the project: a clean clone starts without it. Two runs of the same
key wait on one lock, so the second reads what the first stored.
"""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STORE = os.path.join(ROOT, "build", "simcache")
INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+("[^"]+"|'[^']+'|\S+)""", re.IGNORECASE)


class Unreadable(Exception):
    """An include that can not be found or read: the deck is run without the store."""


def _resolve(name, here, cwd):
    name = name.strip("\"'")
    name = os.path.expanduser(os.path.expandvars(name))
    if os.path.isabs(name):
        candidates = [name]
    else:
        candidates = [os.path.join(here, name), os.path.join(cwd, name)]
    for candidate in candidates:
        if os.path.isfile(candidate):
            return os.path.realpath(candidate)
    raise Unreadable(name)


def _digest_file(path, cwd, digest, seen, title):
    """Feed one file's meaningful lines, then each file it includes (once each), into `digest`."""
    real = os.path.realpath(path)
    if real in seen:
        return
    seen.add(real)
    try:
        with open(real, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise Unreadable(path) from None
    here = os.path.dirname(real)
    digest.update(b"\0file\0")
    for number, line in enumerate(lines):
        if title and number == 0:
            continue
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = INCLUDE.match(stripped)
        # '.lib NAME' alone opens a section of a library file; '.lib FILE NAME' includes one
        if match and match.group(1).lower() == "lib" and not stripped[match.end():].strip():
            match = None
        if match:
            target = _resolve(match.group(2), here, cwd)
            rest = stripped[match.end():].strip()
            # the include's text stands in for its path; a .lib's section name is kept
            digest.update(f"\0{match.group(1).lower()} {rest}\0".encode())
            _digest_file(target, cwd, digest, seen, title=False)
            continue
        digest.update(stripped.encode() + b"\n")


def deck_key(deck, cwd, simulator="ngspice"):
    """The store's key of a deck run in `cwd`, or None when an include can not be read."""
    digest = hashlib.sha256()
    # the simulator itself: its path, size and time stamp
    found = shutil.which(simulator)
    if found is None:
        return None
    status = os.stat(os.path.realpath(found))
    digest.update(f"{os.path.realpath(found)} {status.st_size} {status.st_mtime_ns}\0".encode())
    try:
        _digest_file(deck, cwd, digest, set(), title=True)
    except Unreadable:
        return None
    return digest.hexdigest()


def _snapshot(folder):
    found = {}
    for name in os.listdir(folder):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            status = os.stat(path)
            found[name] = (status.st_mtime_ns, status.st_size)
    return found


def _simulate(simulator, deck, folder, timeout):
    done = subprocess.run([simulator, "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    return done.returncode, done.stdout + done.stderr


def run(deck, folder, timeout, simulator="ngspice", store=None):
    """Run `simulator -b deck` in `folder`, or take the stored run of the same key: (returncode, log, hit).
    A time-out raises subprocess.TimeoutExpired, as subprocess.run does."""
    store = store or STORE
    key = deck_key(deck, folder, simulator)
    if key is None:
        return (*_simulate(simulator, deck, folder, timeout), False)
    os.makedirs(store, exist_ok=True)
    entry = os.path.join(store, key)
    with open(entry + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        manifest = os.path.join(entry, "manifest.json")
        if os.path.isfile(manifest):
            try:
                with open(manifest) as handle:
                    stored = json.load(handle)
                for name in stored["outputs"]:
                    shutil.copyfile(os.path.join(entry, "out", name), os.path.join(folder, name))
                with open(os.path.join(entry, "log")) as handle:
                    return 0, handle.read(), True
            except (OSError, KeyError, ValueError, TypeError):
                shutil.rmtree(entry, ignore_errors=True)  # a damaged entry is simulated again
        before = _snapshot(folder)
        returncode, log = _simulate(simulator, deck, folder, timeout)
        if returncode != 0:
            return returncode, log, False
        after = _snapshot(folder)
        outputs = sorted(name for name, mark in after.items()
                         if before.get(name) != mark and os.path.join(folder, name) != os.path.abspath(deck))
        staging = tempfile.mkdtemp(prefix=key + ".", dir=store)
        os.makedirs(os.path.join(staging, "out"))
        for name in outputs:
            shutil.copyfile(os.path.join(folder, name), os.path.join(staging, "out", name))
        with open(os.path.join(staging, "log"), "w") as handle:
            handle.write(log)
        with open(os.path.join(staging, "manifest.json"), "w") as handle:
            json.dump({"outputs": outputs}, handle)
        shutil.rmtree(entry, ignore_errors=True)
        os.replace(staging, entry)
        return 0, log, False
