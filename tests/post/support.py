import os
import shutil
import struct
import subprocess
import sys
import tempfile
import time

import run_deck


# RAW FILES

def write_raw(path, table, title="synthetic"):
    """An ngspice binary raw file of real vectors, the first one the scale: the text header, then each
    point's values as little-endian doubles."""
    names = list(table)
    points = len(table[names[0]])
    plot = "Transient Analysis" if names[0] == "time" else "DC transfer characteristic"
    lines = [f"Title: {title}", f"Date: {time.ctime()}", "Command: support.py", f"Plotname: {plot}",
             "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        if name == "time":
            kind = "time"
        elif name.startswith("i("):
            kind = "current"
        else:
            kind = "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    body = bytearray()
    for point in range(points):
        body += struct.pack(f"<{len(names)}d", *(table[name][point] for name in names))
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("ascii"))
        handle.write(body)


# POST SCRIPTS

def run_post(script, *arguments):
    # The scripts take SIGNOFF_DIR before their argument, so a value left by a sign-off run must go.
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True,
                          env=environment)


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


class PostScriptRefusals:
    """Refusals of a post script that reads one raw file. A test case sets SCRIPT, RAW_FILE, the
    vectors in MISSING, table() for a table the script accepts and truncations(size) for the lengths
    that the raw file is cut to."""

    def setUp(self):
        self.script_name = os.path.basename(self.SCRIPT)
        self.folder = tempfile.mkdtemp(prefix=os.path.splitext(self.script_name)[0] + "_post_")
        self.addCleanup(shutil.rmtree, self.folder)
        self.path = os.path.join(self.folder, self.RAW_FILE)

    def assertRefused(self, done):
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn(self.script_name + ":", done.stderr)

    def test_missing_raw_file(self):
        self.assertRefused(run_post(self.SCRIPT, self.folder))

    def test_missing_vector(self):
        for name in self.MISSING:
            with self.subTest(name=name):
                table = self.table()
                del table[name]
                write_raw(self.path, table)
                self.assertRefused(run_post(self.SCRIPT, self.folder))

    def test_truncated_raw_file(self):
        write_raw(self.path, self.table())
        with open(self.path, "rb") as handle:
            data = handle.read()
        for keep in self.truncations(len(data)):
            with self.subTest(keep=keep):
                with open(self.path, "wb") as handle:
                    handle.write(data[:keep])
                self.assertRefused(run_post(self.SCRIPT, self.folder))


# BENCH RUNS

def run_bench(bench, case, readings=""):
    """Run tests/cases/CASE.sp with the kit's models and benches/BENCH.sp beside it as bench.sp, less
    its title line and .end, with readings added to its control block; return the run folder."""
    with open(os.path.join(run_deck.ROOT, "benches", bench + ".sp")) as handle:
        lines = handle.read().split("\n")[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"
    if readings:
        if ".endc" not in body:
            raise AssertionError(f"benches/{bench}.sp has no control block")
        body = body.replace(".endc", readings + ".endc")
    return run_deck.run(case + ".sp", kit=True, extra={"bench.sp": body})
