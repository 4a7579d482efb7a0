# OTA matched-net capacitance
import os
import re
import sys
from pathlib import Path

CELL = "novica_ota"

# figure name, the two nets of each matched pair
PAIRS = [("outputs", "outp", "outn"), ("inputs", "inp", "inn")]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(word):
    match = NUMBER.match(word)
    if not match:
        raise ValueError(word)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    # Join continuation lines and drop comments
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def subcircuit(text, name):
    lines = logical_lines(text)
    for start, (_, line) in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body = []
            for number, inner in lines[start + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append((number, inner))
            raise NetlistError(f"subcircuit {name} has no .ends")
    raise NetlistError(f"the netlist has no subcircuit {name}")


def net_totals(text, name=CELL):
    # Add every capacitor to both of its nets
    ports, body = subcircuit(text, name)
    totals = {}
    for number, line in body:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: capacitor {words[0]} has no value")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise NetlistError(f"line {number}: capacitor {words[0]} has the value {words[3]!r}") from None
        if value < 0:
            raise NetlistError(f"line {number}: capacitor {words[0]} is negative")
        plus, minus = words[1].lower(), words[2].lower()
        if plus == minus:
            continue
        for net in (plus, minus):
            totals[net] = totals.get(net, 0.0) + value
    return ports, totals


def mismatch_pct(first, second):
    return 100 * abs(first - second) / ((first + second) / 2)


def figures(text):
    ports, totals = net_totals(text)
    found = {}
    for label, first, second in PAIRS:
        for net in (first, second):
            if net not in ports:
                raise NetlistError(f"{net} is no port of {CELL}")
            if totals.get(net, 0.0) <= 0:
                raise NetlistError(f"{net} has no extracted capacitance")
        found[f"{first}_ff"] = 1e15 * totals[first]
        found[f"{second}_ff"] = 1e15 * totals[second]
        found[f"{label}_mismatch_pct"] = mismatch_pct(totals[first], totals[second])
    return found


def main(arguments):
    if len(arguments) > 1:
        raise NetlistError("usage: ota_cap_match.py [NETLIST], else $SIGNOFF_NETLIST")
    path = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise NetlistError("SIGNOFF_NETLIST is not set")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None
    print(f"reading {CELL} from {path}", flush=True)
    for name, value in figures(text).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        print(f"ota_cap_match.py: {error}", file=sys.stderr)
        sys.exit(2)
