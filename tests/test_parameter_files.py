import importlib.util
import json
import os
import subprocess

import pytest

from holm import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

COMMIT = "0123456789abcdef0123456789abcdef01234567"
DROP = object()             # the key is taken out of the record


def committed(corner="tt"):
    return model.Parameters.load(os.path.join(ROOT, "holm", "parameters", f"{corner}.json"))


def git(folder, *arguments):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True)


@pytest.fixture
def tree(tmp_path):
    git(tmp_path, "init", "-q")
    git(tmp_path, "config", "user.email", "bench@example.com")
    git(tmp_path, "config", "user.name", "bench")
    os.makedirs(tmp_path / "holm" / "parameters")
    (tmp_path / "cell.sch").write_text("v {}\n")
    (tmp_path / "holm" / "parameters" / "tt.json").write_text("{}\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


# WRITER
def test_written_file_names_its_generator_run_and_tree(tmp_path):
    p = committed()
    path = tmp_path / "tt.json"
    folder = os.path.join(ROOT, "build", "signoff", "parameters_tt", "model", "tt")
    bench.write_parameters(p, str(path), folder, COMMIT, True, written=True)
    data = json.loads(path.read_text())
    assert data["commit"] == COMMIT and data["dirty"] is True and data["corner"] == "tt"
    assert data["run"] == "build/signoff/parameters_tt/model/tt"
    assert "benches/model.py" in data["generator"] and "--corner tt" in data["generator"]
    loaded = model.Parameters.load(str(path))
    assert loaded == p
    assert loaded.r1 == committed().r1


def test_run_folder_copy_does_not_claim_the_make_target(tmp_path):
    p = committed("ss")
    bench.write_parameters(p, str(tmp_path / "ss.json"), str(tmp_path), COMMIT, False)
    data = json.loads((tmp_path / "ss.json").read_text())
    assert "make parameters" not in data["generator"] and data["dirty"] is False
    assert data["run"] == str(tmp_path)


def test_tree_state_sees_changes_but_not_the_parameter_files(tree):
    commit, dirty = bench.tree_state(str(tree))
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=tree, capture_output=True, text=True).stdout.strip()
    assert (commit, dirty) == (head, False)
    (tree / "holm" / "parameters" / "tt.json").unlink()
    assert bench.tree_state(str(tree)) == (head, False)
    (tree / "cell.sch").write_text("v {changed}\n")
    assert bench.tree_state(str(tree)) == (head, True)


def test_tree_state_sees_a_new_file(tree):
    (tree / "new.py").write_text("\n")
    assert bench.tree_state(str(tree))[1] is True


def test_tree_state_fails_outside_a_repository(tmp_path):
    with pytest.raises(RuntimeError):
        bench.tree_state(str(tmp_path))


# LOADER
def test_files_without_a_record_still_load(tmp_path):
    with open(os.path.join(ROOT, "holm", "parameters", "tt.json")) as handle:
        data = json.load(handle)
    for name in ("generator", "run", "commit", "dirty"):
        data.pop(name, None)
    (tmp_path / "tt.json").write_text(json.dumps(data))
    p = model.Parameters.load(str(tmp_path / "tt.json"))
    assert p.commit == "" and p.generator == "" and p.dirty is False


def test_committed_files_load():
    for corner in ("tt", "ss", "ff"):
        assert committed(corner).corner == corner


@pytest.mark.parametrize("change", [
    {"commit": "e8709dd"},
    {"commit": COMMIT.upper()},
    {"generator": "python3 benches/model.py", "commit": DROP},
    {"commit": COMMIT, "generator": DROP},
    {"generator": "python3 benches/model.py", "commit": COMMIT, "dirty": "no"},
    {"generator": 3, "commit": COMMIT},
    {"run": None},
])
def test_a_garbled_record_fails(tmp_path, change):
    with open(os.path.join(ROOT, "holm", "parameters", "tt.json")) as handle:
        data = json.load(handle)
    for name, value in change.items():
        if value is DROP:
            data.pop(name, None)
        else:
            data[name] = value
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.Parameters.load(str(path))
