#!/usr/bin/env python3

import os
import sys

import model
from measure import MeasureError

ROOT = model.ROOT

# Each bench sums the analog top, with the digital top in d_cosim, and the digital
# top's kit cells alone in transistors: the figure, and what else each deck prints.
BENCHES = {
    "power": ("p_mw", ("power_analog", ["ready_us", "ftrim", "qtrim"]), ("power_digital", [])),
    "pdcurrent": ("idd_ua", ("pd_analog", ["clamp_end", "ready_end", "master_en_end"]),
                  ("pd_digital", ["clamp_end"])),
}


def deck(name, folder, header, netlist):
    """A bench deck assembled as the model bench does, with the paths that signoff
    gives a plain deck filled in."""
    path = os.path.join(folder, model.assemble(f"bench/{name}.sp", folder, header, netlist))
    with open(path) as handle:
        text = handle.read()
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$ROOT", ROOT)
    with open(path, "w") as handle:
        handle.write(text)
    return os.path.basename(path)


def figures(analog_text, digital_text, kind="power"):
    figure, (analog_deck, analog_names), (digital_deck, digital_names) = BENCHES[kind]
    analog = model.record(analog_text, analog_deck, [figure] + analog_names)
    digital = model.record(digital_text, digital_deck, [figure] + digital_names)
    for name, value in (("analog", analog[figure]), ("digital", digital[figure])):
        if value <= 0:
            raise MeasureError(f"the {name} part draws {value:g} {figure.split('_')[-1]}")
    stem = figure.rsplit("_", 1)
    result = {
        figure: analog[figure] + digital[figure],
        f"{stem[0]}_analog_{stem[1]}": analog[figure],
        f"{stem[0]}_digital_{stem[1]}": digital[figure],
    }
    result.update({name: analog[name] for name in analog_names})
    result.update({f"digital_{name}": digital[name] for name in digital_names})
    return result


def bench(kind):
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    model.prepare(folder)

    _, (analog_deck, _), (digital_deck, _) = BENCHES[kind]
    analog_text, analog_seconds = model.ngspice(folder, deck(analog_deck, folder, header, netlist))
    digital_text, digital_seconds = model.ngspice(folder, deck(digital_deck, folder, header, netlist))
    result = figures(analog_text, digital_text, kind)
    result.update(time_analog_s=analog_seconds, time_digital_s=digital_seconds)
    return result


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise MeasureError(f"usage: power.py {'|'.join(BENCHES)}, run by signoff with its environment")
    lines = [f"{name} = {value:.6g}" for name, value in bench(arguments[0]).items()]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, ValueError, KeyError, OSError) as error:
        print(f"power.py: {error}", file=sys.stderr)
        sys.exit(1)
