"""Generates doc/ota_schematic.png from xschem/ota.sch (run from the project root)."""
import os
import shutil
import subprocess
import sys
import tempfile

from PIL import Image

SCHEMATIC = "xschem/ota.sch"
PNG = "doc/ota_schematic.png"
WIDTH, HEIGHT = 4000, 4300
COLOURS = 16
LIMIT = 150_000


def main():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = f"{pdk}/sky130A/libs.tech/xschem/xschemrc"
    for tool in ("xvfb-run", "xschem"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is missing")
    if not os.path.isfile(rcfile):
        sys.exit(f"{rcfile} is missing")

    # xschem draws a PNG only through a display, so it runs on a virtual one
    with tempfile.TemporaryDirectory() as work:
        home = os.path.join(work, "home")
        os.makedirs(os.path.join(home, ".xschem"))
        raw = os.path.join(work, "ota.png")
        command = [
            "xvfb-run", "-a", "xschem", "-q", "--rcfile", rcfile,
            "--tcl", f"set undo_type memory; set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :{os.path.abspath('xschem')}",
            "--command", f"xschem zoom_full; xschem print png {raw} {WIDTH} {HEIGHT}; exit",
            os.path.basename(SCHEMATIC),
        ]
        env = dict(os.environ, HOME=home)
        subprocess.run(command, cwd="xschem", env=env, stdin=subprocess.DEVNULL, check=True, timeout=120)
        if not os.path.isfile(raw):
            sys.exit(f"xschem wrote no picture of {SCHEMATIC}")
        image = Image.open(raw).convert("RGB")

    # a small palette keeps the drawing under the size limit of the docs
    image.quantize(COLOURS).save(PNG, optimize=True)
    size = os.path.getsize(PNG)
    if size > LIMIT:
        sys.exit(f"{PNG} is {size} bytes, over {LIMIT // 1000} kB")
    print(f"wrote {PNG} ({size} bytes)")


if __name__ == "__main__":
    main()
