"""Runs and ngspice analysis seconds of each bench in a whole sign-off run, from the ngspice logs it left.

Every deck and every run of the model ends with `rusage time`, so each ngspice log holds its
'Total analysis time'. That time includes the time a run waits for a core: when more runs than cores go
side by side, the sum exceeds the CPU time that the machine gave, so the table is a measure of each
bench's share and the CPU time of the whole run comes from `time`. The table goes to standard output,
in the form of the README's.

    python3 doc/bench_costs.py [build/signoff]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIME = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.M)
# a model run whose deck had already run elsewhere copies that log and adds this line
REUSED = re.compile(r"^reused: ", re.M)


def costs(runs):
    """{(configuration, bench): [runs, reused runs, analysis seconds]} over every ngspice log below runs."""
    table = defaultdict(lambda: [0, 0, 0.0])
    for log in sorted(runs.rglob("*.log")):
        found = TIME.findall(log.read_text(errors="replace"))
        if not found:
            continue
        parts = log.relative_to(runs).parts
        configuration = parts[0]
        # a bench's runs sit under spec/BENCH/..., a fault's under its own folder
        bench = parts[2] if len(parts) > 3 and parts[1] == "spec" else "/".join(parts[1:3])
        entry = table[(configuration, bench)]
        if REUSED.search(log.read_text(errors="replace")):
            entry[1] += 1
            continue
        entry[0] += len(found)
        entry[2] += sum(float(value) for value in found)
    return table


def main(runs):
    table = costs(runs)
    if not table:
        raise SystemExit(f"{runs}: no ngspice log with an analysis time")
    print("| Configuration | Bench | Runs | Reused runs | Analysis s |")
    print("|---|---|---|---|---|")
    total = 0.0
    for (configuration, bench), (count, reused, seconds) in sorted(table.items(), key=lambda item: -item[1][2]):
        print(f"| {configuration} | {bench} | {count} | {reused} | {seconds:.0f} |")
        total += seconds
    runs = sum(count for count, _, _ in table.values())
    reused = sum(reused for _, reused, _ in table.values())
    print(f"| all | | {runs} | {reused} | {total:.0f} ({total / 60:.0f} minutes of analysis) |")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff")
