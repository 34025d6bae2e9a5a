"""Running the command line as a user would, and the one-line error rule, for every test that needs them."""
import os
import subprocess
import sys

from edgeslice.paths import ROOT


def run_cli(args, env=None, unset=()):
    """`python -m edgeslice ARGS` from the checkout, with env added and the names in unset removed."""
    e = {k: v for k, v in os.environ.items() if k not in unset}
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "edgeslice", *args], cwd=ROOT, env=e, capture_output=True, text=True)


def assert_one_line_error(r, *words):
    """A non-zero exit, exactly one line on stderr, no traceback, and each of words in that line."""
    assert r.returncode != 0
    lines = [l for l in r.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and "Traceback" not in r.stderr, r.stderr
    for w in words:
        assert w in lines[0], lines[0]
