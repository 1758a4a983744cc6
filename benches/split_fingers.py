"""Write a copy of a schematic netlist with every multi-finger MOS split into one device
per finger, as Magic extracts it, to time a bench before the layout exists."""
import re
import sys


def split(lines):
    out = []
    for line in lines:
        words = line.split()
        match = re.search(r"\bng=(\d+)", line)
        if words and words[0][0] in "Xx" and match and int(match.group(1)) > 1:
            fingers = int(match.group(1))
            width = re.search(r"\bw=([0-9.]+)u", line)
            finger_width = float(width.group(1)) / fingers
            for index in range(fingers):
                copy = line.replace(f"ng={fingers}", "ng=1")
                copy = re.sub(r"\bw=[0-9.]+u", f"w={finger_width:.6g}u", copy, count=1)
                out.append(copy.replace(words[0], f"{words[0]}_f{index}", 1))
            continue
        out.append(line)
    return out


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    with open(target, "w") as handle:
        handle.write("".join(split(lines)))
