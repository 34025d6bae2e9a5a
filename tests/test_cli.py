"""Errors a user can provoke give one line with the cause and what to do, and a non-zero exit."""
import os
import subprocess
import sys

from edgeslice import library

ROOT = library.ROOT


def _run(args, env=None):
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "edgeslice", *args], cwd=ROOT, env=e, capture_output=True, text=True)


def _one_line_error(r, *words):
    assert r.returncode != 0
    lines = [l for l in r.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and "Traceback" not in r.stderr, r.stderr
    for w in words:
        assert w in lines[0], lines[0]


def test_unknown_cell():
    _one_line_error(_run(["verify", "es12t_nand9"]), "es12t_nand9", "edgeslice cells")


def test_missing_pdk_root():
    e = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = subprocess.run([sys.executable, "-m", "edgeslice", "verify", "es12t_tap"], cwd=ROOT, env=e,
                       capture_output=True, text=True)
    _one_line_error(r, "PDK_ROOT")


def test_missing_tool(tmp_path):
    # a PATH with python but without magic, netgen, klayout, ngspice
    (tmp_path / "python3").symlink_to(sys.executable)
    _one_line_error(_run(["verify", "es12t_tap"], {"PATH": str(tmp_path)}), "not on PATH")


def test_broken_rule_table(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text((ROOT / "rules" / "sky130.yaml").read_text().replace(
        "poly:\n  width:           {rule: poly.1a, kit: 0.15, value: 0.15", "poly:\n  width:           {rule: poly.1a, kit: 0.15, value: 0.12"))
    _one_line_error(_run(["build"], {"EDGESLICE_RULES": str(bad)}), str(bad), "poly.width", "poly.1a", "0.12")
