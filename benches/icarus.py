import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

DESIGN = "rtl/tuner.sv"


def fail(message):
    print("icarus: " + message, file=sys.stderr)
    sys.exit(1)


def run(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        fail("%s: %s" % (command[0], error))
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        fail("%s exited with %d" % (command[0], result.returncode))
    return result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("testbench")
    parser.add_argument("figure", help="the name of the count that the testbench prints last")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    image = Path(folder) / (Path(args.testbench).stem + ".vvp")
    run(["iverilog", "-g2012", "-o", str(image), args.testbench, DESIGN])
    output = run(["vvp", "-n", str(image)])
    figure = re.compile(r"^%s = \d+$" % re.escape(args.figure))
    if not any(figure.match(line) for line in output.splitlines()):
        fail("%s printed no %s line" % (args.testbench, args.figure))


if __name__ == "__main__":
    main()
