import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["tb/tuner_reset_tb.sv", "rtl/tuner.sv"]
FIGURE = re.compile(r"^unknowns = \d+$")


def fail(message):
    print("tuner_reset: " + message, file=sys.stderr)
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
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    image = Path(folder) / "tuner_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *SOURCES])
    output = run(["vvp", "-n", str(image)])
    if not any(FIGURE.match(line) for line in output.splitlines()):
        fail("the reset test printed no unknowns line")


if __name__ == "__main__":
    main()
