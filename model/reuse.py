# ============================================================================
# reuse.py  One simulation of a deck that several runs need
# ============================================================================
"""The stability and model benches at every corner simulate the tt die of
their seed, which the tt run of the same seed simulates as its own corner,
and the agreement bench simulates the stability bench's power-up. Such a
deck is simulated once. Its log and the files it writes are kept in
build/simulations under a key made from the deck's text without comment
lines, from the contents of every file it includes outside the kit (nested
includes too) in place of their paths, and from the start-up files that
ngspice reads (the run folder's, $SPICE_USERINIT_DIR's and $HOME's). A run
that needs a deck while another simulates it waits for that simulation."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "simulations"
INCLUDE = re.compile(r"(?i)^\s*\.(include|lib)\s+(\S+)")
LOG = "ngspice.log"
DONE = "done"


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def contents(text, folder, seen=()):
    """The text's lines with every included file outside the kit replaced by
    its own contents' key, so that a change in a nested include moves it."""
    kit = kit_root()
    lines = []
    for line in text.split("\n"):
        if line.lstrip().startswith("*") or not line.strip():
            continue
        found = INCLUDE.match(line)
        if found:
            path = Path(folder, found.group(2)).resolve()
            if not path.is_relative_to(kit):
                if path in seen:
                    raise ValueError(f"{path} includes itself")
                nested = contents(path.read_text(errors="replace"), path.parent, (*seen, path))
                line = line.replace(found.group(2), "sha256:" + hashlib.sha256(nested.encode()).hexdigest())
        lines.append(line.rstrip())
    return "\n".join(lines)


def key(text, folder):
    """The deck's key: its text as ngspice reads it in the folder."""
    lines = [contents(text, folder)]
    places = (folder, os.environ.get("SPICE_USERINIT_DIR"), os.environ.get("HOME"))
    for place in places:
        start_up = Path(place or "/nonexistent") / ".spiceinit"
        lines.append("start-up " + (digest(start_up) if start_up.is_file() else "none"))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def written(folder, before):
    """Files of the folder that are new or changed since before."""
    return [path for path in Path(folder).iterdir()
            if path.is_file() and before.get(path.name) != path.stat().st_mtime_ns]


def simulate(folder, name, text, environment=None):
    """(return code, log) of ngspice on the deck name.sp in the folder, from
    the store where this deck was simulated before. Only a clean run is
    stored; its files are copied into the folder as the run wrote them."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    entry = STORE / key(text, folder)
    STORE.mkdir(parents=True, exist_ok=True)
    with open(f"{entry}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / DONE).is_file():
            for path in entry.iterdir():
                if path.name not in (LOG, DONE):
                    shutil.copy(path, folder / path.name)
            return 0, (entry / LOG).read_text()
        before = {path.name: path.stat().st_mtime_ns for path in folder.iterdir() if path.is_file()}
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment)
        log = done.stdout + done.stderr
        if done.returncode == 0 and not any(line.lstrip().lower().startswith("error") for line in log.split("\n")):
            shutil.rmtree(entry, ignore_errors=True)
            entry.mkdir()
            for path in written(folder, before):
                shutil.copy(path, entry / path.name)
            (entry / LOG).write_text(log)
            (entry / DONE).write_text(name + "\n")
        return done.returncode, log
