# =============================================================================
# test_shared_runs.py : decks shared between benches through the cache
# =============================================================================
from jardq import spice

DECK = """* divider
.include "{include}"
V1 top 0 1
R1 top mid {{rtop}}
R2 mid 0 1k
.control
op
wrdata {folder}/mid.txt v(mid)
.endc
.end
"""


def write(folder, include_text, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / "values.spice"
    include.write_text(include_text)
    deck = folder / "divider.cir"
    deck.write_text(DECK.format(include=include, folder=folder) + extra)
    return deck


def run(tmp_path, name, include_text, extra=""):
    folder = tmp_path / name
    deck = write(folder, include_text, extra)
    with spice.shared_runs(tmp_path / "cache"):
        _, cpu = spice.run_timed(deck, folder)
    return folder, (folder / "cpu.txt").read_text()


def test_same_deck_in_another_folder_is_shared(tmp_path):
    first, record = run(tmp_path, "a", ".param rtop=3k\n")
    second, shared = run(tmp_path, "b", ".param rtop=3k\n")
    assert "shared" not in record and "shared" in shared
    assert (second / "mid.txt").read_text() == (first / "mid.txt").read_text()
    assert (second / "divider.log").is_file()


def test_changed_include_is_simulated(tmp_path):
    first, _ = run(tmp_path, "a", ".param rtop=3k\n")
    second, record = run(tmp_path, "b", ".param rtop=1k\n")
    assert "shared" not in record
    assert (second / "mid.txt").read_text() != (first / "mid.txt").read_text()


def test_deck_reading_another_file_is_never_shared(tmp_path):
    extra = "* source from file=nothing.txt\n"
    run(tmp_path, "a", ".param rtop=3k\n", extra)
    _, record = run(tmp_path, "b", ".param rtop=3k\n", extra)
    assert "shared" not in record


def test_outside_shared_runs_nothing_is_cached(tmp_path):
    folder = tmp_path / "a"
    deck = write(folder, ".param rtop=3k\n")
    spice.run_timed(deck, folder)
    assert not (tmp_path / "cache").exists()


def test_comment_lines_do_not_change_the_key(tmp_path):
    run(tmp_path, "a", "* values of bench model\n.param rtop=3k\n")
    _, record = run(tmp_path, "b", "* values of bench lane\n.param rtop=3k\n")
    assert "shared" in record
