import os
import subprocess
import sys
from pathlib import Path

from addicyc import characterise, convert, model
from addicyc.reading import MeasurementError

ROOT = characterise.ROOT
CONTROLLER = "build/rtl/adc_ctrl.vvp"
# ngspice lowers the case of a path in d_cosim's sim_args, so the deck gets
# the controller as a link in its own folder, as signoff gives a deck bench.
LINK = "cosim_controller"


# CONVERT DECK
def prepare_deck(deck, folder, header, netlist):
    # The deck with its settings unchanged behind the corner's header and
    # netlist, and the controller's path made relative.
    text = Path(deck).read_text()
    target = f"$ROOT/{CONTROLLER}"
    if target not in text:
        raise MeasurementError(f"{deck} does not load the controller from {target}")
    title, _, body = text.partition("\n")
    body = body.replace(target, f"./{LINK}")
    link = Path(folder) / LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    controller = ROOT / CONTROLLER
    if not controller.exists():
        raise MeasurementError(f"{controller} is missing: make rtl")
    link.symlink_to(controller)
    run = Path(folder) / "convert_run.sp"
    run.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return run


def simulate(run, folder):
    log = Path(folder) / "convert_run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = characterise.FAILED.search(text)
    if result.returncode != 0 or failure:
        raise MeasurementError(f"the convert deck failed ({failure.group(0).strip() if failure else f'exit {result.returncode}'}), see {log}")


# AGREEMENT
def code_difference(transistor, modelled):
    # Worst absolute difference over the DC inputs, in LSB.
    if len(transistor) != len(modelled) or not transistor:
        raise MeasurementError(f"{len(transistor)} transistor codes against {len(modelled)} model codes")
    return max(abs(a - b) for a, b in zip(transistor, modelled))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("convert_bench: give the convert deck", file=sys.stderr)
        return 2
    deck = ROOT / arguments[0]
    try:
        folder, header, netlist, temperature, vdd = characterise.corner_environment()
        characterisation = folder / "characterisation"
        characterisation.mkdir(exist_ok=True)
        params, _ = characterise.characterise(characterisation, header, netlist, temperature, vdd)

        simulate(prepare_deck(deck, folder, header, netlist), folder)
        figures = dict(convert.measure(convert.read_table(folder / "convert.dat")))

        count = convert.DC_INPUTS
        transistor = [int(figures[f"code_{number}"]) for number in range(1, count + 1)]
        inputs = [float(figures[f"input_{number}_v"]) for number in range(1, count + 1)]
        modelled = model.run_model(characterisation, params, inputs, False, "convert_inputs")
        difference = code_difference(transistor, modelled)
    except MeasurementError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    for number, code in enumerate(modelled, 1):
        print(f"model_code_{number} = {code}")
    print(f"code_diff_lsb = {difference}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
