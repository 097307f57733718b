# ----------------------------------------------------------------------------
# sortail/logicbench.py
# Icarus bench and reset test of the test register
# ----------------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .bench import BenchError, report, run_logged

ROOT      = Path(__file__).resolve().parent.parent
RTL       = ROOT / "rtl" / "sortail_ctrl.sv"
BENCHES   = ROOT / "benches" / "logic"
IVERILOG  = ("iverilog", "-g2012", "-Wall")
TIMEOUT_S = 600             # last guard, the tops stop on simulated time


@dataclass(frozen=True)
class Top:
    name:    str
    sources: tuple
    fields:  tuple


BENCH = Top("sortail_ctrl_tb", ("sortail_ctrl_tb.sv", "sortail_ctrl_model.sv"),
            ("checks", "failures", "directed", "random", "applied"))
RESET = Top("sortail_ctrl_reset", ("sortail_ctrl_reset.sv",), ("checks", "unknown"))

# ---------------------------------------------------------------- summary

def parse_summary(text, top, fields):
    """The counts of the one line 'summary TOP checks=N ...' in a log."""
    lines = [line.strip() for line in text.splitlines() if line.split()[:2] == ["summary", top]]
    if not lines:
        raise BenchError(f"{top}: no summary line")
    if len(lines) > 1:
        raise BenchError(f"{top}: {len(lines)} summary lines")

    words = lines[0].split()[2:]
    pairs = [re.fullmatch(r"(\w+)=(\d+)", word) for word in words]
    if not all(pairs) or tuple(pair[1] for pair in pairs) != tuple(fields):
        raise BenchError(f"{top}: garbled summary line '{lines[0]}', expected the counts "
                         + ", ".join(fields))
    counts = {pair[1]: int(pair[2]) for pair in pairs}
    if counts.get("checks") == 0:
        raise BenchError(f"{top}: no check was made")
    return counts


# ---------------------------------------------------------------- Icarus

def _run(command, folder, log, what):
    try:
        return run_logged(command, folder, log, BenchError, timeout=TIMEOUT_S)
    except BenchError as error:
        raise BenchError(f"{what}: {error}") from None


def simulate(folder, top):
    folder.mkdir(parents=True, exist_ok=True)
    image = f"{top.name}.vvp"
    sources = [str(BENCHES / source) for source in top.sources] + [str(RTL)]
    _run([*IVERILOG, "-s", top.name, "-o", image, *sources], folder, f"{top.name}.build.log", top.name)
    return _run(["vvp", "-n", image], folder, f"{top.name}.log", top.name)


def measure(folder):
    bench_log = simulate(folder, BENCH)
    reset_log = simulate(folder, RESET)
    bench = parse_summary(bench_log, BENCH.name, BENCH.fields)
    reset = parse_summary(reset_log, RESET.name, RESET.fields)

    # failed checks go to the log, capped in the tops themselves
    for line in (bench_log + reset_log).splitlines():
        if line.startswith(("failure ", "unknown ")):
            print(line, file=sys.stderr)

    return {
        "failures":        bench["failures"],
        "unknown_outputs": reset["unknown"],
        "checks":          bench["checks"],
        "directed_frames": bench["directed"],
        "random_frames":   bench["random"],
        "applied_frames":  bench["applied"],
        "reset_checks":    reset["checks"],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    return report("sortail.logicbench", lambda: measure(folder), (BenchError,))


if __name__ == "__main__":
    sys.exit(main())
