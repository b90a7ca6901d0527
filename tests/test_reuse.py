# ============================================================================
# test_reuse.py  A deck simulated once for every run that needs it
# ============================================================================
import pytest

from model import reuse

DECK = """* {title}
.include {netlist}
v1 a 0 1
.control
op
wrdata out.txt v(a)
quit
.endc
.end
"""


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(reuse, "STORE", tmp_path / "store")
    return tmp_path


def place(root, name, netlist_text="r1 a 0 1k\n", title="first"):
    folder = root / name
    folder.mkdir()
    (folder / "cells.spice").write_text(netlist_text)
    return folder, DECK.format(title=title, netlist=folder / "cells.spice")


def test_key_follows_contents_not_paths_or_comments(store):
    first, text = place(store, "one")
    second, other = place(store, "two", title="second")
    assert reuse.key(text, first) == reuse.key(other, second)
    third, changed = place(store, "three", "r1 a 0 2k\n")
    assert reuse.key(changed, third) != reuse.key(text, first)


def test_second_run_is_read_from_the_store(store, monkeypatch):
    first, text = place(store, "one")
    code, log = reuse.simulate(first, "deck", text)
    assert code == 0 and (first / "out.txt").is_file()
    second, other = place(store, "two", title="second")
    monkeypatch.setenv("PATH", "")
    assert reuse.simulate(second, "deck", other) == (0, log)
    assert (second / "out.txt").read_text() == (first / "out.txt").read_text()


def test_failed_run_is_not_stored(store, monkeypatch):
    first, text = place(store, "one", "r1 a 0 nonsense(\n")
    code, log = reuse.simulate(first, "deck", text)
    assert code or "error" in log.lower()
    second, other = place(store, "two", "r1 a 0 nonsense(\n")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(FileNotFoundError):
        reuse.simulate(second, "deck", other)


def test_key_follows_a_nested_include(store):
    folder, text = place(store, "one")
    (folder / "inner.spice").write_text("r2 a 0 1k\n")
    (folder / "cells.spice").write_text(f".include {folder / 'inner.spice'}\n")
    before = reuse.key(text, folder)
    (folder / "inner.spice").write_text("r2 a 0 2k\n")
    assert reuse.key(text, folder) != before


def test_key_follows_the_start_up_files(store, monkeypatch):
    folder, text = place(store, "one")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(store))
    before = reuse.key(text, folder)
    (store / ".spiceinit").write_text("set numdgt=10\n")
    middle = reuse.key(text, folder)
    assert middle != before
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    assert reuse.key(text, folder) not in (before, middle)
