#!/usr/bin/env python3

import os
import sys

import model
from measure import MeasureError

ROOT = model.ROOT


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


def figures(analog_text, digital_text):
    analog = model.record(analog_text, "power_analog", ["p_mw", "ready_us", "ftrim", "qtrim"])
    digital = model.record(digital_text, "power_digital", ["p_mw"])
    for name, value in (("analog", analog["p_mw"]), ("digital", digital["p_mw"])):
        if value <= 0:
            raise MeasureError(f"the {name} part draws {value:g} mW")
    return {
        "p_mw": analog["p_mw"] + digital["p_mw"],
        "p_analog_mw": analog["p_mw"],
        "p_digital_mw": digital["p_mw"],
        "ready_us": analog["ready_us"],
        "ftrim": analog["ftrim"],
        "qtrim": analog["qtrim"],
    }


def bench():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    model.prepare(folder)

    # The analog top wakes up with the digital top in d_cosim, which draws nothing,
    # and the digital top's kit cells run alone in transistors.
    analog_text, analog_seconds = model.ngspice(folder, deck("power_analog", folder, header, netlist))
    digital_text, digital_seconds = model.ngspice(folder, deck("power_digital", folder, header, netlist))
    result = figures(analog_text, digital_text)
    result.update(time_analog_s=analog_seconds, time_digital_s=digital_seconds)
    return result


def main(arguments):
    if arguments:
        raise MeasureError("usage: power.py, run by signoff with its environment")
    lines = [f"{name} = {value:.6g}" for name, value in bench().items()]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, ValueError, KeyError, OSError) as error:
        print(f"power.py: {error}", file=sys.stderr)
        sys.exit(1)
