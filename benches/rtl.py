"""Sequencer RTL bench: random run against the reference model, then reset from power-up."""

import os
import subprocess
import sys
from pathlib import Path

from cleandot.logic import FIGURE, ReportError, counts
from cleandot import cpu

RTL = ["rtl/seq.sv"]
BENCHES = {
    "seq_tb": ["tests/rtl/seq_tb.sv"],
    "seq_reset_tb": ["tests/rtl/seq_reset_tb.sv"],
}
EXPECTED = {
    "seq_tb": ["checked", "failures"],
    "seq_reset_tb": ["unknown_before_reset", "unknown_after_reset"],
}
TIMEOUT_S = 600


def run(command, folder, log):
    """Run one tool in the bench folder, keep its output in a log and return it."""
    print(" ".join(command), flush=True)
    with open(folder / log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    output = (folder / log).read_text()
    if status.returncode != 0:
        print(output)
        raise SystemExit(f"{command[0]} exited {status.returncode}, see {folder / log}")
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/rtl"))
    folder.mkdir(parents=True, exist_ok=True)
    root = Path.cwd()
    results = {}

    for top, sources in BENCHES.items():
        # Compile and run each top in the bench folder
        paths = [str(root / path) for path in RTL + sources]
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", f"{top}.vvp", "-s", top] + paths, folder, f"{top}.compile.log")
        output = run(["vvp", "-n", f"{top}.vvp"], folder, f"{top}.log")

        # Echo the log, keeping its figures for the end
        for line in output.splitlines():
            if not FIGURE.match(line):
                print(f"{top}: {line}")

        # Read its figures
        try:
            results.update(counts(output, EXPECTED[top]))
        except ReportError as problem:
            raise SystemExit(f"{top}: {problem}")

    # Refuse a power-up that is already known, because it leaves the reset untested
    if results["unknown_before_reset"] == 0:
        raise SystemExit("no output was unknown at power-up, so the reset test shows nothing")

    for name in ("failures", "checked", "unknown_before_reset", "unknown_after_reset"):
        print(f"{name} = {results[name]}")


if __name__ == "__main__":
    cpu.report_at_exit()
    sys.exit(main())
