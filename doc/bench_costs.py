"""Runs, CPU seconds and ngspice analysis seconds of each bench in a whole sign-off run, from the ngspice logs it left.

Every deck and every run of the model ends with `rusage time`, so each ngspice log holds its
'Total analysis time'. That time includes the time a run waits for a core, so when more runs than cores
go side by side it exceeds the CPU time. The runs that the model's scripts make also end their log with
the CPU time of the ngspice process, which the decks that sign-off runs itself cannot give. The table
goes to standard output, in the form of the README's.

    python3 doc/bench_costs.py [build/signoff]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIME = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.M)
CPU = re.compile(r"^CPU seconds of the run = ([\d.eE+-]+)", re.M)


def costs(runs):
    """{(configuration, bench): [runs, runs with a CPU time, CPU seconds, analysis seconds]} over every ngspice log below runs."""
    table = defaultdict(lambda: [0, 0, 0.0, 0.0])
    for log in sorted(runs.rglob("*.log")):
        text = log.read_text(errors="replace")
        found = TIME.findall(text)
        if not found:
            continue
        parts = log.relative_to(runs).parts
        configuration = parts[0]
        # a bench's runs sit under spec/BENCH/..., a fault's under its own folder
        bench = parts[2] if len(parts) > 3 and parts[1] == "spec" else "/".join(parts[1:3])
        entry = table[(configuration, bench)]
        entry[0] += len(found)
        entry[3] += sum(float(value) for value in found)
        cpu = CPU.findall(text)
        entry[1] += len(cpu)
        entry[2] += sum(float(value) for value in cpu)
    return table


def main(runs):
    table = costs(runs)
    if not table:
        raise SystemExit(f"{runs}: no ngspice log with an analysis time")
    print("| Configuration | Bench | Runs | CPU s (runs timed) | Analysis s |")
    print("|---|---|---|---|---|")
    for (configuration, bench), (count, timed, cpu, seconds) in sorted(table.items(), key=lambda item: -item[1][3]):
        shown = f"{cpu:.0f} ({timed})" if timed else "not logged"
        print(f"| {configuration} | {bench} | {count} | {shown} | {seconds:.0f} |")
    count = sum(entry[0] for entry in table.values())
    timed = sum(entry[1] for entry in table.values())
    cpu = sum(entry[2] for entry in table.values())
    seconds = sum(entry[3] for entry in table.values())
    print(f"| all | | {count} | {cpu:.0f} ({timed}) | {seconds:.0f} ({seconds / 60:.0f} minutes of analysis) |")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff")
