import pytest

from addicyc import convert_bench
from addicyc.reading import MeasurementError

DECK = """* A deck title
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctrl.vvp"] delay=0.5n
.end
"""


def test_deck_loads_the_controller_from_its_folder(tmp_path, monkeypatch):
    controller = tmp_path / "adc_ctrl.vvp"
    controller.write_text("compiled")
    monkeypatch.setattr(convert_bench, "ROOT", tmp_path / "root")
    (tmp_path / "root" / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "root" / "build" / "rtl" / "adc_ctrl.vvp").write_text("compiled")
    deck = tmp_path / "convert.sp"
    deck.write_text(DECK)
    folder = tmp_path / "run"
    folder.mkdir()
    run = convert_bench.prepare_deck(deck, folder, "/corner/header.spice", "/corner/cells.spice")
    text = run.read_text()
    assert text.splitlines()[0] == "* A deck title"
    assert text.splitlines()[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert '"./cosim_controller"' in text and "$ROOT" not in text
    assert (folder / "cosim_controller").resolve() == (tmp_path / "root" / "build" / "rtl" / "adc_ctrl.vvp")


def test_deck_without_the_controller_path_fails(tmp_path):
    deck = tmp_path / "convert.sp"
    deck.write_text("* title\n.end\n")
    with pytest.raises(MeasurementError):
        convert_bench.prepare_deck(deck, tmp_path, "h", "n")


def test_difference_is_the_worst_in_either_order():
    assert convert_bench.code_difference([10, 20, 30], [10, 22, 29]) == 2
    assert convert_bench.code_difference([10, 22, 29], [10, 20, 30]) == 2
    assert convert_bench.code_difference([5, 6], [5, 6]) == 0


def test_difference_needs_equal_lists():
    with pytest.raises(MeasurementError):
        convert_bench.code_difference([1, 2, 3], [1, 2])
    with pytest.raises(MeasurementError):
        convert_bench.code_difference([], [])
