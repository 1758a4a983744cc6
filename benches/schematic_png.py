"""Leaf schematics as PNG pictures: xschem exports SVG without a display, ImageMagick rasterizes it.

Usage: schematic_png.py OUTPUT_DIR SCHEMATIC...
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
XSCHEMRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
XSCHEM_HOME = ROOT / "build/xschem-home"
WORK = ROOT / "build/schematic-png"

SCALE = 1.0
MARGIN = 80
WIDTH = 2000
MOST_BYTES = 120_000

# rough text extent in xschem units for a text of size 1; generous, since the raster is trimmed
CHARACTER_WIDTH = 40
LINE_HEIGHT = 60


def extent(schematic):
    """Bounding box of wires, instance origins and texts of one schematic."""
    text = schematic.read_text()
    xs, ys = [], []
    for match in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.MULTILINE):
        x1, y1, x2, y2 = map(float, match.groups())
        xs += [x1, x2]
        ys += [y1, y2]
    for match in re.finditer(r"^C \{[^}]*\} (\S+) (\S+) ", text, re.MULTILINE):
        x, y = map(float, match.groups())
        xs += [x - MARGIN, x + MARGIN]
        ys += [y - MARGIN, y + MARGIN]
    for match in re.finditer(r"^T \{([^}]*)\} (\S+) (\S+) \S+ \S+ (\S+) (\S+) ", text, re.MULTILINE):
        lines = match.group(1).split("\n")
        x, y, width, height = map(float, match.groups()[1:])
        xs += [x, x + max(map(len, lines)) * width * CHARACTER_WIDTH]
        ys += [y, y + len(lines) * height * LINE_HEIGHT]
    if not xs:
        raise ValueError(f"{schematic}: nothing drawn")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def export_svg(schematics):
    """One xschem run, light colours, each schematic to WORK/NAME.svg over its whole extent."""
    commands = []
    for schematic in schematics:
        x1, y1, x2, y2 = extent(schematic)
        width, height = round((x2 - x1) * SCALE), round((y2 - y1) * SCALE)
        svg = WORK / f"{schematic.stem}.svg"
        svg.unlink(missing_ok=True)
        commands += [f"xschem load {{{schematic}}}",
                     f"xschem print svg {{{svg}}} {width} {height} {x1} {y1} {x2} {y2}"]
    script = WORK / "export.tcl"
    script.write_text("\n".join(commands) + "\n")

    # the kit's xschemrc reads PDK, which may name another kit in this environment
    (XSCHEM_HOME / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(XSCHEM_HOME), PDK="ihp-sg13g2")
    result = subprocess.run(["xschem", "--rcfile", str(XSCHEMRC), "-q", "-x", "-r",
                             "--tcl", f"set undo_type memory; set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}", "--script", str(script)],
                            env=environment, capture_output=True, text=True, timeout=300)
    missing = [schematic.name for schematic in schematics if not (WORK / f"{schematic.stem}.svg").is_file()]
    if missing:
        raise RuntimeError(f"xschem wrote no SVG for {', '.join(missing)} (exit {result.returncode}):\n"
                           f"{result.stdout[-2000:]}{result.stderr[-2000:]}")


def inline_styles(text):
    """The SVG with each layer class written out as attributes on its element."""
    style = re.search(r"<style[^>]*>(.*?)</style>", text, re.DOTALL)
    if style is None:
        raise ValueError("xschem's SVG has no style block")
    attributes = {}
    for name, body in re.findall(r"\.(\w+)\s*\{(.*?)\}", style.group(1), re.DOTALL):
        pairs = (item.split(":", 1) for item in body.split(";") if ":" in item)
        attributes[name] = " ".join(f'{key.strip()}="{value.strip()}"' for key, value in pairs)
    text = re.sub(r'class="(\w+)"', lambda match: attributes[match.group(1)], text)
    return text[:style.start()] + text[style.end():]


def drop_model_expressions(text):
    """The SVG without the kit symbols' resistance and capacitance formulas, which overlap the notes."""
    return re.sub(r"<text[^>]*>(R=expr_eng|C=\{)[^<]*</text>\n?", "", text)


def rasterize(svg, png):
    """SVG to an 8-bit palette PNG on white, trimmed, at most WIDTH pixels wide and MOST_BYTES long."""
    magick = shutil.which("magick")
    if magick is None:
        raise RuntimeError("ImageMagick's magick is not on PATH")

    # ImageMagick's own SVG renderer stops with "nested too deeply" on the larger schematics
    # when colours come from CSS classes, so they are written out first
    flat = svg.with_suffix(".flat.svg")
    flat.write_text(drop_model_expressions(inline_styles(svg.read_text())))
    png.unlink(missing_ok=True)
    subprocess.run([magick, "-font", "DejaVu-Sans", "-density", "144", "-background", "white", str(flat),
                    "-flatten", "-trim", "+repage", "-bordercolor", "white", "-border", "16",
                    "-resize", f"{WIDTH}x>", "-colors", "64", "-strip", f"PNG8:{png}"],
                   check=True, capture_output=True, timeout=300)
    size = png.stat().st_size
    if size > MOST_BYTES:
        raise RuntimeError(f"{png} is {size} bytes, more than {MOST_BYTES}")
    return size


def main(arguments):
    if len(arguments) < 2:
        sys.exit(__doc__)
    output = pathlib.Path(arguments[0])
    schematics = [pathlib.Path(name).resolve() for name in arguments[1:]]
    WORK.mkdir(parents=True, exist_ok=True)
    output.mkdir(parents=True, exist_ok=True)
    export_svg(schematics)
    for schematic in schematics:
        png = output / f"{schematic.stem}.png"
        size = rasterize(WORK / f"{schematic.stem}.svg", png)
        print(f"{png} {size} bytes")


if __name__ == "__main__":
    main(sys.argv[1:])
