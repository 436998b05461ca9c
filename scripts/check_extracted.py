"""Every drawn cell in every bench run of a signoff folder must come from its extraction."""
import argparse
import pathlib
import sys

DRAWN = ("ccii", "ccii1", "gyrator")


def sources(path):
    """Subcircuit name and the comment line above it, for each subcircuit of a cells file."""
    found = {}
    previous = ""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            found[words[1].lower()] = previous
        if line.strip():
            previous = line.strip()
    return found


def check(folder):
    files = sorted(pathlib.Path(folder).glob("spec/*/*/cells.spice"))
    if not files:
        return ["no cells files under %s/spec" % folder]
    problems = []
    for path in files:
        for cell, comment in sources(path).items():
            if cell in DRAWN and "extracted" not in comment:
                problems.append("%s: %s is not extracted (%s)" % (path, cell, comment or "no comment"))
    return problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="a signoff run folder, for example build/signoff/bandpass")
    problems = check(parser.parse_args().folder)
    for problem in problems:
        print(problem)
    if problems:
        sys.exit(1)
    print("every drawn cell ran from its extraction")


if __name__ == "__main__":
    main()
