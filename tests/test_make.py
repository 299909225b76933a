import pathlib
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH_TARGETS = ["test", "convert", "convert-edges", "mismatch", "crossed-sweep", "model-ramp"]
CONTROLLER = "-o build/rtl/adc_ctrl.vvp"


def layouts(config):
    # Every GDS that a configuration or the files it includes name as a layout.
    data = tomllib.loads(config.read_text())
    found = set()
    if "include" in data:
        found |= layouts(ROOT / data["include"])
    library = data.get("library", {})
    for entry in [library] + data.get("cell", []):
        path = entry.get("layout", "")
        if "{cell}" in path:
            found |= {path.replace("{cell}", cell) for cell in library.get("cells", [])}
        elif path:
            found.add(path)
    return found


@pytest.fixture(scope="module")
def fresh_tree(tmp_path_factory):
    # The tracked and new files of the work tree, as a fresh clone has them, without build/.
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    tree = tmp_path_factory.mktemp("fresh")
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    assert not (tree / "build").exists()
    return tree


def test_configurations_name_layouts(fresh_tree):
    named = set()
    for config in sorted((fresh_tree / "signoff").glob("*.toml")) + sorted((fresh_tree / "sweeps").glob("*.toml")):
        named |= layouts(config)
    assert "build/layout/s1_caps.gds" in named


@pytest.mark.parametrize("target", BENCH_TARGETS)
def test_bench_target_builds_controller_and_layouts(fresh_tree, target):
    plan = subprocess.run(["make", "-n", target], cwd=fresh_tree, capture_output=True, text=True)
    assert plan.returncode == 0, plan.stderr
    assert CONTROLLER in plan.stdout
    configs = list((fresh_tree / "signoff").glob("*.toml")) + list((fresh_tree / "sweeps").glob("*.toml"))
    for gds in set().union(*(layouts(config) for config in configs)):
        assert f"-rd out={gds}" in plan.stdout, f"make {target} does not build {gds}"
    assert "signoff " in plan.stdout
