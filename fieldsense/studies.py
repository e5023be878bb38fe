import argparse
import math
import os
import re
import sys
from pathlib import Path

DEVIATION_LIMIT = 0.001  # |ratio / flat - 1| allowed inside the cascode window
COLUMNS = ("v(vcasc)", "v(out)", "i(vsense)", "i(vin)", "v(in)")  # read from both wrdata files
MOS_MODEL = re.compile(r"(?:^|_)[np](?:fet|mos)(?:_|$)")


class StudyError(RuntimeError):
    pass


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise StudyError(f"{what} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise StudyError(f"{what} is {word}")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    return path.read_text()


# RUN LOG

def analysis_seconds(log):
    """The analysis time that rusage prints, from a log of exactly one run."""
    words = re.findall(r"^Total analysis time \(seconds\) =[ \t]*(\S*)", log, re.MULTILINE)
    if len(words) != 1:
        # rusage adds up every analysis since start-up, so a second line means the deck ran twice.
        raise StudyError(f"run.log holds {len(words)} lines of 'Total analysis time', not 1")
    return number(words[0], "the analysis time")


def printed(log, name):
    """The value that the deck printed as 'name = number', exactly once."""
    words = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)[ \t]*$", log, re.MULTILINE)
    if len(words) != 1:
        raise StudyError(f"run.log holds {len(words)} lines of '{name} = ...', not 1")
    return number(words[0], name)


# EXTRACTED NETLIST

def subcircuits(text):
    """Element lines of each subcircuit, split into words, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    bodies = {}
    name = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise StudyError("a .subckt line has no name")
            name = words[1].lower()
            bodies[name] = []
        elif keyword.startswith(".ends"):
            name = None
        elif name is not None:
            bodies[name].append(words)
    return bodies


def mos_devices(text, cell):
    """MOS devices of cell, through every level of its hierarchy."""
    bodies = subcircuits(text)

    def count(name, above):
        if name in above:
            raise StudyError(f"subcircuit {name} instantiates itself")
        total = 0
        for words in bodies[name]:
            kind = words[0][0].lower()
            if kind == "m":
                total += 1
            elif kind == "x":
                names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
                if not names:
                    raise StudyError(f"instance {words[0]} of {name} names no subcircuit or model")
                model = names[-1].lower()
                if model in bodies:
                    total += count(model, above | {name})
                elif MOS_MODEL.search(model):
                    total += 1
        return total

    if cell.lower() not in bodies:
        raise StudyError(f"the netlist has no subcircuit {cell}")
    total = count(cell.lower(), frozenset())
    if total == 0:
        raise StudyError(f"subcircuit {cell} holds no MOS device")
    return total


def cost(folder, cell):
    folder = Path(folder)
    log = read(folder / "run.log")
    span_ms = printed(log, "span_ms")
    if span_ms <= 0:
        raise StudyError(f"the deck simulated {span_ms} ms")
    return {
        "seconds_per_ms": analysis_seconds(log) / span_ms,
        "devices": mos_devices(read(folder / "cells.spice"), cell),
    }


# CASCODE WINDOW

def table(path, columns):
    """Named columns of a wrdata file written with wr_vecnames."""
    lines = read(path).splitlines()
    if not lines:
        raise StudyError(f"{path} is empty")
    names = lines[0].split()
    missing = [column for column in columns if column not in names]
    if missing:
        raise StudyError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for index, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise StudyError(f"{path}:{index} has {len(words)} values for {len(names)} columns")
        rows.append({column: number(words[names.index(column)], f"{path}:{index} {column}") for column in columns})
    if not rows:
        raise StudyError(f"{path} holds no data")
    return rows


def ratio(row, where):
    if row["i(vin)"] <= 0:
        raise StudyError(f"input current {row['i(vin)']} A at {where}: IN must be fed a positive current")
    return row["i(vsense)"] / row["i(vin)"]


def deviations(sweep, flat):
    """Largest |ratio / flat - 1| over Vout at each VCASC, and the flat ratio and V(IN) there."""
    flats = {}
    for row in flat:
        vcasc = round(row["v(vcasc)"], 6)
        if vcasc in flats:
            raise StudyError(f"the flat run has VCASC = {vcasc} V twice")
        value = ratio(row, f"VCASC = {vcasc} V")
        if value <= 0:
            raise StudyError(f"flat ratio {value} at VCASC = {vcasc} V: OUT must sink current")
        flats[vcasc] = (value, row["v(in)"])

    worst = {}
    for row in sweep:
        vcasc = round(row["v(vcasc)"], 6)
        if vcasc not in flats:
            raise StudyError(f"the flat run has no VCASC = {vcasc} V")
        deviation = abs(ratio(row, f"VCASC = {vcasc} V, Vout = {row['v(out)']} V") / flats[vcasc][0] - 1)
        worst[vcasc] = max(worst.get(vcasc, 0.0), deviation)
    unswept = sorted(set(flats) - set(worst))
    if unswept:
        raise StudyError(f"the Vout sweep has no VCASC = {unswept[0]} V")
    return {vcasc: (worst[vcasc], *flats[vcasc]) for vcasc in sorted(worst)}


def sweep_deviations(folder):
    folder = Path(folder)
    return deviations(table(folder / "vcasc_sweep.txt", COLUMNS), table(folder / "vcasc_flat.txt", COLUMNS))


def window(deviation, limit=DEVIATION_LIMIT):
    """The lowest and highest VCASC of the run of passing points; an edge on the end of the sweep is None."""
    points = sorted(deviation)
    passing = [index for index, vcasc in enumerate(points) if deviation[vcasc] <= limit]
    if not passing:
        least = min(points, key=lambda vcasc: deviation[vcasc])
        raise StudyError(f"no VCASC holds the ratio within {limit:.4%}; the least deviation is "
                         f"{deviation[least]:.4%} at {least} V")
    if passing != list(range(passing[0], passing[-1] + 1)):
        gap = next(points[index] for index in range(passing[0], passing[-1]) if index not in passing)
        raise StudyError(f"the window is split: VCASC = {gap} V fails between passing points")
    low = points[passing[0]] if passing[0] > 0 else None
    high = points[passing[-1]] if passing[-1] < len(points) - 1 else None
    return low, high


def vcasc(folder, supply):
    """vcasc_low, vcasc_high and V(IN) at vcasc_low, with an error for each edge that the sweep does not reach.

    VCASC cannot rise above the supply, so a window that holds up to the supply ends there (high_at_supply = 1)."""
    if not 0 < supply < 10:
        raise StudyError(f"supply {supply} V is not a supply")
    swept = sweep_deviations(folder)
    rows = {vcasc: row for vcasc, row in swept.items() if vcasc <= supply + 1e-9}
    if not rows:
        raise StudyError(f"the sweep starts above the {supply} V supply")
    low, high = window({vcasc: row[0] for vcasc, row in rows.items()})

    figures, errors = {}, []
    top = max(rows)
    if low is None:
        errors.append(f"vcasc_low is not found: the window reaches the end of the sweep at {min(rows)} V, "
                      f"whose deviation is {rows[min(rows)][0]:.4%}")
    else:
        figures["vcasc_low"] = low
    if high is not None:
        figures["vcasc_high"], figures["high_at_supply"] = high, 0
    elif max(swept) >= supply - 1e-9:
        figures["vcasc_high"], figures["high_at_supply"] = top, 1
    else:
        errors.append(f"vcasc_high is not found: the window reaches the end of the sweep at {top} V, "
                      f"whose deviation is {rows[top][0]:.4%}")
    if low is not None:
        figures["v_in"] = rows[low][2]
    figures["supply"] = supply
    return figures, errors


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m fieldsense.studies")
    commands = parser.add_subparsers(dest="study", required=True)
    cost_parser = commands.add_parser("cost", help="seconds of analysis per simulated ms, and MOS devices")
    cost_parser.add_argument("--cell", default="mirror_1to20")
    vcasc_parser = commands.add_parser("vcasc", help="cascode bias window of the mirror")
    vcasc_parser.add_argument("--supply", default=os.environ.get("SIGNOFF_VDD"),
                              help="V, the corner's supply (default $SIGNOFF_VDD)")
    for command in (cost_parser, vcasc_parser):
        command.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                             help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.folder:
        parser.error("give the run folder, or run under signoff, which sets SIGNOFF_DIR")
    if options.study == "vcasc" and not options.supply:
        parser.error("give --supply, or run under signoff, which sets SIGNOFF_VDD")

    try:
        if options.study == "cost":
            figures, errors = cost(options.folder, options.cell), []
        else:
            figures, errors = vcasc(options.folder, number(options.supply, "the supply"))
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
