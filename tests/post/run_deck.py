"""Run a deck of tests/cases in ngspice in a folder of its own."""

import os
import re
import shutil
import subprocess
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases")
KIT = "ihp-sg13g2"
LOG = "run.log"


class DeckError(Exception):
    def __init__(self, message, folder=None):
        super().__init__(message)
        self.folder = folder


def substitute(text, name, value):
    """$NAME, where no letter, digit or _ follows, and ${NAME}, as the sign-off runner reads them."""
    text = text.replace("${" + name + "}", value)
    return re.sub(r"\$" + name + r"(?![A-Za-z0-9_])", lambda match: value, text)


def kit_ngspice():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    folder = os.path.join(pdk_root, KIT, "libs.tech", "ngspice")
    if not os.path.isfile(os.path.join(folder, ".spiceinit")):
        raise DeckError(f"PDK_ROOT={pdk_root} holds no {KIT} kit")
    return pdk_root, folder


def run(deck, kit=False, extra=None):
    """Copy the deck into a new temporary folder, run ngspice -b there and return the folder.
    A deck that uses the kit's models gets the kit's .spiceinit beside it. extra maps further file
    names to their text, written beside the deck."""
    source = deck if os.path.isabs(deck) else os.path.join(CASES, deck)
    name = os.path.basename(source)
    with open(source) as handle:
        text = handle.read()

    # DECK AND KIT
    if kit:
        pdk_root, kit_folder = kit_ngspice()
        text = substitute(text, "PDK_ROOT", pdk_root)
    text = substitute(text, "ROOT", ROOT)
    folder = tempfile.mkdtemp(prefix="fitswing_post_")
    # ngspice reads the .spiceinit in HOME when the run folder has none, so a deck without the kit
    # gets an empty one.
    if kit:
        shutil.copy(os.path.join(kit_folder, ".spiceinit"), folder)
    else:
        open(os.path.join(folder, ".spiceinit"), "w").close()
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    for extra_name, extra_text in (extra or {}).items():
        with open(os.path.join(folder, extra_name), "w") as handle:
            handle.write(extra_text)

    # NGSPICE
    # The machine's PDK names another kit, and the kit's .spiceinit finds its OSDI models through PDK.
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=folder)
    log_path = os.path.join(folder, LOG)
    with open(log_path, "w") as log:
        ending = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as handle:
        said = handle.read()
    if ending.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {ending.returncode}; see {log_path}", folder)
    # ngspice can exit 0 after an error inside .control, so the log is read too.
    complaint = re.search(r"^.*(error|fatal|aborted|timestep too small|unable to open|could not find).*$", said,
                          re.IGNORECASE | re.MULTILINE)
    if complaint:
        raise DeckError(f"{name}: ngspice printed '{complaint.group(0).strip()}'; see {log_path}", folder)
    return folder


def log_text(folder):
    with open(os.path.join(folder, LOG), errors="replace") as handle:
        return handle.read()
