import argparse
import re
import sys


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def last_match(text, pattern, what, path):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise ReportError(f"{path}: no {what}")
    return found[-1]


# STATIC TIMING, ONE CORNER A REPORT

def timing(text, corner, path="timing report"):
    """Worst setup and hold slack and the electrical rule counts of one corner."""
    if not re.search(rf"^corner {re.escape(corner)}$", text, flags=re.MULTILINE):
        raise ReportError(f"{path}: not a report of corner {corner}")
    if not re.search(r"^end of report$", text, flags=re.MULTILINE):
        raise ReportError(f"{path}: the report is cut short")
    result = {}
    for check, name in (("max", "setup_ns"), ("min", "hold_ns")):
        found = re.findall(rf"^worst slack {check} (\S+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path}: expected one worst {check} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{path}: worst {check} slack '{found[0]}' is not a number")
        # OpenSTA prints a huge value when nothing is constrained
        if not abs(value) < 1e3:
            raise ReportError(f"{path}: worst {check} slack {value} means no path was timed")
        result[name] = value
    for kind in ("slew", "cap", "fanout"):
        found = re.findall(rf"^max {kind} violation count (\S+)$", text, flags=re.MULTILINE)
        if len(found) != 1 or not found[0].isdigit():
            raise ReportError(f"{path}: no readable max {kind} violation count")
        result[f"{kind}_violations"] = int(found[0])
    return result


# ROUTING

def route_log(text, path="route log"):
    """Violations left by the detailed router and the antenna checker."""
    drc = last_match(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                     "readable count of routing violations", path)
    nets = last_match(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$",
                      "antenna net count", path)
    pins = last_match(text, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.?\s*$",
                      "antenna pin count", path)
    return {"drc": int(drc), "antenna_nets": int(nets), "antenna_pins": int(pins)}


def drc_report(text, path="DRC report"):
    """Markers in the router's DRC report, which is empty when routing is clean."""
    markers = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if text.strip() and markers == 0:
        raise ReportError(f"{path}: holds text but no violation markers")
    return markers


# SUMMARY

def summary(slow, fast, route, drc_markers):
    routing = max(route["drc"], drc_markers)
    electrical = sum(corner[f"{kind}_violations"] for corner in (slow, fast)
                     for kind in ("slew", "cap", "fanout"))
    return {
        "slack_slow_ns": min(slow["setup_ns"], slow["hold_ns"]),
        "slack_fast_ns": min(fast["setup_ns"], fast["hold_ns"]),
        "setup_slow_ns": slow["setup_ns"],
        "hold_slow_ns": slow["hold_ns"],
        "setup_fast_ns": fast["setup_ns"],
        "hold_fast_ns": fast["hold_ns"],
        "route_drc": routing,
        "antenna_nets": route["antenna_nets"],
        "electrical_violations": electrical,
        "violations": routing + route["antenna_nets"] + electrical,
    }


def main(arguments):
    parser = argparse.ArgumentParser(description="figures of the routed digital top")
    parser.add_argument("--slow", required=True, help="timing report at the slow Liberty corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast Liberty corner")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("--drc", required=True, help="DRC report of the detailed router")
    options = parser.parse_args(arguments)

    slow = timing(read(options.slow), "slow", options.slow)
    fast = timing(read(options.fast), "fast", options.fast)
    route = route_log(read(options.route_log), options.route_log)
    markers = drc_report(read(options.drc), options.drc)
    for name, value in summary(slow, fast, route, markers).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        sys.exit(1)
