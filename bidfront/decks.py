# ==============================================================================
# decks.py  block decks of the command benches, written and run
# ==============================================================================
import os
import shutil
import subprocess
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class DeckError(RuntimeError):
    """A deck that cannot be written or whose simulation failed."""


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set: run this bench through signoff")
    return value


def folder():
    """The run folder of this corner and sample."""
    directory = Path(setting("SIGNOFF_DIR"))
    if not directory.is_dir():
        raise DeckError(f"run folder {directory} is missing")
    return directory


def kit_root():
    """PDK_ROOT as the run's header names it in its model libraries."""
    for line in Path(setting("SIGNOFF_HEADER")).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and "/ihp-sg13g2/" in words[1]:
            return Path(words[1].split("/ihp-sg13g2/")[0])
    raise DeckError("the run's header names no ihp-sg13g2 model library")


def compose(template):
    """A bench deck under the run's header and netlist, which holds the kit's cells.

    The template's title line stays first and its own .end goes, so that the
    deck ends once.
    """
    path = ROOT / template
    lines = path.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0],
                      f".include {setting('SIGNOFF_HEADER')}",
                      f".include {setting('SIGNOFF_NETLIST')}"]
                     + body + [".end", ""])


def prepare(directory):
    """The kit's ngspice start file, with the project root on the source path."""
    kit = kit_root() / SPICEINIT
    text = kit.read_text() + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
    (directory / ".spiceinit").write_text(text)


def run(template, name, produces):
    """Write and simulate one deck; fails unless every named result appears."""
    directory = folder()
    prepare(directory)
    deck = directory / f"{name}.sp"
    deck.write_text(compose(template))
    for result in produces:
        (directory / result).unlink(missing_ok=True)
    with open(directory / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    missing = [result for result in produces if not (directory / result).is_file()]
    if status != 0 or missing:
        raise DeckError(f"{name}: ngspice exit {status}, missing {missing or 'nothing'}; "
                        f"see {directory / (name + '.log')}")
    return directory
