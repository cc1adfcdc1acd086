"""Kit paths and one ngspice batch run, shared by the sizing scripts."""
import os
import pathlib
import subprocess
import sys

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"


def run(deck, output):
    """Run a deck in its own folder on one thread; stop the script if it leaves no output."""
    init = deck.parent / ".spiceinit"
    init.write_text("set num_threads=1\n" + "".join(
        f"osdi {OSDI}/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    if done.returncode or not output.exists():
        sys.exit(f"ngspice failed on {deck}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
