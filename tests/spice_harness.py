"""Runs a harness deck through ngspice and reads the 'name = value' lines it prints"""

import re
import subprocess

PRINTED = re.compile(r"(?m)^(\w+)\s*=\s*(.*)$")


def run_deck(folder, deck, label):
    """Write deck into folder as harness.sp, run it in batch mode and return the finished process."""
    (folder / "harness.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "harness.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    print(f"{label} harness:", done.stdout[-600:])
    return done


def printed_values(text):
    """{name: first number after '='}, or None where no number follows; the last line of a name wins."""
    values = {}
    for name, rest in PRINTED.findall(text):
        words = rest.split()
        try:
            values[name.lower()] = float(words[0])
        except (IndexError, ValueError):
            values[name.lower()] = None
    return values
