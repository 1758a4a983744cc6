#!/usr/bin/env python3
"""Core-minutes of each bench in a signoff run, from the times of the files in its run folders.

A run folder's first and last file times bound its bench's run, which takes one core. The
span of all folders is the run's wall time for its spec stage."""

import pathlib
import sys


def run_spans(spec):
    spans = {}
    for folder in sorted(spec.glob("*/*")):
        if not folder.is_dir():
            continue
        times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
        if times:
            spans[f"{folder.parent.name}/{folder.name}"] = (min(times), max(times))
    if not spans:
        raise SystemExit(f"{spec}: no run folders")
    return spans


def main(spec):
    spans = run_spans(spec)
    start = min(first for first, _ in spans.values())
    end = max(last for _, last in spans.values())
    benches = {}
    for name, (first, last) in spans.items():
        bench = name.split("/")[0]
        runs, seconds, longest = benches.get(bench, (0, 0.0, 0.0))
        benches[bench] = (runs + 1, seconds + last - first, max(longest, last - first))
    total = sum(seconds for _, seconds, _ in benches.values())
    print(f"{'bench':<12} {'runs':>5} {'core-min':>9} {'longest run, s':>15}")
    for bench, (runs, seconds, longest) in sorted(benches.items(), key=lambda item: -item[1][1]):
        print(f"{bench:<12} {runs:>5} {seconds / 60:>9.1f} {longest:>15.0f}")
    print(f"{'all':<12} {len(spans):>5} {total / 60:>9.1f}")
    print(f"spec stage from the first run folder to the last file: {(end - start) / 60:.1f} min")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]))
