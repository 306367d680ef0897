"""CPU-seconds of the sign-off runs, read from /proc while they run.

    python3 -m gabrine.cputime watch SIGNOFF_OUT RECORD      (until SIGTERM)
    python3 -m gabrine.cputime report RECORD SIGNOFF_OUT CONFIG ...
"""

import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

INTERVAL = 0.5
TICK = os.sysconf("SC_CLK_TCK")


class RecordError(Exception):
    pass


def place(path, out):
    """(config, group, name, run folder) of a process working under the sign-off output folder."""
    if not path.startswith(out + "/"):
        return None
    parts = path[len(out) + 1:].split("/")
    if len(parts) < 2:
        return None
    config, group = parts[0], parts[1]
    if group == "spec" and len(parts) >= 4:
        return config, group, parts[2], "/".join(parts[:4])
    if group == "faults" and len(parts) >= 3:
        return config, group, parts[2], ""
    return config, group, "", ""


def read_stat(text):
    """(start tick, CPU ticks of the process itself) from a /proc/PID/stat line."""
    fields = text[text.rindex(")") + 2:].split()
    return int(fields[19]), int(fields[11]) + int(fields[12])


def signoff_folders(pid):
    try:
        environ = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
    except OSError:
        return []
    return [os.path.realpath(entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")) for entry in environ
            if entry.startswith(b"SIGNOFF_DIR=")]


def process_place(pid, folders, out):
    try:
        folders = [*folders, os.readlink(f"/proc/{pid}/cwd")]
    except OSError:
        pass
    for folder in folders:
        found = place(folder, out)
        if found:
            return found
    return None


def watch(out, record):
    out = os.path.realpath(out)
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    folders = {}
    seen = {}
    ticks = {}
    while not stopping:
        for name in os.listdir("/proc"):
            if not name.isdigit():
                continue
            try:
                with open(f"/proc/{name}/stat") as stat:
                    start, used = read_stat(stat.read())
            except (OSError, ValueError, IndexError):
                continue
            key = (int(name), start)
            if key not in folders:
                folders[key] = signoff_folders(name)
            # a shell may change folder and exec the simulator, so an unplaced process is looked at again
            if seen.get(key) is None:
                seen[key] = process_place(name, folders[key], out)
            if seen[key] is not None:
                ticks[key] = used
        time.sleep(INTERVAL)
    write(record, seen, ticks)


def write(record, seen, ticks):
    lines = [f"{pid}\t{start}\t{used / TICK:.2f}\t" + "\t".join(seen[(pid, start)])
             for (pid, start), used in sorted(ticks.items())]
    scratch = Path(f"{record}.part")
    scratch.write_text("".join(line + "\n" for line in lines))
    scratch.replace(record)


def read_record(text):
    totals = defaultdict(float)
    runs = defaultdict(set)
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 7:
            raise RecordError(f"line {number} of the record has {len(fields)} fields, not 7")
        try:
            seconds = float(fields[2])
        except ValueError:
            raise RecordError(f"line {number} of the record has no CPU-seconds: {fields[2]!r}") from None
        config, group, name, run = fields[3:]
        totals[(config, group, name)] += seconds
        if run:
            runs[(config, group, name)].add(run)
    return totals, {key: len(folders) for key, folders in runs.items()}


def benches_run(out, config):
    spec = Path(out) / config / "spec"
    if not spec.is_dir():
        raise RecordError(f"configuration {config} has no spec folder under {out}")
    return sorted(folder.name for folder in spec.iterdir() if folder.is_dir())


def report(totals, runs, configs, benches):
    lines = ["CPU-seconds of the sign-off runs (user and system time of every process that worked in a run folder, "
             f"read from /proc every {INTERVAL} s, so each process's last {INTERVAL} s and shorter processes are missed; "
             "signoff's own process and the builds of the planted faults are not counted):"]
    grand = 0.0
    for config in configs:
        missing = [bench for bench in benches[config] if totals.get((config, "spec", bench), 0.0) <= 0.0]
        if missing:
            raise RecordError(f"no CPU time was recorded for bench {', '.join(missing)} of {config}")
        bench_sum = 0.0
        for bench in benches[config]:
            seconds = totals[(config, "spec", bench)]
            bench_sum += seconds
            lines.append(f"  {config:14} {bench:18} {runs.get((config, 'spec', bench), 0):4} runs {seconds:9.0f}")
        others = sorted(key for key in totals if key[0] == config and key[1] != "spec")
        for _, group, name in others:
            label = f"{group} {name}".strip()
            lines.append(f"  {config:14} {label:28} {totals[(config, group, name)]:9.0f}")
        config_sum = bench_sum + sum(totals[key] for key in others)
        lines.append(f"  {config}: benches {bench_sum:.0f}, with the faults and the rest {config_sum:.0f}")
        grand += config_sum
    lines.append(f"  all configurations: {grand:.0f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) == 3 and argv[0] == "watch":
        watch(argv[1], argv[2])
        return 0
    if len(argv) >= 4 and argv[0] == "report":
        record, out, configs = argv[1], argv[2], argv[3:]
        try:
            totals, runs = read_record(Path(record).read_text())
            print(report(totals, runs, configs, {config: benches_run(out, config) for config in configs}))
        except (OSError, RecordError) as error:
            print(f"cputime: {error}", file=sys.stderr)
            return 1
        return 0
    print(__doc__.strip().split("\n", 1)[1], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
